* Usvar core: the OTA with its CMFB as integrator 1, loop gain held in phase 2
.include $ROOT/circuits/usvar_bias.spice
* the drawn driver and network 1 as extracted by make extracted
.include $ROOT/build/extracted/merged/usvar_driver.spice
.include $ROOT/build/extracted/merged/usvar_network1.spice
.include $ROOT/circuits/usvar_wires.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_held.spice

vsupply supply 0 dc {vdd} ac 0
rin_p vcmo inp 1k
rin_n vcmo inn 1k

* integrator 1, with V2 held at VCMO by the reference divider
xdriver1 ph1 p1e p1l p1lb vdd_ip 0 usvar_driver
xdriver2 ph2 p2e p2l p2lb vdd_ip 0 usvar_driver
xbias ibias vbp1 vcp1 vcn1 vbn1 vbp2 vcp2 vcn2 vbn2 vcmref vdd_ip 0 usvar_bias
* Each booster output joins its cascode gate, as in the biquad.
xota gatep gaten outp outn control vbp1 vcp1 vcn1 vbn1 boostp boostp boostn boostn vdd_ip 0 usvar_ota
xcmfb outp outn control vcmo vcmref p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_cmfb
xnetwork inp inn outp outn vcmo vcmo x1p x1n vcmi vcmo p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_network1
xwires x1p x1n outp outn vcmo vcmo vcmo vcmo p1e p1l p1lb p2e p2l p2lb control vcmo boostp boostn vcmo vcmo vbp1 vcp1 vcn1 vbn1 vbp2 vcp2 vcn2 vbn2 vcmref vcmo vcmi 0 usvar_wires

* differential injection at the OTA inputs
vinjectp gatep x1n dc 0 ac 0
vinjectn gaten x1p dc 0 ac 0

* Bench-only DC paths, open through the clocked transient and closed for the held phase,
* with level shifts taken from the transient. The inductors are 1 uH in the transient and
* 1e12 H from the held operating point on, which puts their poles below 0.2 Hz. At 1e12 H
* through the transient the extracted core stopped in its first time step.
.model bench_path sw vt=0.5 vh=0.1 ron=1 roff=1e15
vpaths paths 0 dc 0
spathp outp openp paths 0 bench_path
lpathp openp shiftp 1u
vshiftp shiftp x1p dc 0
spathn outn openn paths 0 bench_path
lpathn openn shiftn 1u
vshiftn shiftn x1n dc 0
spathc outp openc paths 0 bench_path
lpathc openc shiftc 1u
vshiftc shiftc control dc 0

.option method=gear reltol=1e-3 trtol=20 rshunt=1e12
.save v(outp) v(outn) v(x1p) v(x1n) v(gatep) v(gaten) v(control) v(vdd_ip) v(vcmo) v(vcmi)
.tran 0.1u 30u

.control
* The operating point holds phase 1, so that every plate has a path. The transient then
* starts with both phases low, which ends that phase with an instant edge at time zero.
let supply = @vsupply[dc]
alter vph1 dc = $&supply
run
shell rm -f figures.txt levels.txt

* stimulus levels once the supply and references have settled
meas tran vdd_mean avg v(vdd_ip) from=5u to=30u > /dev/null
meas tran vcmo_mean avg v(vcmo) from=5u to=30u > /dev/null
meas tran vcmi_mean avg v(vcmi) from=5u to=30u > /dev/null
echo "vdd $&vdd_mean" >> levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt
wrdata core_tran.txt v(outp) v(outn) v(x1p) v(x1n) v(control)

* transient values at the end of phase 2
foreach node outp outn x1p x1n control vdd_ip
  meas tran {$node}_end find v($node) at=29.99u > /dev/null
end

* phase 2 held, DC paths closed
alter vpaths dc = 1
alter lpathp = 1e12
alter lpathn = 1e12
alter lpathc = 1e12
alter vph1 dc = 0
let level = tran1.vdd_ip_end
alter vph2 dc = $&level
alter vload_p2e dc = $&level
alter vload_p2l dc = $&level
alter vload_p2lb dc = 0
alter vload_p1e dc = 0
alter vload_p1l dc = 0
alter vload_p1lb dc = $&level
let shift = tran1.outp_end - tran1.x1p_end
alter vshiftp dc = $&shift
let shift = tran1.outn_end - tran1.x1n_end
alter vshiftn dc = $&shift
let shift = tran1.outp_end - tran1.control_end
alter vshiftc dc = $&shift

* operating point against the transient
op
let error = 0
if length(v(outp)) > 1
  echo "the held operating point did not converge"
  let error = 1
end
foreach node outp outn x1p x1n control
  let deviation = abs(v($node) - tran1.{$node}_end)
  let held = v($node)
  let clocked = tran1.{$node}_end
  echo "held $node $&held, clocked $&clocked"
  if deviation > error
    let error = deviation
  end
end
let error_mv = error * 1000
echo "op_error_mv $&error_mv" >> figures.txt

* differential loop gain
alter @vinjectp[acmag] = 0.5
alter @vinjectn[acmag] = -0.5
ac dec 20 1 1g
let gain = (v(outp) - v(outn)) / (v(gatep) - v(gaten))
let loop = -(v(x1n) - v(x1p)) / (v(gatep) - v(gaten))
let gain_db = db(gain)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_low find gain_db at=10 > /dev/null
meas ac crossing when loop_db=0 fall=1 > /dev/null
meas ac phase_crossing find loop_phase at=crossing > /dev/null
let margin = 180 + phase_crossing
let crossing_mhz = crossing / 1e6
echo "gain_db $&gain_low" >> figures.txt
echo "pm_deg $&margin" >> figures.txt
echo "ugf_mhz $&crossing_mhz" >> figures.txt
wrdata core_loop.txt loop_db loop_phase
shell sh $ROOT/benches/cpu.sh
.endc
.end
