# calflow: cell deck faster than its Liberty view

At the slow view's own conditions (ss, -40 C, 1.28 V), the ngspice deck of sky130_fd_sc_hd__or4_1 gives 4.20 ns where the view gives 5.73 ns, so the deck is 27% fast. The ratio holds within 3% from 2 fF to 9 fF and from 0.2 ns to 1.0 ns of input slew. The PDK's transistor netlist of the cell carries no wiring capacitance, while the view was characterised from the layout, which is the likely cause.

The factor in the constraints follows the definition in the architecture, section Calibration logic (deck at ss, 0 C, 1.1 V over the view), 1.92. Against the deck's own run at the view's conditions it would be 2.62. We kept 1.92 and recorded both. Setup at the slow corner is 143.17 ns with 1.92 and 133.14 ns with 2.62.
