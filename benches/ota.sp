* Usvar OTA loop gain, phase margin and supply rejection in each held phase
.include $ROOT/benches/fixture.spice

vsupply supply 0 dc {vdd} ac 0
rin_p vcmo inp 1k
rin_n vcmo inn 1k

* the biquad, opened at each OTA input and CMFB control for injection
xdriver1 ph1 p1e p1l p1lb vdd_ip 0 usvar_driver
xdriver2 ph2 p2e p2l p2lb vdd_ip 0 usvar_driver
xbias ibias vbp1 vcp1 vcn1 vbn1 vbp2 vcp2 vcn2 vbn2 vcmref vdd_ip 0 usvar_bias
xota1 gate1p gate1n outp outn control1_ota vbp1 vcp1 vcn1 vbn1 vdd_ip 0 usvar_ota
xcmfb1 outp outn control1 vcmo vcmref p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_cmfb
xnetwork1 inp inn outp outn lpp lpn x1p x1n vcmi vcmo p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_network1
xota2 gate2p gate2n lpp lpn control2_ota vbp2 vcp2 vcn2 vbn2 vdd_ip 0 usvar_ota
xcmfb2 lpp lpn control2 vcmo vcmref p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_cmfb
xnetwork2 outp outn lpp lpn x2p x2n vcmi vcmo p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_network2
xwires x1p x1n outp outn x2p x2n lpp lpn 0 usvar_wires

* injection, differential at the OTA inputs and common mode at the CMFB control
vinject1p gate1p x1n dc 0 ac 0
vinject1n gate1n x1p dc 0 ac 0
vinject2p gate2p x2n dc 0 ac 0
vinject2n gate2n x2p dc 0 ac 0
vinject1c control1_ota control1 dc 0 ac 0
vinject2c control2_ota control2 dc 0 ac 0

* Bench-only DC paths, open through the clocked transient and closed for each held phase.
* A 1e12 H inductor is a short for the operating point, and its pole with the node
* capacitance lies below 0.2 Hz. The CMFB control takes its path from the positive
* output alone, since a resistive average would have to carry the gate leakage of the
* sinks. The level shifts are set from the transient before each held phase.
.model bench_path sw vt=0.5 vh=0.1 ron=1 roff=1e15
vpaths paths 0 dc 0
spath1p outp open1p paths 0 bench_path
lpath1p open1p shift1p 1e12
vshift1p shift1p x1p dc 0
spath1n outn open1n paths 0 bench_path
lpath1n open1n shift1n 1e12
vshift1n shift1n x1n dc 0
spath2p lpp open2p paths 0 bench_path
lpath2p open2p shift2p 1e12
vshift2p shift2p x2p dc 0
spath2n lpn open2n paths 0 bench_path
lpath2n open2n shift2n 1e12
vshift2n shift2n x2n dc 0
spath1c outp open1c paths 0 bench_path
lpath1c open1c shift1c 1e12
vshift1c shift1c control1 dc 0
spath2c lpp open2c paths 0 bench_path
lpath2c open2c shift2c 1e12
vshift2c shift2c control2 dc 0

.option method=gear reltol=1e-3 trtol=20 rshunt=1e12
.tran 0.1u 30u

.control
* The operating point before the transient holds phase 1, so that every plate has a path.
let supply = @vsupply[dc]
alter vph1 dc = $&supply
run
shell rm -f figures.txt

* transient values at the end of each phase
foreach phase 1 2
  if $phase = 1
    let instant = 29.49u
  else
    let instant = 29.99u
  end
  foreach node outp outn lpp lpn x1p x1n x2p x2n control1 control2 vdd_ip
    meas tran {$node}_$phase find v($node) at=$&instant > /dev/null
  end
end

