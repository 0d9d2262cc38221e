* Usvar bench fixture: supply, references, clocks, next-stage load

* supply source (vsupply, node supply) comes from the deck; the meter takes what the biquad draws
rsupply supply vdd 0.5
vmeter vdd vdd_ip 0

* 10 uA reference, counted in the biquad's power
ibias vdd_ip ibias 10u
rbias vdd_ip ibias 10meg

* VCMO from a resistive divider, so it carries half of any supply ripple
rcmo_top vdd vcmo 20k
rcmo_bottom vcmo 0 20k
ccmo vcmo 0 20p

* VCMI from a ground-referenced source
vcmi cmi_source 0 0.3
rcmi cmi_source vcmi 500
ccmi vcmi 0 20p

* two-phase clocks, 1 MHz, 2 ns edges, 25 ns non-overlap, 500 ohm source
vph1 ph1_source 0 dc 0 pulse(0 {vdd} 25n 2n 2n 471n 1u)
rph1 ph1_source ph1 500
vph2 ph2_source 0 dc 0 pulse(0 {vdd} 525n 2n 2n 471n 1u)
rph2 ph2_source ph2 500

* Next-stage input branch on each output. A next stage is clocked from the same PH1 and PH2
* through drivers like the IP's, so in a clocked deck its switches take the IP's own
* phases: benches/next_stage_phases.spice drives its phase lines line_p1e to line_p2lb
* from copies of the two drivers' outputs, with voltage-controlled sources that load no
* driver line. Six bench pulses of their own, up to 7 ns off the clocks' edges, had made
* each clock period twenty breakpoints of the transient in place of eight, and each
* breakpoint restarts the step. A held-phase deck keeps those pulses on the lines
* (benches/next_stage_held.spice), which it alters to the phase it holds.
xload_p outp vcmi vcmo line_p1e line_p1l line_p1lb line_p2e line_p2l line_p2lb vdd 0 nextstage
xload_n outn vcmi vcmo line_p1e line_p1l line_p1lb line_p2e line_p2l line_p2lb vdd 0 nextstage
cwire_p outp 0 0.5p
cwire_n outn 0 0.5p

.subckt nextstage in vcmi vcmo p1e p1l p1lb p2e p2l p2lb vdd vss
* branch b of usvar_network1 as the schematic has it (tests/benches/test_next_stage.py),
* sampled in phase 1, dumped into a virtual ground at VCMI in phase 2
xunit1 top bottom cap_cmim w=14.8u l=14.8u
xunit2 top bottom cap_cmim w=14.8u l=14.8u
xfraction top bottom cap_cmim w=9.2u l=9.2u
xsample_n in p1l bottom vss sg13_lv_nmos w=18u l=0.13u ng=1
xsample_p in p1lb bottom vdd sg13_lv_pmos w=24u l=0.13u ng=4
xreturn_n vcmo p2l bottom vss sg13_lv_nmos w=18u l=0.13u ng=1
xreturn_p vcmo p2lb bottom vdd sg13_lv_pmos w=24u l=0.13u ng=4
xreset vcmi p1e top vss sg13_lv_nmos w=1u l=0.13u ng=1
xshare vcmi p2e top vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends nextstage
