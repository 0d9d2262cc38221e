* Usvar supply rejection: quiet input, 20 mVpp of ripple at f0 on VDD
.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/benches/fixture.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

* The supply offset sits in the SIN function, because a transient ignores the dc value
* of a source with a waveform and would run the biquad from 0 V. The first period of
* ripple is 3.71 times larger, which brings the resonant build-up (tau = 87 us) to its
* steady spur after one period.
.param ripple=0.02
.param kick=3.71
vsupply supply_trim 0 sin({vdd} {kick*ripple/2} 36.6k 0)
vtrim supply supply_trim sin(0 {-(kick-1)*ripple/2} 36.6k {1/36.6k})

* quiet input held at VCMO
rin_p vcmo inp 1k
rin_n vcmo inn 1k

.option method=gear reltol=1e-3 trtol=20 rshunt=1e12
.save v(outp) v(outn) v(vdd_ip) v(vcmo) v(vcmi)
.tran 0.1u 100u

.control
run

* levels over whole ripple periods after the first one
meas tran vdd_mean avg v(vdd_ip) from=27.322u to=81.967u
meas tran vcmo_mean avg v(vcmo) from=27.322u to=81.967u
meas tran vcmi_mean avg v(vcmi) from=27.322u to=81.967u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

let v1 = v(outp) - v(outn)
wrdata v1.txt v1
rusage time > cpu.txt
.endc
.end
