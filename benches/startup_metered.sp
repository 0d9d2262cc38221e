* Usvar start-up with each OTA's supply metered: supply ramp from zero in 5 us, then an input kick
.include $ROOT/benches/biquad_metered.spice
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
* The deck of startup.sp on the bench's metered copy of the top level, with each OTA's
* supply current read as well. It serves the views that keep the blocks apart.
.save v(outp) v(outn) v(lpp) v(lpn) v(inp) v(inn) v(vdd_ip) v(vcmo) v(vcmi)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(xdut.boost1p) v(xdut.boost1n) v(xdut.boost2p) v(xdut.boost2n)
.save i(v.xdut.vmeter_ota1) i(v.xdut.vmeter_ota2)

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

* each OTA's supply current over the last ten periods
meas tran ota1_current avg i(v.xdut.vmeter_ota1) from=50u to=60u
meas tran ota2_current avg i(v.xdut.vmeter_ota2) from=50u to=60u
echo "ota1 $&ota1_current" > currents.txt
echo "ota2 $&ota2_current" >> currents.txt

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
