# calflow: delay cells at ss in ngspice

The hold buffer that the flow inserts, sky130_fd_sc_hd__dlygate4sd3_1, could not be simulated at ss. ngspice stops its parameter check of the pfet_01v8_hvt of W 0.42 and L 0.5 (bin 46) with negative Dsub and Pclm, at -40 C, -20 C and 0 C alike, and the measure prints no delay. The script fails on a missing delay, so no factor was produced for that cell.

The input buffer sky130_fd_sc_hd__clkdlybuf4s50_1 does simulate and scales by 3.59 from the slow view to ss, 0 C and 1.1 V, against 1.92 for the slowest cell of the synthesised netlist (or4_1). The single factor therefore understates the delay cells that the flow adds for hold and at the ports.

No fix was made to the constraints. Setup at the slow corner stays at 119.24 ns with 3.59 on every cell and at 27.38 ns with 10, so the row does not depend on it. A per-cell derate on the delay cells would be the next step if the period or the data lead shrinks.
