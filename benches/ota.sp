* Usvar OTA loop gain, booster loops, phase margins, supply rejection and peak gain in each held phase
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/next_stage_held.spice

vsupply supply 0 dc {vdd} ac 0

.include $ROOT/benches/held_biquad.spice

* Output peaks a side for the gain at the swing peaks. V1 is at 500 mVpp differential, and
* V2 at 1.44 times V1, since the carrier bench finds V2 at 1.40 to 1.42 times V1 over the
* operating range.
.param peak1=0.125
.param peak2=0.18
.csparam peak1={peak1}
.csparam peak2={peak2}

* Each op gets up to 1000 Newton iterations. With the default 100 an op of the extracted
* resized OTA at slow_cold failed gmin and source stepping and fell back on a transient op
* that outran the bench's 20 minutes. Every op of this deck, the transient's first point
* and each held phase, skips the first Newton run from the devices' initial junction
* values and goes straight to gmin stepping. That first run fails on this circuit at every
* corner after itl1 iterations and can leave the node values at nan, from which gmin and
* source stepping then failed too: the held ops of the noise bench at typical and 85 C,
* and with the next stage's branch made as drawn the transient's first point at slow_cold
* (note "ota bench started from set node values").
.option method=gear reltol=1e-3 trtol=20 rshunt=1e12 itl1=1000 noopiter

* The step is held to 20 ns. With the default cap of 600 ns (a fiftieth of the record)
* the solver failed at slow_cold in the recovery from the first phase edge, 140 ns in.
* From the start paths' first point every phase ends within 1 mV of a 30 us record by
* 5 us at typical and slow_cold, and the 10 us record gives every figure of the 30 us one
* within 0.006 dB and 0.004 deg at four corners (make held-start). That holds without
* mismatch, as the rows run: two typical mismatch samples had not settled by 10 us, so
* make ota-mismatch runs a 30 us copy.
.tran 0.1u 10u 0 20n

* The summing nodes' level as a first guess for every op. Without it the transient's first
* op of the damping fault's copy failed gmin and source stepping at typical and 27 C, and
* the transient op that took its place left VCMO 46 mV low over the record. A guess of
* VDD/2 on the outputs as well failed the swing-peak ops at slow_cold.
.nodeset v(x1p)=0.3 v(x1n)=0.3 v(x2p)=0.3 v(x2n)=0.3

.control
* The start paths of the held-phase circuit hold PH1 high and set the floating nodes for
* the first point of the transient, which takes no source's dc value. A start from .ic
* failed, as the note "ota bench started from set node values" tells.
run
shell rm -f figures.txt levels.txt

* Every instant is read back from the end of the record, so that .tran alone sets its length.
let finish = tran1.time[length(tran1.time) - 1]
let middle = finish / 2

* stimulus levels over the second half of the record
meas tran vdd_mean avg v(vdd_ip) from=$&middle to=$&finish > /dev/null
meas tran vcmo_mean avg v(vcmo) from=$&middle to=$&finish > /dev/null
meas tran vcmi_mean avg v(vcmi) from=$&middle to=$&finish > /dev/null
echo "vdd $&vdd_mean" >> levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt

* transient values at the end of each phase
foreach phase 1 2
  if $phase = 1
    let instant = finish - 0.51u
  else
    let instant = finish - 0.01u
  end
  foreach node outp outn lpp lpn x1p x1n x2p x2n control1 control2 vdd_ip vcmi
    meas tran {$node}_$phase find v($node) at=$&instant > /dev/null
  end

  * A start from a railed first point can outlast the record, so the summing nodes'
  * common modes must have reached VCMI before anything is read.
  let settle1 = abs((tran1.x1p_$phase + tran1.x1n_$phase) / 2 - tran1.vcmi_$phase)
  let settle2 = abs((tran1.x2p_$phase + tran1.x2n_$phase) / 2 - tran1.vcmi_$phase)
  let settle_mv = 1000 * max(settle1, settle2)
  echo "summing_cm_phase{$phase}_mv $&settle_mv" >> figures.txt
end

foreach path 1p 1n 2p 2n 1c 2c
  alter lpath$path = 1e12
