* Usvar with its clocks stopped for milliseconds and started again, quiet input
.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/build/dev/fixture_stopped_clock.spice
.include $ROOT/benches/next_stage_phases.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

vsupply supply 0 {vdd}

* quiet input held at VCMO
rin_p vcmo inp 1k
rin_n vcmo inn 1k

* stop window, which the Makefile sets for the fixture, this deck and the post
.param stop_from=40u
.param stop_until=2040u

* ngspice keeps one max step for a whole .tran, so the step is held by a dummy instead. A
* 20 MHz sine on 1 nF holds it near 10 ns by its truncation error while the clocks run, and
* from 2 us before the restart on; in the stop the sine is off and the step grows to 0.5 us.
* The gate's corners are breakpoints, so the step is cut where the sine comes back.
vstep_gate step_gate 0 pwl(0 1 {stop_from} 1 {stop_from+1n} 0 {stop_until-2u} 0 {stop_until-2u+1n} 1)
bstep step_node 0 v = v(step_gate) * sin(2 * pi * 20e6 * time)
cstep step_node 0 1n

.ic v(outp)={vdd/2} v(outn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}
.option method=gear reltol=1e-3 trtol=50 rshunt=1e12
.save v(outp) v(outn) v(lpp) v(lpn) v(vdd_ip) v(vcmo) v(vcmi)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(ph1) v(ph2)
.tran 0.1u {stop_until+60u} 0 0.5u

.control
run

meas tran vdd_mean avg v(vdd_ip) from=5u
meas tran vcmo_mean avg v(vcmo) from=5u
meas tran vcmi_mean avg v(vcmi) from=5u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

let cm1 = (v(outp) + v(outn)) / 2 - v(vcmo)
let cm2 = (v(lpp) + v(lpn)) / 2 - v(vcmo)
let sum1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcmi)
let sum2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcmi)
let v1 = v(outp) - v(outn)
let clocks = v(ph1) + v(ph2)
wrdata states.txt cm1 cm2 sum1 sum2 v1 clocks
shell sh $ROOT/benches/cpu.sh
.endc
.end
