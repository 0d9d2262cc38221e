* Usvar bench: the next stage's phases in a held-phase deck, bench pulses of their own (early,
* late 5 ns behind, late inverted). Their dc values are the clocked transient's start, and
* the deck alters them to follow the phase it holds, so that the next stage stays switched
* in. With copies of the drivers' outputs, as the clocked decks take, gmin and source
* stepping failed at the ota deck's phase 2 peak point at slow_cold and its transient op
* had not ended after 11 minutes, so a held deck keeps sources that its op need not solve.
vload_p1e load_p1e 0 dc 0 pulse(0 {vdd} 27n 1n 1n 471n 1u)
vload_p1l load_p1l 0 dc 0 pulse(0 {vdd} 32n 1n 1n 471n 1u)
vload_p1lb load_p1lb 0 dc {vdd} pulse({vdd} 0 32n 1n 1n 471n 1u)
vload_p2e load_p2e 0 dc 0 pulse(0 {vdd} 527n 1n 1n 471n 1u)
vload_p2l load_p2l 0 dc 0 pulse(0 {vdd} 532n 1n 1n 471n 1u)
vload_p2lb load_p2lb 0 dc {vdd} pulse({vdd} 0 532n 1n 1n 471n 1u)
