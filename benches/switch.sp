Usvar switch time constants through the networks' ports

Vdd vdd 0 {vdd}
Vcmo cmo 0 {vdd/2}
Vcmi cmi 0 0.3

* Phase lines, set by the control block
Vp1e p1e 0 0
Vp1l p1l 0 0
Vp1lb p1lb 0 0
Vp2e p2e 0 0
Vp2l p2l 0 0
Vp2lb p2lb 0 0

* Both networks as drawn, every port on a source of its own. The driven ports sit at
* VCMO plus the swing and the summing nodes at VCMI plus their offset, so that each
* branch's transmission gate and summing-node switch carry their own levels.
Vswing level cmo dc 0
Vinp inp level dc 0 ac 0
Vinn inn level dc 0 ac 0
Voutp outp level dc 0 ac 0
Voutn outn level dc 0 ac 0
Vlpp lpp level dc 0 ac 0
Vlpn lpn level dc 0 ac 0
Vsum sum cmi dc 0
Vx1p x1p sum dc 0
Vx1n x1n sum dc 0
Vx2p x2p sum dc 0
Vx2n x2n sum dc 0
xnetwork1 inp inn outp outn lpp lpn x1p x1n sum cmo p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_network1
xnetwork2 outp outn lpp lpn x2p x2n sum cmo p1e p1l p1lb p2e p2l p2lb vdd 0 usvar_network2

* Nominal capacitance of each branch
.include $ROOT/benches/switch_capacitors.spice
.csparam high = {vdd}

.option rshunt=1e12

.control
* In each phase a driven port reaches VCMI or a summing node through exactly one
* branch, its gate, its capacitor and its summing-node switch, and through nothing
* else but capacitance. The real part of the port admittance at two frequencies then
* gives that series RC whatever capacitance hangs on the port (C1 on OUTP, for one).
* The pair is taken two octaves apart around the RC's own corner, where the figure is
* best conditioned and the plates' distributed strays matter least.
* The gates are swept over the output swing in 5 mV steps, and every 25 mV the
* summing-node switches sit 20 mV either side of VCMI as well.
set level = ( -0.175 -0.17 -0.165 -0.16 -0.155 -0.15 -0.145 -0.14 -0.135 -0.13 -0.125 -0.12 -0.115 -0.11 -0.105 -0.1 -0.095 -0.09 -0.085 -0.08 -0.075 -0.07 -0.065 -0.06 -0.055 -0.05 -0.045 -0.04 -0.035 -0.03 -0.025 -0.02 -0.015 -0.01 -0.005 0 0.005 0.01 0.015 0.02 0.025 0.03 0.035 0.04 0.045 0.05 0.055 0.06 0.065 0.07 0.075 0.08 0.085 0.09 0.095 0.1 0.105 0.11 0.115 0.12 0.125 0.13 0.135 0.14 0.145 0.15 0.155 0.16 0.165 0.17 0.175 -0.175 -0.175 -0.15 -0.15 -0.125 -0.125 -0.1 -0.1 -0.075 -0.075 -0.05 -0.05 -0.025 -0.025 0 0 0.025 0.025 0.05 0.05 0.075 0.075 0.1 0.1 0.125 0.125 0.15 0.15 0.175 0.175 )
set offset = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 )
set points = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 )

* Each branch from the two ports that reach it alone, b and c in phase 1 (sampling the
* input and V1), d and a in phase 2 (sharing V1 and V2)
set ports = ( inp inn outn outp outp outn lpp lpn )
set branches = ( b b c c d d a a )

* The capacitors held on a port, C1 on OUTP and C2 on LPP, carry the kit's series
* resistance, 55 mOhm a cap_cmim, whose real part grows with the square of the frequency
* and belongs to no branch. With their units merged into one cap_cmim (make extracted)
* it reached 2.5 mS at 1 GHz on LPP and gave a false corner at 0.35 ns. With every switch
* open each port sees those capacitors alone, so their real part is taken off the port's
* before any branch is fitted.
alter vp1lb dc = $&high
alter vp2lb dc = $&high
foreach port inp inn outn outp lpp lpn
  alter v$port ac = 1
  ac oct 1 1meg 1024meg
  let held = -real(i(v$port))
  set held_plot = $curplot
  setplot const
  let held_{$port} = {$held_plot}.held
  destroy all
  alter v$port ac = 0
