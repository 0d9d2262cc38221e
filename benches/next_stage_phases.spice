* Usvar bench: the next stage's phases in a clocked deck, copies of the IP's driver outputs
* (xdut's P1E to P2LB), which load no driver line and add no breakpoint to the transient
eload_p1e load_p1e 0 xdut.p1e 0 1
eload_p1l load_p1l 0 xdut.p1l 0 1
eload_p1lb load_p1lb 0 xdut.p1lb 0 1
eload_p2e load_p2e 0 xdut.p2e 0 1
eload_p2l load_p2l 0 xdut.p2l 0 1
eload_p2lb load_p2lb 0 xdut.p2lb 0 1
