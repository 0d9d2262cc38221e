# Stopped-clock record on a stale fixture copy

The first `make stopped-clock` on the present design stopped in its post with "the clocks
did not stop and start again where the record says". The copy of the bench fixture with the
gated clocks had been made while the stop ran from 20 to 220 us, and when the window moved
to 40 to 240 us in the Makefile the copy was not made again, because its rule depended on
benches/fixture.spice alone. The clocks therefore restarted at 220 us, inside the window the
post holds quiet, and the post's own stimulus check refused the record.

The rule now depends on the Makefile too, so a change of the window makes the copy again.
