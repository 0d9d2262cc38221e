Usvar switch resistance over the output swing

Vdd vdd 0 {vdd}
Vcmo cmo 0 {vdd/2}
Vcmi cmi 0 0.3

* Both networks with every transmission gate on and every summing-node switch off.
* Each input, output and state port feeds the P and N sides, each through two equal
* gates in series to VCMO, which follows the sweep. The port current then gives the
* resistance of one gate.
Vswing common cmo dc 0
Vinput input common dc 1m
Voutput output common dc 1m
Vstate state common dc 1m
Vcross cross common dc 1m
xnetwork1 input input output output state state cmi cmi cmi common
+ 0 vdd 0 0 vdd 0 vdd 0 usvar_network1
xnetwork2 cross cross hold hold cmi cmi cmi common
+ 0 vdd 0 0 vdd 0 vdd 0 usvar_network2
Vhold hold cmo dc 0

* Summing-node switches, one instance of each size, swept about VCMI
Vsum sum cmi dc 0
Vnsmall nsmall sum dc 1m
Vna na sum dc 1m
Vnc nc sum dc 1m
xnsw_small sum nsmall vdd 0 usvar_network1_nsw_small
xnsw_a sum na vdd 0 usvar_network1_nsw_a
xnsw_c sum nc vdd 0 usvar_network2_nsw_c

* Capacitors at this corner
Vunit unit 0 dc 0 ac 1
Vfa fa 0 dc 0 ac 1
Vfc fc 0 dc 0 ac 1
xunit unit 0 cap_cmim w=14.8u l=14.8u
xfa fa 0 cap_cmim w=6.520u l=6.520u
xfc fc 0 cap_cmim w=13.430u l=13.430u

.control
dc Vswing -0.175 0.175 0.005
let r_small = 1m/abs(i(Vinput))
let r_small_output = 1m/abs(i(Voutput))
let r_a = 1m/abs(i(Vstate))
let r_c = 1m/abs(i(Vcross))
let worst = vecmax(r_small)
set rtg_small = "$&worst"
let worst = vecmax(r_small_output)
set rtg_small_output = "$&worst"
let worst = vecmax(r_a)
set rtg_a = "$&worst"
let worst = vecmax(r_c)
set rtg_c = "$&worst"

* The summing node moves only by the OTA error and switch kicks, so 20 mV covers it
dc Vsum -0.02 0.02 0.002
let r_nsmall = 1m/abs(i(Vnsmall))
let r_na = 1m/abs(i(Vna))
let r_nc = 1m/abs(i(Vnc))
let worst = vecmax(r_nsmall)
set rn_small = "$&worst"
let worst = vecmax(r_na)
set rn_a = "$&worst"
let worst = vecmax(r_nc)
set rn_c = "$&worst"

ac lin 1 1meg 1meg
let cu = mag(i(Vunit))/(2*pi*1meg)
let cfa = mag(i(Vfa))/(2*pi*1meg)
let cfc = mag(i(Vfc))/(2*pi*1meg)

let rtg_bd = $rtg_small
if $rtg_small_output > rtg_bd
  let rtg_bd = $rtg_small_output
end
let rc_bd = (rtg_bd + $rn_small)*2*cu/1n
let rc_a = ($rtg_a + $rn_a)*(14*cu + cfa)/1n
let rc_c = ($rtg_c + $rn_c)*(27*cu + cfc)/1n
let rc_max = rc_bd
if rc_a > rc_max
  let rc_max = rc_a
end
if rc_c > rc_max
  let rc_max = rc_c
end
let unit_ff = cu/1f

echo "rmax_bd_ohm = $&rtg_bd"
echo "rmax_a_ohm = $rtg_a"
echo "rmax_c_ohm = $rtg_c"
echo "rmax_nbd_ohm = $rn_small"
echo "rmax_na_ohm = $rn_a"
echo "rmax_nc_ohm = $rn_c"
echo "unit_cap_ff = $&unit_ff"
echo "rc_bd_ns = $&rc_bd"
echo "rc_a_ns = $&rc_a"
echo "rc_c_ns = $&rc_c"
echo "rc_max_ns = $&rc_max"
.endc

.end
