* Usvar ring-down: half a period of f0, then a quiet input while V1 decays

.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/benches/fixture.spice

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

* At trtol=50 f0 and Q lie within 0.003% and 0.01% of a 300 us record at trtol=20, in
* 62% of the time that trtol=20 takes over the same 70 us.
.option method=gear reltol=1e-3 trtol=50 rshunt=1e12
.save v(outp) v(outn) v(inp) v(inn) v(vdd_ip) v(vcmo) v(vcmi) i(vmeter)
* The step is held to 10 ns. With the resized OTA extracted, the default 100 ns let the
* solver stop with 'timestep too small' on vdd in the railed start (2.6 us at typical).
.tran 0.1u 70u 0 10n

.control
run

meas tran vdd_mean avg v(vdd_ip) from=14u to=69u
meas tran vcmo_mean avg v(vcmo) from=14u to=69u
meas tran vcmi_mean avg v(vcmi) from=14u to=69u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

* power over whole clock periods of the decay
meas tran supply_current avg i(vmeter) from=20u to=68u
let power = supply_current * vdd_mean * 1e3
echo "power_mw = $&power"

let vin = v(inp) - v(inn)
wrdata vin.txt vin
let v1 = v(outp) - v(outn)
wrdata v1.txt v1
shell sh $ROOT/benches/cpu.sh
.endc
.end
