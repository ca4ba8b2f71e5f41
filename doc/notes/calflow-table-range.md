# calflow: load outside a Liberty table

The first ranking of the netlist's cells at a 10 fF load stopped with an error, because the load axis of sky130_fd_sc_hd__o41ai_1 in the slow view ends at 9.9 fF (that of nor4_1 at 12.2 fF). The script refuses to extrapolate a table, so it failed rather than guessing.

We now rank and measure at 5 fF, the load that synthesis assumes for the netlist, with a 0.5 ns input slew. The factor moves by under 4% between 2 fF and 9 fF (see the derate record).