end
alter vpaths dc = 1
foreach phase 1 2
  if $phase = 1
    let level = tran1.vdd_ip_1
    alter vph1 dc = $&level
    alter vph2 dc = 0
    alter vload_p1e dc = $&level
    alter vload_p1l dc = $&level
    alter vload_p1lb dc = 0
    alter vload_p2e dc = 0
    alter vload_p2l dc = 0
    alter vload_p2lb dc = $&level
  else
    alter vph1 dc = 0
    let level = tran1.vdd_ip_2
    alter vph2 dc = $&level
    alter vload_p2e dc = $&level
    alter vload_p2l dc = $&level
    alter vload_p2lb dc = 0
    alter vload_p1e dc = 0
    alter vload_p1l dc = 0
    alter vload_p1lb dc = $&level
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

  * Operating point against the transient at the end of the same phase. The transient's
  * plot is made current first, so that a failed op leaves it current and fails the test.
  setplot tran1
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

  * Spectra for the noise bench, which sets noise_spectra. Each OTA is taken at the
  * plates that sample it: the c branch holds OTA1's output in phase 1 against OTA2's
  * summing node, and the a branch OTA2's output in phase 2 against OTA1's. Above the
  * RC of each branch's switches a plate no longer follows its OTA.
  if $?noise_spectra
    if $phase = 1
      noise v(xnetwork2.c_bottom_p, xnetwork2.c_bottom_n) vinject1p dec 20 1 10g 1
      setplot previous
      write noise_hold1.raw
      noise v(xnetwork2.c_top_p, xnetwork2.c_top_n) vinject1p dec 20 1 10g 1
      setplot previous
      write noise_update2.raw
    else
      noise v(xnetwork1.a_top_p, xnetwork1.a_top_n) vinject1p dec 20 1 10g 1
      setplot previous
      write noise_update1.raw
      noise v(xnetwork1.a_bottom_p, xnetwork1.a_bottom_n) vinject1p dec 20 1 10g 1
      setplot previous
      write noise_hold2.raw
    end
  end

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
    alter @vinject{$ota}p[acmag] = 0
    alter @vinject{$ota}n[acmag] = 0

    * The noise and model benches set differential_only, since they need no more than
    * this loop and the rest takes half of the held-phase run.
    if $?differential_only = 0

      * OTA gain at f0, for its input-referred supply error
      alter @vinject{$ota}p[acmag] = 0.5
      alter @vinject{$ota}n[acmag] = -0.5
      ac lin 1 36.6k 36.6k
      let gain = ($outputs) / ($gates)
      let gain_re = real(gain)
      let gain_im = imag(gain)
      set gain_re = "$&gain_re"
      set gain_im = "$&gain_im"
      alter @vinject{$ota}p[acmag] = 0
      alter @vinject{$ota}n[acmag] = 0

      * common-mode loop, voltage then current injection at the control joint
      alter @vinject{$ota}c[acmag] = 1
      ac dec 20 1 1g
      let voltage_ratio = -v(control{$ota}) / v(control{$ota}_ota)
      set voltage_plot = $curplot
      alter @vinject{$ota}c[acmag] = 0
      alter @iinject{$ota}c[acmag] = 1
      ac dec 20 1 1g
      let current_ratio = i(vinject{$ota}c) / (1 - i(vinject{$ota}c))
      alter @iinject{$ota}c[acmag] = 0
      let voltage_ratio = {$voltage_plot}.voltage_ratio
      let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
      let loop_db = db(loop)
      let loop_phase = 180 / pi * cph(loop)
      meas ac crossing when loop_db=0 fall=1 > /dev/null
      meas ac phase_crossing find loop_phase at=crossing > /dev/null
      let margin = 180 + phase_crossing
      echo "cm_pm_ota{$ota}_phase{$phase}_deg $&margin" >> figures.txt

      * booster loops, voltage then current injection at each joint
      foreach side p n
        alter @vbreak{$ota}{$side}[acmag] = 1
        ac dec 20 100k 1g
        let voltage_ratio = -v(boost{$ota}{$side}) / v(cascode{$ota}{$side})
        set voltage_plot = $curplot
        alter @vbreak{$ota}{$side}[acmag] = 0
        alter @ibreak{$ota}{$side}[acmag] = 1
        ac dec 20 100k 1g
        let current_ratio = i(vbreak{$ota}{$side}) / (1 - i(vbreak{$ota}{$side}))
        alter @ibreak{$ota}{$side}[acmag] = 0
        let voltage_ratio = {$voltage_plot}.voltage_ratio
        let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
        let loop_db = db(loop)
        let loop_phase = 180 / pi * cph(loop)
        meas ac crossing when loop_db=0 fall=1 > /dev/null
        meas ac phase_crossing find loop_phase at=crossing > /dev/null
        let margin = 180 + phase_crossing
        let crossing_mhz = crossing / 1e6

        * Gain margin at the first point past -180 degrees. Where the phase never gets
        * there below 1 GHz, the loss at 1 GHz stands in as a lower bound.
        let beyond = loop_phase le -180
        let gain_margin = vecmin(1000 * (1 - beyond) - loop_db)
        if gain_margin > 999
          let gain_margin = -loop_db[length(loop_db) - 1]
        end
        echo "booster_pm_ota{$ota}{$side}_phase{$phase}_deg $&margin" >> figures.txt
        echo "booster_ugf_ota{$ota}{$side}_phase{$phase}_mhz $&crossing_mhz" >> figures.txt
        echo "booster_gm_ota{$ota}{$side}_phase{$phase}_db $&gain_margin" >> figures.txt
      end

      * supply ripple referred to the OTA input, e = vout / A - vgate
      alter @vsupply[acmag] = 1
      ac lin 1 36.6k 36.6k
      let error = ($outputs) / ($gain_re + j($gain_im)) - ($gates)
      let rejection = -db(error)
      echo "psr_ota{$ota}_phase{$phase}_db $&rejection" >> figures.txt
      alter @vsupply[acmag] = 0
    end
  end

  * Gain at the swing peaks. Both OTAs are shifted together, since they share no DC path,
  * and each CMFB path moves with its output so that the common mode stays where the
  * transient left it.
  if $?differential_only = 0
    if $phase = 1
      echo "peak_ota1_v $&peak1" >> figures.txt
      echo "peak_ota2_v $&peak2" >> figures.txt
    end

    * Each ac point keeps its own operating point as a plot, so that one solution serves
    * both the node check and the gain. The option is restored before the next phase.
    option keepopinfo
    foreach sign 1 -1
      if $sign = 1
        set point = positive
      else
        set point = negative
      end
      let shift = tran1.outp_$phase - tran1.x1p_$phase + ($sign) * peak1
      alter vshift1p dc = $&shift
      let shift = tran1.outn_$phase - tran1.x1n_$phase - ($sign) * peak1
      alter vshift1n dc = $&shift
      let shift = tran1.outp_$phase - tran1.control1_$phase + ($sign) * peak1
      alter vshift1c dc = $&shift
      let shift = tran1.lpp_$phase - tran1.x2p_$phase + ($sign) * peak2
      alter vshift2p dc = $&shift
      let shift = tran1.lpn_$phase - tran1.x2n_$phase - ($sign) * peak2
      alter vshift2n dc = $&shift
      let shift = tran1.lpp_$phase - tran1.control2_$phase + ($sign) * peak2
      alter vshift2c dc = $&shift

      * where the shifted paths should put every node, kept with the transient
      setplot tran1
      let meant_outp = outp_$phase + ($sign) * peak1
      let meant_outn = outn_$phase - ($sign) * peak1
      let meant_lpp = lpp_$phase + ($sign) * peak2
      let meant_lpn = lpn_$phase - ($sign) * peak2
      foreach node x1p x1n x2p x2n control1 control2
        let meant_{$node} = {$node}_$phase
      end

      foreach ota 1 2
        set where = phase{$phase}_ota{$ota}_{$point}
        if $ota = 1
          set outputs = "v(outp) - v(outn)"
          set gates = "v(gate1p) - v(gate1n)"
          set positive = outp
          set negative = outn
        else
          set outputs = "v(lpp) - v(lpn)"
          set gates = "v(gate2p) - v(gate2n)"
          set positive = lpp
          set negative = lpn
        end

        * A failed operating point leaves the transient's plot current, whose long
        * vectors keep the gain from being written.
        alter @vinject{$ota}p[acmag] = 0.5
        alter @vinject{$ota}n[acmag] = -0.5
        setplot tran1
        ac lin 1 10 10
        alter @vinject{$ota}p[acmag] = 0
        alter @vinject{$ota}n[acmag] = 0
        let gain = ($outputs) / ($gates)
        if length(gain) = 1
          let gain_db = db(gain)
          let gain_deg = 180 / pi * ph(gain)
          echo "gain_peak_{$where}_db $&gain_db" >> figures.txt
          echo "gain_peak_{$where}_deg $&gain_deg" >> figures.txt

          * the ac point's own operating point
          setplot previous
          echo "converged_$where 1" >> figures.txt
          let error = 0
          foreach node outp outn lpp lpn x1p x1n x2p x2n control1 control2
            let held = v($node)
            let meant = tran1.meant_{$node}
            echo "peak $where $node: held $&held, meant $&meant"
            let error = max(error, abs(held - meant))
          end
          let error_mv = 1000 * error
          echo "op_error_{$where}_mv $&error_mv" >> figures.txt
          let settle1 = abs((v(x1p) + v(x1n)) / 2 - tran1.vcmi_$phase)
          let settle2 = abs((v(x2p) + v(x2n)) / 2 - tran1.vcmi_$phase)
          let settle_mv = 1000 * max(settle1, settle2)
          echo "summing_cm_{$where}_mv $&settle_mv" >> figures.txt
          let swing_mv = 1000 * (v($positive) - v($negative) - tran1.{$positive}_$phase + tran1.{$negative}_$phase)
          let common_mv = 1000 * ((v($positive) + v($negative) - tran1.{$positive}_$phase - tran1.{$negative}_$phase) / 2)
          echo "swing_{$where}_mv $&swing_mv" >> figures.txt
          echo "common_mode_{$where}_mv $&common_mv" >> figures.txt
        else
          echo "the operating point of OTA$ota in phase $phase at the $point peak did not converge"
          echo "converged_$where 0" >> figures.txt
        end
      end
    end
    option keepopinfo=0
  end
end

shell sh $ROOT/benches/cpu.sh
.endc
.end
