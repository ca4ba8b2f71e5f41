# Pulse generator: charge sharing onto the ramp

With the input switch placed between the starving source and the ramp, the node between them sat at vdd while the stage was idle. When the switch closed, that charge was dumped onto the ramp and the start stage fired after 2 ns at ff_hot instead of tens of nanoseconds.

The switch now sits on the supply side of the source. The source drain stays on the ramp, so the ramp starts from zero on every corner.

Run: scratch deck `mainA_ff_hot.cir`, corner ff_hot.
