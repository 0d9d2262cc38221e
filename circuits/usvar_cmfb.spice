* usvar_cmfb: switched-capacitor common-mode feedback

.subckt usvar_cmfb OUTP OUTN CMC VCMO VCMREF P1E P1L P1LB P2E P2L P2LB VDD VSS

* The branches that clear to VCMO carry the output common mode's error at their sampling
* instants into the summing nodes, and their P and N halves' mismatch makes it differential.
* Each refresh set samples VCMO in the phase in which those branches clear and is switched
* across the outputs in the phase in which they sample, and it is twice the sense cap, so
* that each phase moves the output common mode two thirds of the way to that VCMO. The
* output common mode then follows VCMO's ripple at f0 within about 6% at those instants.

* sense caps, bottom plate on the outputs
xsensep CMC OUTP cap_cmim w=12.86u l=12.86u $ 0.25 pF, only holds CMC between phases
xsensen CMC OUTN cap_cmim w=12.86u l=12.86u $ 0.25 pF

* Set A is refreshed in phase 1 and set B in phase 2, so each phase loads the outputs
* with one set in parallel with the sense caps.

* set A, outp side
xrefap RAPT RAPB cap_cmim w=18.2u l=18.2u $ 0.50 pF, two thirds of each phase's charge
xsaptr RAPT P1E VCMREF VSS sg13_lv_nmos w=2u l=0.13u $ 3 kohm at slow_cold
xsapbr RAPB P1L VCMO VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsapbrp RAPB P1LB VCMO VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width
xsaptc RAPT P2E CMC VSS sg13_lv_nmos w=2u l=0.13u $ in series with the set in the common-mode loop
xsapbc RAPB P2L OUTP VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsapbcp RAPB P2LB OUTP VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width

* set A, outn side
xrefan RANT RANB cap_cmim w=18.2u l=18.2u $ 0.50 pF, two thirds of each phase's charge
xsantr RANT P1E VCMREF VSS sg13_lv_nmos w=2u l=0.13u $ 3 kohm at slow_cold
xsanbr RANB P1L VCMO VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsanbrp RANB P1LB VCMO VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width
xsantc RANT P2E CMC VSS sg13_lv_nmos w=2u l=0.13u $ in series with the set in the common-mode loop
xsanbc RANB P2L OUTN VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsanbcp RANB P2LB OUTN VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width

* set B, outp side
xrefbp RBPT RBPB cap_cmim w=18.2u l=18.2u $ 0.50 pF, two thirds of each phase's charge
xsbptr RBPT P2E VCMREF VSS sg13_lv_nmos w=2u l=0.13u $ 3 kohm at slow_cold
xsbpbr RBPB P2L VCMO VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsbpbrp RBPB P2LB VCMO VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width
xsbptc RBPT P1E CMC VSS sg13_lv_nmos w=2u l=0.13u $ in series with the set in the common-mode loop
xsbpbc RBPB P1L OUTP VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsbpbcp RBPB P1LB OUTP VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width

* set B, outn side
xrefbn RBNT RBNB cap_cmim w=18.2u l=18.2u $ 0.50 pF, two thirds of each phase's charge
xsbntr RBNT P2E VCMREF VSS sg13_lv_nmos w=2u l=0.13u $ 3 kohm at slow_cold
xsbnbr RBNB P2L VCMO VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsbnbrp RBNB P2LB VCMO VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width
xsbntc RBNT P1E CMC VSS sg13_lv_nmos w=2u l=0.13u $ in series with the set in the common-mode loop
xsbnbc RBNB P1L OUTN VSS sg13_lv_nmos w=2u l=0.13u $ transmission gate, nmos half
xsbnbcp RBNB P1LB OUTN VDD sg13_lv_pmos w=4u l=0.13u $ pmos half, twice the width

.ends usvar_cmfb
