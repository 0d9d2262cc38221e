* Usvar bench: the next stage's phases in a clocked deck, copies of the IP's driver outputs
* (xdut's P1E to P2LB), which load no driver line and add no breakpoint to the transient.
* Each of the next stage's phase lines takes 150 fF to ground as its own wiring, fed from its
* copy through 500 ohm, so that its switches see a line's edge and not the ideal copy's. The
* macro's own lines carry 288 to 420 fF each in its flat extraction.
eload_p1e load_p1e 0 xdut.p1e 0 1
rline_p1e load_p1e line_p1e 500
cline_p1e line_p1e 0 150f
eload_p1l load_p1l 0 xdut.p1l 0 1
rline_p1l load_p1l line_p1l 500
cline_p1l line_p1l 0 150f
eload_p1lb load_p1lb 0 xdut.p1lb 0 1
rline_p1lb load_p1lb line_p1lb 500
cline_p1lb line_p1lb 0 150f
eload_p2e load_p2e 0 xdut.p2e 0 1
rline_p2e load_p2e line_p2e 500
cline_p2e line_p2e 0 150f
eload_p2l load_p2l 0 xdut.p2l 0 1
rline_p2l load_p2l line_p2l 500
cline_p2l line_p2l 0 150f
eload_p2lb load_p2lb 0 xdut.p2lb 0 1
rline_p2lb load_p2lb line_p2lb 500
cline_p2lb line_p2lb 0 150f
