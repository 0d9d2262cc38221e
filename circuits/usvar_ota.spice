* usvar_ota: folded-cascode OTA, PMOS input, boosted NMOS cascodes

.subckt usvar_ota INP INN OUTP OUTN CMC VBP VCP VCN VBN VDD VSS

* tail, 100 uA
xtail TAILS VBP VDD VDD sg13_lv_pmos w=120u l=2u ng=20 $ 20 load fingers, 5 uA each from VBP
xtailc TAIL VCP TAILS VDD sg13_lv_pmos w=200u l=1u ng=20 $ wide for a small drop, supply rejection

* input pair, n-well on the tail
xinp FOLDN INP TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 $ moderate inversion, gm near 1 mS
xinn FOLDP INN TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 $ same, mirrored side

* folding sinks, half on VBN and half on CMC
xsinkpa FOLDP VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6 $ 35 uA, low gm/Id for noise
xsinkpb FOLDP CMC VSS VSS sg13_lv_nmos w=12u l=4u ng=6 $ 35 uA, common-mode control
xsinkna FOLDN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6 $ 35 uA, low gm/Id for noise
xsinknb FOLDN CMC VSS VSS sg13_lv_nmos w=12u l=4u ng=6 $ 35 uA, common-mode control

* nmos cascodes
xcascnp OUTP GATEP FOLDP VSS sg13_lv_nmos w=20u l=1u ng=4 $ weak inversion, small drop for swing
xcascnn OUTN GATEN FOLDN VSS sg13_lv_nmos w=20u l=1u ng=4 $ same

* pmos loads, 20 uA each
xloadp LOADP VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4 $ low gm/Id for noise
xloadn LOADN VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=4 $ low gm/Id for noise
xcascpp OUTP VCP LOADP VDD sg13_lv_pmos w=40u l=1u ng=4 $ wide for a small drop
xcascpn OUTN VCP LOADN VDD sg13_lv_pmos w=40u l=1u ng=4 $ wide for a small drop

* The NMOS devices of this kit have only 20 to 40 of intrinsic gain near
* 0.3 V of drain voltage, so each NMOS cascode gets its own booster. The
* booster holds its fold node at VCN, which the bias block places one sink
* overdrive above ground.

* booster, outp side
xboostpt BOOSTPS VBP VDD VDD sg13_lv_pmos w=6u l=2u $ one load finger, 5 uA
xboostpa GATEP FOLDP BOOSTPS BOOSTPS sg13_lv_pmos w=4.4u l=4u $ strong inversion, lifts BOOSTPS above GATEP
xboostpb BOOSTPM VCN BOOSTPS BOOSTPS sg13_lv_pmos w=4.4u l=4u $ matches xboostpa
xboostpd BOOSTPM BOOSTPM VSS VSS sg13_lv_nmos w=4.4u l=2u $ mirror input
xboostpm GATEP BOOSTPM VSS VSS sg13_lv_nmos w=4.4u l=2u $ mirror output

* booster, outn side
xboostnt BOOSTNS VBP VDD VDD sg13_lv_pmos w=6u l=2u $ one load finger, 5 uA
xboostna GATEN FOLDN BOOSTNS BOOSTNS sg13_lv_pmos w=4.4u l=4u $ strong inversion, lifts BOOSTNS above GATEN
xboostnb BOOSTNM VCN BOOSTNS BOOSTNS sg13_lv_pmos w=4.4u l=4u $ matches xboostna
xboostnd BOOSTNM BOOSTNM VSS VSS sg13_lv_nmos w=4.4u l=2u $ mirror input
xboostnm GATEN BOOSTNM VSS VSS sg13_lv_nmos w=4.4u l=2u $ mirror output

* Output compensation, 2 pF across the outputs as two mirrored 1 pF caps, so that each
* output carries one bottom plate. In the hold phase the branch switches isolate the
* branch caps above about 30 MHz. Without it the loop crossed 0 dB between 40 and
* 100 MHz, where its phase falls past -180 degrees (-21 degrees of margin at slow_cold).
xcompp OUTP OUTN cap_cmim w=25.8u l=25.8u $ 1.0 pF
xcompn OUTN OUTP cap_cmim w=25.8u l=25.8u $ 1.0 pF, mirrored

.ends usvar_ota
