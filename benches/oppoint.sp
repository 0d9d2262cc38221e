* Usvar operating point of both OTAs, every device at rest and at both output peaks, and OTA2 noise
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_held.spice

vsupply supply 0 dc {vdd} ac 0

.include $ROOT/benches/held_biquad.spice

* Peaks a side, V1 at 500 mVpp differential. V2 is taken at 1.44 times V1, because the
* carrier bench puts it at 1.40 to 1.42 times V1 over the operating range.
.param peak1=0.125
.param peak2=0.18
vpeak1 peak1 0 {peak1}
vpeak2 peak2 0 {peak2}

* Each held point's op gets up to 1000 Newton iterations. With the default 100 the
* negative peak at tt, 1.32 V, -40 C failed gmin and source stepping alike. Every op, the
* transient's first point and each held point, skips the first Newton run and goes
* straight to gmin stepping, as the ota deck does: with the bias drawn and the cells
* filled, that first run left the transient's first point at ss and 85 C, at both supply
* ends, where gmin and source stepping then failed (note "oppoint deck at ss and 85 C").
.option method=gear reltol=1e-3 trtol=20 rshunt=1e12 itl1=1000 noopiter

* The step is held to 20 ns. With the default cap of 600 ns (a fiftieth of the record)
* the solver failed at slow_cold in the recovery from the first phase edge, 140 ns in.
.tran 0.1u 30u 0 20n

.control
run
shell rm -f levels.txt devices.txt peaks.txt swings.txt figures.txt

* stimulus levels, once the start has settled
meas tran vdd_mean avg v(vdd_ip) from=15u to=30u > /dev/null
meas tran vcmo_mean avg v(vcmo) from=15u to=30u > /dev/null
meas tran vcmi_mean avg v(vcmi) from=15u to=30u > /dev/null
echo "vdd $&vdd_mean" >> levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

* both OTAs held in phase 2, with the DC paths set from the end of that phase
foreach node outp outn lpp lpn x1p x1n x2p x2n control1 control2 vdd_ip vcmi
  meas tran {$node}_held find v($node) at=29.99u > /dev/null
end

* A start from a railed first point can outlast the record, so the summing nodes'
* common modes must have reached VCMI before the held point is read.
let settle1 = abs((tran1.x1p_held + tran1.x1n_held) / 2 - tran1.vcmi_held)
let settle2 = abs((tran1.x2p_held + tran1.x2n_held) / 2 - tran1.vcmi_held)
let settle_mv = 1000 * max(settle1, settle2)
echo "summing_cm_phase2_mv $&settle_mv" >> figures.txt
meas tran peak1 find v(peak1) at=29.99u > /dev/null
meas tran peak2 find v(peak2) at=29.99u > /dev/null
echo "xota1 $&peak1" > peaks.txt
echo "xota2 $&peak2" >> peaks.txt
foreach path 1p 1n 2p 2n 1c 2c
  alter lpath$path = 1e12
end
alter vpaths dc = 1
alter vph1 dc = 0
let level = tran1.vdd_ip_held
alter vph2 dc = $&level
alter vload_p2e dc = $&level
alter vload_p2l dc = $&level
alter vload_p2lb dc = 0
alter vload_p1e dc = 0
alter vload_p1l dc = 0
alter vload_p1lb dc = $&level
let shift1p = tran1.outp_held - tran1.x1p_held
let shift1n = tran1.outn_held - tran1.x1n_held
let shift1c = tran1.outp_held - tran1.control1_held
let shift2p = tran1.lpp_held - tran1.x2p_held
let shift2n = tran1.lpn_held - tran1.x2n_held
let shift2c = tran1.lpp_held - tran1.control2_held
alter vshift1p dc = $&shift1p
alter vshift1n dc = $&shift1n
alter vshift1c dc = $&shift1c

