* Usvar supply rejection: quiet input, 20 mVpp of ripple at f0 on VDD
.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_phases.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

* The supply offset sits in the SIN function, because a transient ignores the dc value
* of a source with a waveform and would run the biquad from 0 V. The first period of
* ripple is 3.71 times larger, which brings the resonant build-up (tau = 87 us) to its
* steady spur after one period.
.param ripple=0.02
.param kick=3.71
vsupply supply_trim 0 sin({vdd} {kick*ripple/2} 36.6k 0)
vtrim supply supply_trim sin(0 {-(kick-1)*ripple/2} 36.6k {1/36.6k})

* Half a period of f0 at 40 mV peak differential, then a quiet input. A dead or railed
* biquad would give a large rejection, and the supply ripple alone cannot show that it
* lives, so the kick must ring out at the filter's pole. The drawn macro has no meter in
* any block's supply, so the ring is the one sign of a live filter on every view. Its ring
* is a decaying mode, which the spur fit separates from the steady tone. The solver's
* misfit grows with the mode, and at 80 mV the tone's standard error reached a third of
* the spur, so the kick is kept small, though well above the ring that the mismatch
* offset leaves.
.param input_kick=0.04
vkick_p inp_on vcmo sin(0 {input_kick/2} 36.6k 0)
vstop_p inp_off inp_on sin(0 {input_kick/2} 36.6k {0.5/36.6k})
rin_p inp_off inp 1k
vkick_n inn_on vcmo sin(0 {-input_kick/2} 36.6k 0)
vstop_n inn_off inn_on sin(0 {-input_kick/2} 36.6k {0.5/36.6k})
rin_n inn_off inn 1k

* At trtol=50 the spur of the first two typical samples came within 1.0 and 2.6 dB of a
* run at reltol=1e-4 with the default trtol (64.6 and 74.5 dB), against 3.6 and 4.1 dB at
* trtol=20, in a fifth of the reference's time (make psr-reference).
* Both output pairs start at VDD/2 and the summing nodes at VCMI, as in the ring-down,
* carrier and overload benches. From its own first operating point the resized OTA
* started one mismatch sample at fast_hot with V1 at 303 mV, whose ring (218 mV) hid the
* kick's, and with the outputs alone set the summing nodes start with no DC path.
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}
.ic v(xdut.x1p)=0.3 v(xdut.x1n)=0.3 v(xdut.x2p)=0.3 v(xdut.x2n)=0.3
.option method=gear reltol=1e-3 trtol=50 rshunt=1e12
* A charge under chgtol has its error held to trtol x reltol x chgtol, 0.5 fC at the
* default 1e-14 C, a large part of what a small gate moves in an edge, so the step control
* barely sees the drivers' edges. On typical sample 3 of seed 1 one step of 1.1 ns took
* driver 2's late chain to mid-rail after a PH2 edge, the next step failed, and the
* retries, which start from the failed iterate, stopped with 'timestep too small' on vdd
* 29.0 us in. 3e-15 C costs a tenth to a fifth more CPU (note "psr deck stopped on other
* draws").
.option chgtol=3e-15
.save v(outp) v(outn) v(inp) v(inn) v(vdd_ip) v(vcmo) v(vcmi)
* The step is held to 25 ns. Each clock edge restarts the step from a fraction of a
* nanosecond, so the cap sets only the points of the settled part of each phase, and 25 ns
* takes about a quarter of the points of a 10 ns cap out. With the summing nodes left to
* their first point, typical sample 4 stopped at 25 ns with 'timestep too small' on vdd
* 0.67 us in (make step-length, commit e9549c2); make psr-start holds this deck to the
* former one (10 ns, outputs alone set) at every corner and sample.
.tran 0.1u 90u 0 25n

.control
run

* levels over whole ripple periods after the first one
meas tran vdd_mean avg v(vdd_ip) from=27.322u to=81.967u
meas tran vcmo_mean avg v(vcmo) from=27.322u to=81.967u
meas tran vcmi_mean avg v(vcmi) from=27.322u to=81.967u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

let vin = v(inp) - v(inn)
wrdata vin.txt vin

let v1 = v(outp) - v(outn)
wrdata v1.txt v1
shell sh $ROOT/benches/cpu.sh
.endc
.end
