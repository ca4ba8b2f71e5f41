# Supply derate of the calibration logic

The calibration logic runs from the macro's supply, which reaches 1.1 V at ss and 0 C. No sky130hd Liberty view goes that low. The stock sky130hd platform of the flow carries only the typical view (tt, 25 C, 1.8 V), so the flow's slow corner is the slowest view of the PDK, ss at -40 C and 1.28 V, which on the cells we compared is 1.15 to 1.4 times slower than ss at -40 C and 1.35 V, and 1.8 to 2.7 times slower than ss at 100 C and 1.40 V. We scale the late cell delays and checks of that corner by the factor measured here, on top of the stock 5%.

## Method

- Every delay arc of every cell in the synthesised netlist is interpolated in the slow view at an input slew of 0.5 ns (20% to 80%) and a load of 5 fF, the load that synthesis assumes. The slowest arc is A falling to X falling of sky130_fd_sc_hd__or4_1, where a four-high pfet stack charges the internal node.
- The cell's subcircuit from the PDK's sky130_fd_sc_hd SPICE netlist is simulated in ngspice 45 with the combined models. Junction areas and perimeters are added from each width and a 0.29 um diffusion length. The input is a linear ramp through 100 Ohm, the other inputs are held at 0 and X drives a 5 fF capacitor.
- Options are method=gear and reltol=1e-4, a maximum step of 10 ps and num_threads=1.
- One run is at the view's own conditions (ss, -40 C, 1.28 V) as a check of the deck, and one at ss, 0 C and 1.1 V.
- The factor is the delay at ss, 0 C and 1.1 V over the slow view's delay at the same slew and load.

The script is run after the flow's synthesis, from the project's root, as `python3 flow/derate/measure.py`. It writes its decks and logs under build/derate.

## Result

| Cell | Arc | Slew | Load | Slow view | ngspice, ss, -40 C, 1.28 V | ngspice, ss, 0 C, 1.1 V | Factor |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__or4_1 | A fall to X fall | 0.5 ns | 5 fF | 5.731 ns | 4.201 ns | 11.028 ns | 1.924 |

The SDC carries 1.92, so the late derate on cell delays and checks at the slow corner is 1.05 times 1.92, or 2.02. OpenSTA warns that a derate above 2.0 is unusual (STA-0469), which is expected here.

## Checks

- Halving the maximum step gave 11.028 ns at 1.1 V, and trapezoidal integration gave 11.028 ns.
- At 0.2 ns and 9 fF the factor is 1.953, and at 1.0 ns and 2 fF it is 1.871.
- The deck is 27% faster than the slow view at the view's own conditions (4.20 against 5.73 ns). The likely cause is the wiring inside the cell, which the PDK's transistor netlist leaves out. Against the deck's own run at those conditions the factor would be 2.62.
- Cells that the flow inserts scale worse. The input buffer sky130_fd_sc_hd__clkdlybuf4s50_1 gives 3.59 with the same deck (4.025 ns in the view, 14.44 ns at 1.1 V), and the hold buffer sky130_fd_sc_hd__dlygate4sd3_1 cannot be simulated at ss at all (both are in the calflow notes on delay cells).
- With the routed block of the same run, the worst setup slack at the slow corner is 143.17 ns with the factor of 1.92, 133.14 ns with 2.62, 119.24 ns with 3.59 and 27.38 ns with 10 on every cell.
