* Usvar supply current of each block, clocks running, quiet input

* The bench copy of the top level feeds each block's VDD pin through its own meter
* (vmeter_ota1 and so on) and the bias block's IBIAS pin through vmeter_reference.
.include $ROOT/benches/biquad_metered.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_phases.spice

xdut inp inn outp outn lpp lpn ph1 ph2 ibias vcmi vcmo vdd_ip 0 usvar_biquad

vsupply supply 0 {vdd}

* quiet input
rin_p vcmo inp 1k
rin_n vcmo inn 1k

* Both output pairs start at VDD/2 and the summing nodes at VCMI, and the step is held to
* 25 ns, as in the ring-down and psr benches: from its own first point and at ngspice's
* default step, the deck stopped at slow_cold with 'timestep too small' on vdd 4.6 us in
* once the next stage took copies of the IP's phases.
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}
.ic v(xdut.x1p)=0.3 v(xdut.x1n)=0.3 v(xdut.x2p)=0.3 v(xdut.x2n)=0.3
.option method=gear reltol=1e-3 trtol=20 rshunt=1e12
.save v(vdd) v(vdd_ip) v(vcmo) v(vcmi) i(vmeter) i(v.xdut.vmeter_reference)
.save i(v.xdut.vmeter_ota1) i(v.xdut.vmeter_ota2) i(v.xdut.vmeter_cmfb1) i(v.xdut.vmeter_cmfb2)
.save i(v.xdut.vmeter_bias) i(v.xdut.vmeter_driver1) i(v.xdut.vmeter_driver2)
.save i(v.xdut.vmeter_network1) i(v.xdut.vmeter_network2)
.tran 0.1u 40u 0 25n

.control
run

* levels over the same whole clock periods as the currents
meas tran vdd_mean avg v(vdd_ip) from=20u to=40u
meas tran vcmo_mean avg v(vcmo) from=20u to=40u
meas tran vcmi_mean avg v(vcmi) from=20u to=40u
echo "vdd $&vdd_mean" > levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

* supply meter and each block, over 20 clock periods
meas tran supply avg i(vmeter) from=20u to=40u
meas tran supply_first avg i(vmeter) from=20u to=30u
meas tran supply_second avg i(vmeter) from=30u to=40u
meas tran ota1 avg i(v.xdut.vmeter_ota1) from=20u to=40u
meas tran ota2 avg i(v.xdut.vmeter_ota2) from=20u to=40u
meas tran cmfb1 avg i(v.xdut.vmeter_cmfb1) from=20u to=40u
meas tran cmfb2 avg i(v.xdut.vmeter_cmfb2) from=20u to=40u
meas tran bias avg i(v.xdut.vmeter_bias) from=20u to=40u
meas tran driver1 avg i(v.xdut.vmeter_driver1) from=20u to=40u
meas tran driver2 avg i(v.xdut.vmeter_driver2) from=20u to=40u
meas tran network1 avg i(v.xdut.vmeter_network1) from=20u to=40u
meas tran network2 avg i(v.xdut.vmeter_network2) from=20u to=40u
meas tran reference avg i(v.xdut.vmeter_reference) from=20u to=40u

* The divider sits ahead of vmeter, so it is printed beside the supply and never in it.
meas tran divider_top avg v(vdd) from=20u to=40u
let vcmo_divider = (divider_top - vcmo_mean) / 20e3

echo "supply $&supply" > currents.txt
echo "supply_first $&supply_first" >> currents.txt
echo "supply_second $&supply_second" >> currents.txt
echo "ota1 $&ota1" >> currents.txt
echo "ota2 $&ota2" >> currents.txt
echo "cmfb1 $&cmfb1" >> currents.txt
echo "cmfb2 $&cmfb2" >> currents.txt
echo "bias $&bias" >> currents.txt
echo "driver1 $&driver1" >> currents.txt
echo "driver2 $&driver2" >> currents.txt
echo "network1 $&network1" >> currents.txt
echo "network2 $&network2" >> currents.txt
echo "reference $&reference" >> currents.txt
echo "vcmo_divider $&vcmo_divider" >> currents.txt
shell sh $ROOT/benches/cpu.sh
.endc
.end
