* Usvar start-up: supply ramp from zero in 5 us with the clocks running, then an input kick
.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_phases.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

vsupply supply 0 pwl(0 0 5u {vdd})

* 100 nF of decoupling at the supply pin, as a supply has. Without it the solver stopped with
* 'timestep too small' on vdd 2.1 to 2.5 us into the ramp (typical with every drawn cell
* extracted, slow_hot with the bias alone), where the bias turns on; with 1 nF it still
* stopped at slow_hot with the bias alone, and with 10 nF it stopped there at 2.12 us on the
* CMFB reference fault's copy once the wire load held every net between the blocks.
cdecouple vdd 0 100n

* Quiet input held at VCMO, then half a period of f0 at 40 mV peak differential from 25 us,
* once the common modes have settled. The switched capacitors pump the common modes to their
* references even with both OTAs dead, so the kick's ring is what shows a live filter. Each
* second source starts half a period later and cancels the first from there on.
.param kick_start=25u
.param input_kick=0.04
vkick_p inp_on vcmo sin(0 {input_kick/2} 36.6k {kick_start})
vstop_p inp_off inp_on sin(0 {input_kick/2} 36.6k {kick_start+0.5/36.6k})
rin_p inp_off inp 1k
vkick_n inn_on vcmo sin(0 {-input_kick/2} 36.6k {kick_start})
vstop_n inn_off inn_on sin(0 {-input_kick/2} 36.6k {kick_start+0.5/36.6k})
rin_n inn_off inn 1k

* The loose tolerance of the long benches gives the same settling time as reltol=1e-4
* in a quarter of the CPU time. trtol=50 gave the settling times of trtol=20 at typical
* and slow_cold (15.49 and 5.49 us) in 80% of the time. rshunt stays out, since the
* ramp failed with it.
.option method=gear reltol=1e-3 trtol=50
* Every node probed is a port or a net of the top level itself, since the drawn macro's top
* cell labels only those. Each OTA's supply current is read by startup_metered.sp alone, on
* the bench's metered copy of the top level, since the macro has no meters.
.save v(outp) v(outn) v(lpp) v(lpn) v(inp) v(inn) v(vdd_ip) v(vcmo) v(vcmi)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(xdut.boost1p) v(xdut.boost1n) v(xdut.boost2p) v(xdut.boost2n)

* The step is held to 20 ns. The ramp had needed 5 ns ('timestep too small' on vdd 2.3 to
* 4.0 us in, at caps of 10 to 100 ns) while the next stage took bench pulses of the full
* supply from time zero, its switches' gates at up to twice the ramping supply, with
* breakpoints of their own. With copies of the IP's own phases, which ramp with it, 25 ns
* went through at four corners with the settling times of 5 ns (make clocked-cost), until
* the dead start with IBIAS open stopped at slow_cold 2.37 us into the ramp on the mended
* macro. At 20 ns it and the CMFB reference fault's copy at slow_hot both run through.
.tran 0.1u 60u 0 20n

.control
run

* levels from the end of the ramp on
meas tran vdd_mean avg v(vdd_ip) from=5u to=60u
meas tran vcmo_mean avg v(vcmo) from=5u to=60u
meas tran vcmi_mean avg v(vcmi) from=5u to=60u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

* output common modes about VCMO, summing-node common modes about VCMI
let cm1 = (v(outp) + v(outn)) / 2 - v(vcmo)
let cm2 = (v(lpp) + v(lpn)) / 2 - v(vcmo)
let cmx1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcmi)
let cmx2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcmi)
wrdata cm.txt cm1 cm2 cmx1 cmx2
wrdata nodes.txt v(xdut.boost1p) v(xdut.boost1n) v(xdut.boost2p) v(xdut.boost2n)

* the kick at the input pins and the ring of V1
let vin = v(inp) - v(inn)
wrdata vin.txt vin
let v1 = v(outp) - v(outn)
wrdata v1.txt v1
shell sh $ROOT/benches/cpu.sh
.endc
.end
