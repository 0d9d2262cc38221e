* usvar_cmfb: switched-capacitor common-mode feedback

.subckt usvar_cmfb OUTP OUTN CMC VCMO VCMREF P1E P1L P1LB P2E P2L P2LB VDD VSS

* sense caps, bottom plate on the outputs
xsensep CMC OUTP cap_cmim w=25.8u l=25.8u $ 1.00 pF
xsensen CMC OUTN cap_cmim w=25.8u l=25.8u $ 1.00 pF

* The refresh caps are split in two sets of 0.125 pF per side. Set A is
* refreshed in phase 1 and set B in phase 2, so each phase loads the outputs
* with the same 0.125 pF in parallel with the sense caps.

* set A, outp side
xrefap RAPT RAPB cap_cmim w=9.08u l=9.08u $ 0.125 pF
xsaptr RAPT P1E VCMREF VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, only charge matters
xsapbr RAPB P1L VCMO VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsapbrp RAPB P1LB VCMO VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width
xsaptc RAPT P2E CMC VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, small injection
xsapbc RAPB P2L OUTP VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsapbcp RAPB P2LB OUTP VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width

* set A, outn side
xrefan RANT RANB cap_cmim w=9.08u l=9.08u $ 0.125 pF
xsantr RANT P1E VCMREF VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, only charge matters
xsanbr RANB P1L VCMO VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsanbrp RANB P1LB VCMO VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width
xsantc RANT P2E CMC VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, small injection
xsanbc RANB P2L OUTN VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsanbcp RANB P2LB OUTN VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width

* set B, outp side
xrefbp RBPT RBPB cap_cmim w=9.08u l=9.08u $ 0.125 pF
xsbptr RBPT P2E VCMREF VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, only charge matters
xsbpbr RBPB P2L VCMO VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsbpbrp RBPB P2LB VCMO VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width
xsbptc RBPT P1E CMC VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, small injection
xsbpbc RBPB P1L OUTP VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsbpbcp RBPB P1LB OUTP VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width

* set B, outn side
xrefbn RBNT RBNB cap_cmim w=9.08u l=9.08u $ 0.125 pF
xsbntr RBNT P2E VCMREF VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, only charge matters
xsbnbr RBNB P2L VCMO VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsbnbrp RBNB P2LB VCMO VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width
xsbntc RBNT P1E CMC VSS sg13_lv_nmos w=1u l=0.13u $ minimum length, small injection
xsbnbc RBNB P1L OUTN VSS sg13_lv_nmos w=1u l=0.13u $ transmission gate, nmos half
xsbnbcp RBNB P1LB OUTN VDD sg13_lv_pmos w=2u l=0.13u $ pmos half, twice the width

.ends usvar_cmfb
