* Usvar bench: the next stage's phases in a held-phase deck, bench pulses of their own
* (early, late 5 ns behind, late inverted) straight on its phase lines. Their dc values are
* the clocked transient's start, and the deck alters them to follow the phase it holds, so
* that the next stage stays switched in. With copies of the drivers' outputs, as the
* clocked decks take, gmin and source stepping failed at the ota deck's phase 2 peak point
* at slow_cold and its transient op had not ended after 11 minutes; with the clocked decks'
* 500 ohm and 150 fF between these pulses and the gates, the typical ota deck's clocked
* start ended with VCMO at 0.553 V and the stimulus check refused it. So a held deck keeps
* the sources that it had.
vload_p1e line_p1e 0 dc 0 pulse(0 {vdd} 27n 1n 1n 471n 1u)
vload_p1l line_p1l 0 dc 0 pulse(0 {vdd} 32n 1n 1n 471n 1u)
vload_p1lb line_p1lb 0 dc {vdd} pulse({vdd} 0 32n 1n 1n 471n 1u)
vload_p2e line_p2e 0 dc 0 pulse(0 {vdd} 527n 1n 1n 471n 1u)
vload_p2l line_p2l 0 dc 0 pulse(0 {vdd} 532n 1n 1n 471n 1u)
vload_p2lb line_p2lb 0 dc {vdd} pulse({vdd} 0 532n 1n 1n 471n 1u)
