Usvar switch drivers under the switch load of the whole biquad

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

* Loads: both switch networks, then the CMFB and the next stage input branch
xnetwork1 cmo cmo cmo cmo cmo cmo cmi cmi cmi cmo
+ p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_network1
xnetwork2 cmo cmo cmo cmo cmi cmi cmi cmo
+ p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_network2

* Six small gates and six small summing switches per phase (CMFB four each, next stage two)
xextra1_tg0 cmo cmo p1l p1lb vdd 0 usvar_network1_tg_small
xextra1_tg1 cmo cmo p1l p1lb vdd 0 usvar_network1_tg_small
xextra1_tg2 cmo cmo p1l p1lb vdd 0 usvar_network1_tg_small
xextra1_tg3 cmo cmo p1l p1lb vdd 0 usvar_network1_tg_small
xextra1_tg4 cmo cmo p1l p1lb vdd 0 usvar_network1_tg_small
xextra1_tg5 cmo cmo p1l p1lb vdd 0 usvar_network1_tg_small
xextra1_n0 cmi cmi p1e 0 usvar_network1_nsw_small
xextra1_n1 cmi cmi p1e 0 usvar_network1_nsw_small
xextra1_n2 cmi cmi p1e 0 usvar_network1_nsw_small
xextra1_n3 cmi cmi p1e 0 usvar_network1_nsw_small
xextra1_n4 cmi cmi p1e 0 usvar_network1_nsw_small
xextra1_n5 cmi cmi p1e 0 usvar_network1_nsw_small
xextra2_tg0 cmo cmo p2l p2lb vdd 0 usvar_network1_tg_small
xextra2_tg1 cmo cmo p2l p2lb vdd 0 usvar_network1_tg_small
xextra2_tg2 cmo cmo p2l p2lb vdd 0 usvar_network1_tg_small
xextra2_tg3 cmo cmo p2l p2lb vdd 0 usvar_network1_tg_small
xextra2_tg4 cmo cmo p2l p2lb vdd 0 usvar_network1_tg_small
xextra2_tg5 cmo cmo p2l p2lb vdd 0 usvar_network1_tg_small
xextra2_n0 cmi cmi p2e 0 usvar_network1_nsw_small
xextra2_n1 cmi cmi p2e 0 usvar_network1_nsw_small
xextra2_n2 cmi cmi p2e 0 usvar_network1_nsw_small
xextra2_n3 cmi cmi p2e 0 usvar_network1_nsw_small
xextra2_n4 cmi cmi p2e 0 usvar_network1_nsw_small
xextra2_n5 cmi cmi p2e 0 usvar_network1_nsw_small

.option method=gear reltol=1e-4
.save v(vdd) v(p1e) v(p1l) v(p1lb) v(p2e) v(p2l) v(p2lb)

.control
tran 0.5n 2.7u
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

echo "lead1_ns = $&lead1"
echo "lead2_ns = $&lead2"
echo "gap_ns = $&gap"
echo "edge_ns = $&edge"
echo "skew_ns = $&skew"
.endc

.end
