* Usvar ring-down: half a period of f0, then a quiet input while V1 decays

.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_phases.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

vsupply supply 0 {vdd}

* Half a period of 1 V peak differential. The second source of each side starts half a
* period late, so it cancels the first from there on.
.param burst=1.0
vburst_p inp_on vcmo sin(0 {burst/2} 36.6k 0)
vstop_p inp_off inp_on sin(0 {burst/2} 36.6k {0.5/36.6k})
rin_p inp_off inp 1k
vburst_n inn_on vcmo sin(0 {-burst/2} 36.6k 0)
vstop_n inn_off inn_on sin(0 {-burst/2} 36.6k {0.5/36.6k})
rin_n inn_off inn 1k

* Both output pairs start at VDD/2, as in the psr bench, and the summing nodes at VCMI.
* From its own first operating point the biquad starts with both boosters latched off and
* the outputs at VDD, and every switch is open at time zero, so the summing nodes have no
* DC path there and started 60 mV or more above VCMI.
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}
.ic v(xdut.x1p)=0.3 v(xdut.x1n)=0.3 v(xdut.x2p)=0.3 v(xdut.x2n)=0.3

* At trtol=50 f0 and Q lay within 0.003% and 0.01% of a 300 us record at trtol=20, in
* 62% of the time that trtol=20 took over a 70 us record. Since the next stage takes
* copies of the IP's phases, whose edges are no longer breakpoints, trtol=50 stopped the
* solver at slow_cold with 'timestep too small' on vdd in three of the row's four runs
* (3.50 us in, as P1L began to fall, or 15.58 us in, where a booster turns at the foot
* of its dip), so the deck runs at trtol=35 (make clocked-cost).
.option method=gear reltol=1e-3 trtol=35 rshunt=1e12
.save v(outp) v(outn) v(inp) v(inn) v(vdd_ip) v(vcmo) v(vcmi) i(vmeter)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* The step is held to 25 ns. With the resized OTA extracted and a railed start, the
* default 100 ns let the solver stop with 'timestep too small' on vdd (2.6 us at
* typical). From the set start 25 ns gives the f0 and Q of a 10 ns cap within 0.01% and
* 0.3% at four corners in about five sixths of the time (make step-length).
* The fit takes the 30 periods from 14 us, 1.1 cycles of f0, which agree with the 56 of a
* 70 us record within 0.01% in f0 and 0.3% in Q at three corners (make ringdown-length).
.tran 0.1u 44u 0 25n

.control
run

meas tran vdd_mean avg v(vdd_ip) from=14u to=43u
meas tran vcmo_mean avg v(vcmo) from=14u to=43u
meas tran vcmi_mean avg v(vcmi) from=14u to=43u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

* power over whole clock periods of the decay
meas tran supply_current avg i(vmeter) from=20u to=43u
let power = supply_current * vdd_mean * 1e3
echo "power_mw = $&power"

let vin = v(inp) - v(inn)
wrdata vin.txt vin
let v1 = v(outp) - v(outn)
wrdata v1.txt v1
wrdata summing.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcmi)
shell sh $ROOT/benches/cpu.sh
.endc
.end
