* Usvar biquad opened for loop analysis in a held phase

* quiet input held at VCMO
rin_p vcmo inp 1k
rin_n vcmo inn 1k

* the biquad, opened at each OTA input, CMFB control and booster output
xdriver1 ph1 p1e p1l p1lb vdd_ip 0 usvar_driver
xdriver2 ph2 p2e p2l p2lb vdd_ip 0 usvar_driver
xbias ibias vbp1 vcp1 vcn1 vbn1 vbp2 vcp2 vcn2 vbn2 vcmref vdd_ip 0 usvar_bias
xota1 gate1p gate1n outp outn control1_ota vbp1 vcp1 vcn1 vbn1 boost1p cascode1p boost1n cascode1n vdd_ip 0 usvar_ota
xcmfb1 outp outn control1 vcmo vcmref p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_cmfb
xnetwork1 inp inn outp outn lpp lpn x1p x1n vcmi vcmo p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_network1
xota2 gate2p gate2n lpp lpn control2_ota vbp2 vcp2 vcn2 vbn2 boost2p cascode2p boost2n cascode2n vdd_ip 0 usvar_ota
xcmfb2 lpp lpn control2 vcmo vcmref p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_cmfb
xnetwork2 outp outn lpp lpn x2p x2n vcmi vcmo p1e p1l p1lb p2e p2l p2lb vdd_ip 0 usvar_network2
xwires x1p x1n outp outn x2p x2n lpp lpn p1e p1l p1lb p2e p2l p2lb control1 control2 boost1p boost1n boost2p boost2n vbp1 vcp1 vcn1 vbn1 vbp2 vcp2 vcn2 vbn2 vcmref vcmo vcmi 0 usvar_wires

* injection, differential at the OTA inputs and common mode at the CMFB control
vinject1p gate1p x1n dc 0 ac 0
vinject1n gate1n x1p dc 0 ac 0
vinject2p gate2p x2n dc 0 ac 0
vinject2n gate2n x2p dc 0 ac 0
vinject1c control1_ota control1 dc 0 ac 0
vinject2c control2_ota control2 dc 0 ac 0

* The resized sinks put several pF of gate on each CMFB control, more than the CMFB's own
* output holds, so the common-mode loop takes a current injection at the same joint too.
iinject1c 0 control1_ota dc 0 ac 0
iinject2c 0 control2_ota dc 0 ac 0

* Booster breaks, a voltage and a current injection at each joint. The booster output
* and the cascode gate are both high-impedance nodes, so a voltage injection alone
* would misread the loop, and the two are combined as in Middlebrook's method.
vbreak1p cascode1p boost1p dc 0 ac 0
ibreak1p 0 cascode1p dc 0 ac 0
vbreak1n cascode1n boost1n dc 0 ac 0
ibreak1n 0 cascode1n dc 0 ac 0
vbreak2p cascode2p boost2p dc 0 ac 0
ibreak2p 0 cascode2p dc 0 ac 0
vbreak2n cascode2n boost2n dc 0 ac 0
ibreak2n 0 cascode2n dc 0 ac 0

* Bench-only DC paths, open through the clocked transient and closed for each held phase.
* The deck raises each inductor to 1e12 H after the transient, which is a short for the
* operating point and puts its pole with the node capacitance below 0.2 Hz. It stays at
* 1 H through the transient, since 1e12 H there made the solver fail at random edges
* and even at the first step ('timestep too small'). The CMFB control takes its path
* from the positive output alone, since a resistive average would have to carry the
* gate leakage of the sinks. The deck sets the level shifts from the transient before
* each held phase.
.model bench_path sw vt=0.5 vh=0.1 ron=1 roff=1e15
vpaths paths 0 dc 0
spath1p outp open1p paths 0 bench_path
lpath1p open1p shift1p 1
vshift1p shift1p x1p dc 0
spath1n outn open1n paths 0 bench_path
lpath1n open1n shift1n 1
vshift1n shift1n x1n dc 0
spath2p lpp open2p paths 0 bench_path
lpath2p open2p shift2p 1
vshift2p shift2p x2p dc 0
spath2n lpn open2n paths 0 bench_path
lpath2n open2n shift2n 1
vshift2n shift2n x2n dc 0
spath1c outp open1c paths 0 bench_path
lpath1c open1c shift1c 1
vshift1c shift1c control1 dc 0
spath2c lpp open2c paths 0 bench_path
lpath2c open2c shift2c 1
vshift2c shift2c control2 dc 0

* Start paths, closed for the first nanosecond of the transient only. The operating point
* that starts a transient takes each source's value at time zero, never its dc value, so
* without them both phases are low there, every switch is open, every plate floats and
* the outputs start at VDD. The first path holds PH1 high through its 500 ohm source, so
* that phase 1 gives the plates their DC paths, and the others set the outputs, summing
* nodes and CMFB controls. Every later op takes the dc value of vstart, 0, so these stay
* open in the held phases. The 10 Mohm resistors keep the opening gentle and drop
* microvolts at most.
vstart start 0 dc 0 pwl(0 1 1n 1 2n 0)
sstartclock vdd_ip ph1 start 0 bench_path
sstart1p outp begin1p start 0 bench_path
rstart1p begin1p level1p 10meg
vlevel1p level1p x1p dc {vdd/2 - 0.3}
sstart1n outn begin1n start 0 bench_path
rstart1n begin1n level1n 10meg
vlevel1n level1n x1n dc {vdd/2 - 0.3}
sstart2p lpp begin2p start 0 bench_path
rstart2p begin2p level2p 10meg
vlevel2p level2p x2p dc {vdd/2 - 0.3}
sstart2n lpn begin2n start 0 bench_path
rstart2n begin2n level2n 10meg
vlevel2n level2n x2n dc {vdd/2 - 0.3}
sstart1c outp begin1c start 0 bench_path
rstart1c begin1c level1c 10meg
vlevel1c level1c control1 dc {vdd/2 - 0.4}
sstart2c lpp begin2c start 0 bench_path
rstart2c begin2c level2c 10meg
vlevel2c level2c control2 dc {vdd/2 - 0.4}
