Usvar switch drivers under the switch load of the whole biquad
.include $ROOT/circuits/usvar_cmfb.spice
.include $ROOT/circuits/usvar_wires.spice

Vdd vdd 0 {vdd}
Vcmo cmo 0 {vdd/2}
Vcmi cmi 0 0.3

* Non-overlapping clocks, 25 ns between 50% points, through 500 ohm
Vph1 ph1_source 0 pulse(0 {vdd} 100n 2n 2n 473n 1u)
Vph2 ph2_source 0 pulse(0 {vdd} 600n 2n 2n 473n 1u)
Rph1 ph1_source ph1 500
Rph2 ph2_source ph2 500

xdriver1 ph1 p1e p1l p1lb vdd 0 usvar_driver
xdriver2 ph2 p2e p2l p2lb vdd 0 usvar_driver

* Loads: both switch networks by their ports, both CMFBs, the next stage's input branch
* and the clock lines
xnetwork1 cmo cmo cmo cmo cmo cmo cmi cmi cmi cmo
+ p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_network1
xnetwork2 cmo cmo cmo cmo cmi cmi cmi cmo
+ p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_network2
* The CMFBs are the cell itself, so that their 24 switches load the lines as drawn in the
* schematic. Their control and reference sit near VCMREF (0.19 to 0.34 V over the corners),
* so both are held at VCMI.
xcmfb1 cmo cmo cmi cmo cmi p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_cmfb
xcmfb2 cmo cmo cmi cmo cmi p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_cmfb
xnext cmo cmi p1e p1l p1lb p2e p2l p2lb vdd 0 driver_next_input

* The clock lines' wiring is the wire load of the blocks run apart, its summing nodes held
* at VCMI and its outputs at VCMO as the networks' are here.
xwires cmi cmi cmo cmo cmi cmi cmo cmo p1e p1l p1lb p2e p2l p2lb cmi cmi 0 0 0 0 0 0 0 0 0 0 0 0 cmi cmo cmi 0 usvar_wires

* Schematic copy of the switches of the next stage's input branch (branch b of
* usvar_network1, tests/benches/test_next_stage.py), two transmission gates and two
* summing-node switches on each phase
.subckt driver_next_input VCMO VCMI P1E P1L P1LB P2E P2L P2LB VDD VSS
xsample_pn VCMO P1L VCMO VSS sg13_lv_nmos w=18u l=0.13u ng=1
xsample_pp VCMO P1LB VCMO VDD sg13_lv_pmos w=24u l=0.13u ng=4
xsample_nn VCMO P1L VCMO VSS sg13_lv_nmos w=18u l=0.13u ng=1
xsample_np VCMO P1LB VCMO VDD sg13_lv_pmos w=24u l=0.13u ng=4
xreturn_pn VCMO P2L VCMO VSS sg13_lv_nmos w=18u l=0.13u ng=1
xreturn_pp VCMO P2LB VCMO VDD sg13_lv_pmos w=24u l=0.13u ng=4
xreturn_nn VCMO P2L VCMO VSS sg13_lv_nmos w=18u l=0.13u ng=1
xreturn_np VCMO P2LB VCMO VDD sg13_lv_pmos w=24u l=0.13u ng=4
xreset_p VCMI P1E VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
xreset_n VCMI P1E VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
xshare_p VCMI P2E VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
xshare_n VCMI P2E VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends driver_next_input

* The plates between open switches have no DC path, so rshunt gives them one. With the
* default 100 Newton iterations the operating point at slow_hot still fell back on a
* transient op.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000
.save v(vdd) v(cmo) v(cmi) v(p1e) v(p1l) v(p1lb) v(p2e) v(p2l) v(p2lb)

.control
tran 0.5n 2.7u
shell rm -f figures.txt levels.txt

* stimulus levels
meas tran vdd_mean avg v(vdd) from=0.1u to=2.7u > /dev/null
meas tran vcmo_mean avg v(cmo) from=0.1u to=2.7u > /dev/null
meas tran vcmi_mean avg v(cmi) from=0.1u to=2.7u > /dev/null
echo "vdd $&vdd_mean" >> levels.txt
echo "vcmo $&vcmo_mean" >> levels.txt
echo "vcmi $&vcmi_mean" >> levels.txt
wrdata driver_tran.txt v(p1e) v(p1l) v(p1lb) v(p2e) v(p2l) v(p2lb)
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* Second clock period, phase 1 falls near 1.576 us and phase 2 near 2.076 us
meas tran e1_fall when v(p1e)=$&half fall=2 > /dev/null
meas tran l1_fall when v(p1l)=$&half fall=2 > /dev/null
meas tran e2_fall when v(p2e)=$&half fall=2 > /dev/null
meas tran l2_fall when v(p2l)=$&half fall=2 > /dev/null
meas tran lb1_rise when v(p1lb)=$&half rise=2 > /dev/null
meas tran lb2_rise when v(p2lb)=$&half rise=2 > /dev/null

* Overlap is judged with the gates nearly off on one side and just turning on on the other
meas tran l1_off when v(p1l)=$&low fall=2 > /dev/null
meas tran lb1_off when v(p1lb)=$&high rise=2 > /dev/null
meas tran e2_on when v(p2e)=$&low rise=2 > /dev/null
meas tran l2_off when v(p2l)=$&low fall=2 > /dev/null
meas tran lb2_off when v(p2lb)=$&high rise=2 > /dev/null
meas tran e1_on when v(p1e)=$&low rise=3 > /dev/null

meas tran l1_fall_start when v(p1l)=$&high fall=2 > /dev/null
meas tran l1_rise_start when v(p1l)=$&low rise=2 > /dev/null
meas tran l1_rise_end when v(p1l)=$&high rise=2 > /dev/null
meas tran l2_fall_start when v(p2l)=$&high fall=2 > /dev/null
meas tran l2_rise_start when v(p2l)=$&low rise=2 > /dev/null
meas tran l2_rise_end when v(p2l)=$&high rise=2 > /dev/null

let lead1 = (l1_fall - e1_fall)/1n
let lead2 = (l2_fall - e2_fall)/1n
let gap12 = e2_on - l1_off
if e2_on - lb1_off < gap12
  let gap12 = e2_on - lb1_off
end
let gap21 = e1_on - l2_off
if e1_on - lb2_off < gap21
  let gap21 = e1_on - lb2_off
end
let gap = gap12
if gap21 < gap
  let gap = gap21
end
let gap = gap/1n

let edge = l1_off - l1_fall_start
if l1_rise_end - l1_rise_start > edge
  let edge = l1_rise_end - l1_rise_start
end
if l2_off - l2_fall_start > edge
  let edge = l2_off - l2_fall_start
end
if l2_rise_end - l2_rise_start > edge
  let edge = l2_rise_end - l2_rise_start
end
let edge = edge/1n
let skew = (lb1_rise - l1_fall)/1n

echo "lead1_ns $&lead1" >> figures.txt
echo "lead2_ns $&lead2" >> figures.txt
echo "gap_ns $&gap" >> figures.txt
echo "edge_ns $&edge" >> figures.txt
echo "skew_ns $&skew" >> figures.txt
shell sh $ROOT/benches/cpu.sh
.endc

.end