alter vpaths dc = 1
foreach phase 1 2
  if $phase = 1
    let level = tran1.vdd_ip_1
    alter vph1 dc = $&level
    alter vph2 dc = 0
  else
    alter vph1 dc = 0
    let level = tran1.vdd_ip_2
    alter vph2 dc = $&level
  end
  let shift = tran1.outp_$phase - tran1.x1p_$phase
  alter vshift1p dc = $&shift
  let shift = tran1.outn_$phase - tran1.x1n_$phase
  alter vshift1n dc = $&shift
  let shift = tran1.lpp_$phase - tran1.x2p_$phase
  alter vshift2p dc = $&shift
  let shift = tran1.lpn_$phase - tran1.x2n_$phase
  alter vshift2n dc = $&shift
  let shift = tran1.outp_$phase - tran1.control1_$phase
  alter vshift1c dc = $&shift
  let shift = tran1.lpp_$phase - tran1.control2_$phase
  alter vshift2c dc = $&shift

  * operating point against the transient at the end of the same phase
  op
  let error = 0
  if length(v(outp)) > 1
    echo "the operating point of phase $phase did not converge"
    let error = 1
  end
  foreach node outp outn lpp lpn x1p x1n x2p x2n control1 control2
    let deviation = abs(v($node) - tran1.{$node}_$phase)
    let held = v($node)
    let clocked = tran1.{$node}_$phase
    echo "phase $phase $node: held $&held, clocked $&clocked"
    if deviation > error
      let error = deviation
    end
  end
  let error_mv = error * 1000
  echo "op_error_phase{$phase}_mv $&error_mv" >> figures.txt

  foreach ota 1 2
    if $ota = 1
      set outputs = "v(outp) - v(outn)"
      set summing = "v(x1n) - v(x1p)"
      set gates = "v(gate1p) - v(gate1n)"
    else
      set outputs = "v(lpp) - v(lpn)"
      set summing = "v(x2n) - v(x2p)"
      set gates = "v(gate2p) - v(gate2n)"
    end

    * differential loop gain and OTA gain
    alter @vinject{$ota}p[acmag] = 0.5
    alter @vinject{$ota}n[acmag] = -0.5
    ac dec 20 1 1g
    let gain = ($outputs) / ($gates)
    let loop = -($summing) / ($gates)
    let gain_db = db(gain)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac gain_low find gain_db at=10 > /dev/null
    meas ac crossing when loop_db=0 fall=1 > /dev/null
    meas ac phase_crossing find loop_phase at=crossing > /dev/null
    let margin = 180 + phase_crossing
    let crossing_mhz = crossing / 1e6
    echo "gain_ota{$ota}_phase{$phase}_db $&gain_low" >> figures.txt
    echo "pm_ota{$ota}_phase{$phase}_deg $&margin" >> figures.txt
    echo "ugf_ota{$ota}_phase{$phase}_mhz $&crossing_mhz" >> figures.txt

    * OTA gain at f0, for its input-referred supply error
    ac lin 1 36.6k 36.6k
    let gain = ($outputs) / ($gates)
    let gain_re = real(gain)
    let gain_im = imag(gain)
    set gain_re = "$&gain_re"
    set gain_im = "$&gain_im"
    alter @vinject{$ota}p[acmag] = 0
    alter @vinject{$ota}n[acmag] = 0

    * common-mode loop
    alter @vinject{$ota}c[acmag] = 1
    ac dec 20 1 1g
    let loop = -v(control{$ota}) / v(control{$ota}_ota)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac crossing when loop_db=0 fall=1 > /dev/null
    meas ac phase_crossing find loop_phase at=crossing > /dev/null
    let margin = 180 + phase_crossing
    echo "cm_pm_ota{$ota}_phase{$phase}_deg $&margin" >> figures.txt
    alter @vinject{$ota}c[acmag] = 0

    * supply ripple referred to the OTA input, e = vout / A - vgate
    alter @vsupply[acmag] = 1
    ac lin 1 36.6k 36.6k
    let error = ($outputs) / ($gain_re + j($gain_im)) - ($gates)
    let rejection = -db(error)
    echo "psr_ota{$ota}_phase{$phase}_db $&rejection" >> figures.txt
    alter @vsupply[acmag] = 0
  end
end

.endc
.end