* Both OTAs are held in phase 2 and shifted together, since they share no DC path. A shift
* of the differential paths moves the outputs apart, and the same shift of the CMFB path
* keeps their common mode where the transient left it.
foreach sign 0 1 -1
  if $sign = 0
    set point = quiescent
  end
  if $sign = 1
    set point = positive
  end
  if $sign = -1
    set point = negative
  end
  let shift = tran1.shift1p + ($sign) * tran1.peak1
  alter vshift1p dc = $&shift
  let shift = tran1.shift1n - ($sign) * tran1.peak1
  alter vshift1n dc = $&shift
  let shift = tran1.shift1c + ($sign) * tran1.peak1
  alter vshift1c dc = $&shift
  let shift = tran1.shift2p + ($sign) * tran1.peak2
  alter vshift2p dc = $&shift
  let shift = tran1.shift2n - ($sign) * tran1.peak2
  alter vshift2n dc = $&shift
  let shift = tran1.shift2c + ($sign) * tran1.peak2
  alter vshift2c dc = $&shift
  * An op that finds no solution leaves no plot of its own, so the transient's plot is
  * made current first and is still current after a failed op.
  setplot tran1
  op
  if length(v(lpp)) > 1
    echo "the operating point at $point did not converge"
    echo "converged_{$point} 0" >> figures.txt
  else
    echo "converged_{$point} 1" >> figures.txt
  end

  * every node against where the held point should put it, and the summing nodes against VCMI
  let error = abs(v(outp) - tran1.outp_held - ($sign) * tran1.peak1)
  let error = max(error, abs(v(outn) - tran1.outn_held + ($sign) * tran1.peak1))
  let error = max(error, abs(v(lpp) - tran1.lpp_held - ($sign) * tran1.peak2))
  let error = max(error, abs(v(lpn) - tran1.lpn_held + ($sign) * tran1.peak2))
  foreach node x1p x1n x2p x2n control1 control2
    let error = max(error, abs(v($node) - tran1.{$node}_held))
  end
  let error_mv = 1000 * error
  echo "op_error_{$point}_mv $&error_mv" >> figures.txt
  let settle1 = abs((v(x1p) + v(x1n)) / 2 - tran1.vcmi_held)
  let settle2 = abs((v(x2p) + v(x2n)) / 2 - tran1.vcmi_held)
  let settle_mv = 1000 * max(settle1, settle2)
  echo "summing_cm_{$point}_mv $&settle_mv" >> figures.txt
  let output_mv = 1000 * (v(outp) - v(outn) - tran1.outp_held + tran1.outn_held)
  let common_mv = 1000 * ((v(outp) + v(outn) - tran1.outp_held - tran1.outn_held) / 2)
  echo "swing_ota1_{$point}_mv = $&output_mv"
  echo "common_mode_ota1_{$point}_mv = $&common_mv"
  echo "xota1 $point $&output_mv $&common_mv" >> swings.txt
  let output_mv = 1000 * (v(lpp) - v(lpn) - tran1.lpp_held + tran1.lpn_held)
  let common_mv = 1000 * ((v(lpp) + v(lpn) - tran1.lpp_held - tran1.lpn_held) / 2)
  echo "swing_ota2_{$point}_mv = $&output_mv"
  echo "common_mode_ota2_{$point}_mv = $&common_mv"
  echo "xota2 $point $&output_mv $&common_mv" >> swings.txt
  if $sign = 0
    echo "op_error_phase2_mv $&error_mv" >> figures.txt

    * input-referred noise, and the excess of all OTA2 devices over its input pair
    noise v(lpp, lpn) vinject2p lin 1 36.6k 36.6k 1
    let density_nv = 1e9 * inoise_spectrum
    echo "noise_36k_nv = $&density_nv"
    noise v(lpp, lpn) vinject2p lin 1 1meg 1meg 1
    let density_nv = 1e9 * inoise_spectrum
    echo "noise_1m_nv = $&density_nv"
    let devices = 0
    foreach device xtail xinp xinn xloadp xloadn xcascpp xcascpn xboostpt xboostpa xboostpb xboostnt xboostna xboostnb
      let devices = devices + onoise_n.xota2.{$device}.nsg13_lv_pmos^2
    end
    foreach device xsinkpa xsinkpb xsinkna xsinknb xcascnp xcascnn xboostpd xboostpm xboostnd xboostnm
      let devices = devices + onoise_n.xota2.{$device}.nsg13_lv_nmos^2
    end
    let pair = onoise_n.xota2.xinp.nsg13_lv_pmos^2 + onoise_n.xota2.xinn.nsg13_lv_pmos^2
    let excess = devices / pair
    let share = devices / onoise_spectrum^2
    echo "noise_excess_1m = $&excess"
    echo "noise_ota2_share_1m = $&share"
  end
  foreach ota xota1 xota2
    foreach device xtail xinp xinn xloadp xloadn xcascpp xcascpn xboostpt xboostpa xboostpb xboostnt xboostna xboostnb
      let vds = @n.{$ota}.{$device}.nsg13_lv_pmos[vds]
      let vdsat = @n.{$ota}.{$device}.nsg13_lv_pmos[vdss]
      echo "$point {$ota}.{$device} $&vds $&vdsat" >> devices.txt
    end
    foreach device xsinkpa xsinkpb xsinkna xsinknb xcascnp xcascnn xboostpd xboostpm xboostnd xboostnm
      let vds = @n.{$ota}.{$device}.nsg13_lv_nmos[vds]
      let vdsat = @n.{$ota}.{$device}.nsg13_lv_nmos[vdss]
      echo "$point {$ota}.{$device} $&vds $&vdsat" >> devices.txt
    end
  end
end

shell sh $ROOT/benches/cpu.sh
.endc
.end
