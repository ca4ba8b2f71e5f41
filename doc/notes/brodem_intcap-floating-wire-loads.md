# Integration capacitors: wire loads on a floating node

The wire-capacitance estimates of the summing and output nets were written to `vss` inside
brodem_intcap, which had no such port. ngspice made `vss` a local node of the cell, so the four
20 fF loads hung from a floating net. Every whole-macro run at tt warned of a singular matrix at
`xdut.xcap.vss` while it looked for an operating point.

Fix: brodem_intcap takes `vss` as a port and the top level ties it to the macro's ground. The
warning is gone from the function bench's log.
