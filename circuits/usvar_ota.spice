* usvar_ota: folded-cascode OTA, PMOS input, boosted NMOS cascodes

.subckt usvar_ota INP INN OUTP OUTN CMC VBP VCP VCN VBN BOOSTP CASCODEP BOOSTN CASCODEN VDD VSS

* tail, 97 uA
* The tail has no cascode. At slow_cold it gets only about 0.29 V between VDD and the
* pair's sources, which is too little for two devices with 50 mV each to spare.
xtail TAIL VBP VDD VDD sg13_lv_pmos w=464u l=2u ng=58 $ 58 units of 8u/2u, 97 uA, Vdsat 160 mV at ss and 85 C

* input pair, n-well on the tail
xinp FOLDN INP TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 $ weak inversion, gm near 1.1 mS
xinn FOLDP INN TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 $ same, mirrored side

* folding sinks, half on VBN and half on CMC
xsinkpa FOLDP VBN VSS VSS sg13_lv_nmos w=64u l=2u ng=8 $ 31 uA, Vdsat 152 mV at ss and 85 C
xsinkpb FOLDP CMC VSS VSS sg13_lv_nmos w=64u l=2u ng=8 $ 31 uA, common-mode control
xsinkna FOLDN VBN VSS VSS sg13_lv_nmos w=64u l=2u ng=8 $ 31 uA, Vdsat 152 mV at ss and 85 C
xsinknb FOLDN CMC VSS VSS sg13_lv_nmos w=64u l=2u ng=8 $ 31 uA, common-mode control

* nmos cascodes
xcascnp OUTP CASCODEP FOLDP VSS sg13_lv_nmos w=80u l=1u ng=8 $ weak inversion, Vdsat 132 mV at ss and 85 C
xcascnn OUTN CASCODEN FOLDN VSS sg13_lv_nmos w=80u l=1u ng=8 $ same

* pmos loads, 13.3 uA each
xloadp LOADP VBP VDD VDD sg13_lv_pmos w=64u l=2u ng=8 $ eight units, Vdsat 161 mV at ss and 85 C
xloadn LOADN VBP VDD VDD sg13_lv_pmos w=64u l=2u ng=8 $ same
xcascpp OUTP VCP LOADP VDD sg13_lv_pmos w=80u l=0.5u ng=8 $ wide and short, Vdsat 134 mV at ss and 85 C
xcascpn OUTN VCP LOADN VDD sg13_lv_pmos w=80u l=0.5u ng=8 $ same

* The NMOS devices of this kit have only 20 to 40 of intrinsic gain near
* 0.3 V of drain voltage, so each NMOS cascode gets its own booster. The
* booster holds its fold node at VCN, which the bias block places 50 to
* 64 mV above the sinks' Vdsat. Each booster output and the gate it drives
* are separate ports, joined outside the cell, so that a bench can break the
* loop there. The layout must keep them apart.

* booster, outp side
xboostpt BOOSTPS VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=3 $ three units, 5 uA
xboostpa BOOSTP FOLDP BOOSTPS VDD sg13_lv_pmos w=4u l=2u $ n-well on VDD, whose body effect keeps it saturated
xboostpb BOOSTPM VCN BOOSTPS VDD sg13_lv_pmos w=4u l=2u $ matches xboostpa
xboostpd BOOSTPM BOOSTPM VSS VSS sg13_lv_nmos w=1u l=4u $ strong inversion, Vgs near the cascode gate for a small offset
xboostpm BOOSTP BOOSTPM VSS VSS sg13_lv_nmos w=1u l=4u $ mirror output
xboostpc BOOSTP VSS cap_cmim w=4.5u l=4.5u $ 31 fF, puts the booster crossing above the main loop's

* booster, outn side
xboostnt BOOSTNS VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=3 $ three units, 5 uA
xboostna BOOSTN FOLDN BOOSTNS VDD sg13_lv_pmos w=4u l=2u $ n-well on VDD, whose body effect keeps it saturated
xboostnb BOOSTNM VCN BOOSTNS VDD sg13_lv_pmos w=4u l=2u $ matches xboostna
xboostnd BOOSTNM BOOSTNM VSS VSS sg13_lv_nmos w=1u l=4u $ strong inversion, Vgs near the cascode gate for a small offset
xboostnm BOOSTN BOOSTNM VSS VSS sg13_lv_nmos w=1u l=4u $ mirror output
xboostnc BOOSTN VSS cap_cmim w=4.5u l=4.5u $ 31 fF, puts the booster crossing above the main loop's

* Output compensation, 4 pF across the outputs as two mirrored 2 pF caps, so that each
* output carries one bottom plate. In the hold phase the branch switches isolate the
* branch caps above about 30 MHz. Without it the loop crossed 0 dB between 40 and
* 100 MHz, where its phase falls past -180 degrees (-21 degrees of margin at slow_cold).
* The OTA's sampled noise falls with this load and hardly with the branch caps, so it is
* twice the 2 pF that stability needs: 91 to 78 uVrms of OTA noise at typical and 85 C.
xcompp OUTP OUTN cap_cmim w=25.8u l=51.6u $ 2.0 pF
xcompn OUTN OUTP cap_cmim w=25.8u l=51.6u $ 2.0 pF, mirrored

.ends usvar_ota
