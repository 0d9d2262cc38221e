* Usvar ring-down: four cycles of f0, then 150 us of free decay

.include $ROOT/circuits/usvar_biquad.spice
.include $ROOT/benches/fixture.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

.param burst=0.25
vsupply supply 0 {vdd}

* burst of exactly four periods, differential about VCMO
vburst_p inp_on vcmo sin(0 {burst/2} 36.6k 0)
vstop_p inp_off inp_on sin(0 {-burst/2} 36.6k {4/36.6k})
rin_p inp_off inp 1k
vburst_n inn_on vcmo sin(0 {-burst/2} 36.6k 0)
vstop_n inn_off inn_on sin(0 {burst/2} 36.6k {4/36.6k})
rin_n inn_off inn 1k

.option method=gear reltol=1e-3 trtol=20 rshunt=1e12
.save v(outp) v(outn) v(vdd_ip) i(vmeter)
.tran 0.1u 262u

.control
run
meas tran supply_current avg i(vmeter) from=200u to=260u
let power = supply_current * v(vdd_ip)[length(v(vdd_ip)) - 1] * 1e3
echo "power_mw = $&power"
let v1 = v(outp) - v(outn)
wrdata v1.txt v1
.endc
.end
