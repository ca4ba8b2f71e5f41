# Calibration bench: reset edge at time 0

The first version of the calibration testbench pulled rst_n low at time 0 of its first case.
Icarus 13 and Verilator 5.046 saw that falling edge, and the search started from code 8 as it
should. An older Verilator (5.032) missed it. The registers kept their two-state initial
values of zero, so the first trial code was 1, done rose after 9 strobes and case 1 (tt, slow
range, the model's own thresholds) failed. The other 59 cases passed, because each of them
starts with a reset well after time 0.

The RTL was not at fault. Its reset is asynchronous and edge-triggered in simulation, so a
reset that falls in the very first time step depends on how the simulator orders that step.

Fix: every case now holds rst_n high for 100 ns before pulsing it low for 100 ns. With the
stand-in sweep (60 cases) Icarus 13, Icarus 12, Verilator 5.046 and Verilator 5.032 print the
same case lines and failures = 0.