end
alter vp1lb dc = 0
alter vp2lb dc = 0

alter vp1e dc = $&high
alter vp1l dc = $&high
alter vp2lb dc = $&high
foreach j 1 2 3 4 5 6 7 8
  set port = $ports[$j]
  set branch = $branches[$j]
  if $j = 5
    alter vp1e dc = 0
    alter vp1l dc = 0
    alter vp2lb dc = 0
    alter vp1lb dc = $&high
    alter vp2e dc = $&high
    alter vp2l dc = $&high
  end
  let first = $j % 2
  set first = "$&first"
  if $first = 1
    set tau = 0
    set cap = 0
  end
  alter v$port ac = 1
  foreach point $points
    alter vswing dc = $level[$point]
    alter vsum dc = $offset[$point]
    ac oct 1 1meg 1024meg
    let g = -real(i(v$port)) - held_{$port}
    let w = 2*pi*real(frequency)
    let found = 0
    let k = 0
    while k < 9
      let ratio = g[k]/g[k+2]
      let tau2 = (w[k]^2 - ratio*w[k+2]^2)/(w[k]^2*w[k+2]^2*(ratio - 1))
      if tau2 > 0
        if w[k+1]^2*tau2 >= 0.5 and w[k+1]^2*tau2 < 2
          let tau = sqrt(tau2)
          let cap = g[k]*(1 + w[k]^2*tau2)/(w[k]^2*tau)
          let found = 1
        end
      end
      let k = k + 1
    end
    if found = 0
      echo "error: the admittance at $port is no switch in series with a capacitor at $level[$point] V"
      quit 1
    end
    if tau > $tau
      set tau = "$&tau"
      set cap = "$&cap"
    end
    destroy all
  end
  alter v$port ac = 0
  if $first = 0
    set tau_$branch = $tau
    set cap_$branch = $cap
  end
end

* The kit's corners move cap_cmim by 10% and the plates add their strays, so a
* branch outside 0.85 to 1.5 times its nominal was measured on the wrong port or phase
let nominal = vector(4)
let nominal[0] = nominal_b
let nominal[1] = nominal_d
let nominal[2] = nominal_a
let nominal[3] = nominal_c
let measured = vector(4)
let measured[0] = $cap_b
let measured[1] = $cap_d
let measured[2] = $cap_a
let measured[3] = $cap_c
let scale = measured/nominal
if vecmin(scale) < 0.85 or vecmax(scale) > 1.5
  echo "error: a branch capacitance is outside 0.85 to 1.5 times its nominal"
  quit 1
end

let rc_b = $tau_b/1n
let r_b = $tau_b/$cap_b
let cap_b = $cap_b/1p
let rc_d = $tau_d/1n
let r_d = $tau_d/$cap_d
let cap_d = $cap_d/1p
let rc_a = $tau_a/1n
let r_a = $tau_a/$cap_a
let cap_a = $cap_a/1p
let rc_c = $tau_c/1n
let r_c = $tau_c/$cap_c
let cap_c = $cap_c/1p
let rc_max = max(max(rc_b, rc_d), max(rc_a, rc_c))
echo "r_b_ohm = $&r_b"
echo "r_d_ohm = $&r_d"
echo "r_a_ohm = $&r_a"
echo "r_c_ohm = $&r_c"
echo "cap_b_pf = $&cap_b"
echo "cap_d_pf = $&cap_d"
echo "cap_a_pf = $&cap_a"
echo "cap_c_pf = $&cap_c"
echo "rc_b_ns = $&rc_b"
echo "rc_d_ns = $&rc_d"
echo "rc_a_ns = $&rc_a"
echo "rc_c_ns = $&rc_c"
echo "rc_max_ns = $&rc_max"
.endc

.end
