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

* Each branch's capacitors as the networks hold them, at this corner
.include $ROOT/benches/switch_capacitors.spice

* The top plates float behind off switches, and without a DC path to them the operating
* point fails and falls back to a transient one that leaves the first sweep point wrong.
.option rshunt=1e12

.control
dc Vswing -0.175 0.175 0.005
let r_small = 1m/abs(i(Vinput))
let r_small_output = 1m/abs(i(Voutput))
let r_a = 1m/abs(i(Vstate))
let r_c = 1m/abs(i(Vcross))

* Integrator 2's caps are the only load of VHOLD, so any current there means no DC solution
let hold_current = vecmax(abs(i(Vhold)))
if hold_current > 1n
  echo "error: $&hold_current A flows into the integrating caps over the swing"
  quit 1
end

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
let hold_current = vecmax(abs(i(Vhold)))
if hold_current > 1n
  echo "error: $&hold_current A flows into the integrating caps at the summing node sweep"
  quit 1
end

let worst = vecmax(r_nsmall)
set rn_small = "$&worst"
let worst = vecmax(r_na)
set rn_a = "$&worst"
let worst = vecmax(r_nc)
set rn_c = "$&worst"

ac lin 1 1meg 1meg
let cap_b = mag(i(vprobe_b))/(2*pi*1meg)
let cap_d = mag(i(vprobe_d))/(2*pi*1meg)
let cap_a = mag(i(vprobe_a))/(2*pi*1meg)
let cap_c = mag(i(vprobe_c))/(2*pi*1meg)

* The kit's corners move cap_cmim by 10%, so a probe 15% off its nominal is wired or sized wrong
let probe_error = abs(cap_b/nominal_b - 1)
let probe_error = max(probe_error, abs(cap_d/nominal_d - 1))
let probe_error = max(probe_error, abs(cap_a/nominal_a - 1))
let probe_error = max(probe_error, abs(cap_c/nominal_c - 1))
if probe_error > 0.15
  echo "error: a branch capacitance is $&probe_error off its nominal"
  quit 1
end

* b and d share one gate size, and b sits on the input port, d on the output port
let rc_b = ($rtg_small + $rn_small)*cap_b/1n
let rc_d = ($rtg_small_output + $rn_small)*cap_d/1n
let rtg_bd = max($rtg_small, $rtg_small_output)
let rc_bd = max(rc_b, rc_d)
let rc_a = ($rtg_a + $rn_a)*cap_a/1n
let rc_c = ($rtg_c + $rn_c)*cap_c/1n
let rc_max = max(rc_bd, max(rc_a, rc_c))
let cap_b_pf = cap_b/1p
let cap_d_pf = cap_d/1p
let cap_a_pf = cap_a/1p
let cap_c_pf = cap_c/1p

echo "rmax_bd_ohm = $&rtg_bd"
echo "rmax_a_ohm = $rtg_a"
echo "rmax_c_ohm = $rtg_c"
echo "rmax_nbd_ohm = $rn_small"
echo "rmax_na_ohm = $rn_a"
echo "rmax_nc_ohm = $rn_c"
echo "cap_b_pf = $&cap_b_pf"
echo "cap_d_pf = $&cap_d_pf"
echo "cap_a_pf = $&cap_a_pf"
echo "cap_c_pf = $&cap_c_pf"
echo "rc_bd_ns = $&rc_bd"
echo "rc_a_ns = $&rc_a"
echo "rc_c_ns = $&rc_c"
echo "rc_max_ns = $&rc_max"
.endc

.end
