* usvar_bias: cascode bias distribution from a 10 uA reference

.subckt usvar_bias IBIAS VBP1 VCP1 VCN1 VBN1 VBP2 VCP2 VCN2 VBN2 VCMREF VDD VSS

* Every NMOS current source is a self-cascoded pair with both gates on IBIAS,
* so the PMOS references see a high impedance with only about 0.3 V across it.

* reference, 10 uA
xrefc IBIAS IBIAS REFS VSS sg13_lv_nmos w=8u l=1u ng=4 $ 8 times the W/L of xref, saturated
xref REFS IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=4 $ 4 units of 2.5 uA

* set 1, pmos reference, 5 uA
xpref1c VBP1 IBIAS PREFS1 VSS sg13_lv_nmos w=4u l=1u ng=2 $ 2 units
xpref1 PREFS1 IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ 2 units
xpbias1 PCASC1 VBP1 VDD VDD sg13_lv_pmos w=24u l=2u ng=3 $ three 8u/2u units, the OTA's VBP finger
xpbias1c VBP1 VCP1 PCASC1 VDD sg13_lv_pmos w=30u l=0.5u ng=3 $ OTA cascode density, so its drain sits where the loads' do

* set 1, pmos cascode gate, 2.5 uA
xvcp1c VCP1 IBIAS VCPS1 VSS sg13_lv_nmos w=2u l=1u $ 1 unit
xvcp1s VCPS1 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u $ 1 unit
xvcp1 VCP1 VCP1 VDD VDD sg13_lv_pmos w=3.7u l=4u $ about 60 mV above the loads' Vdsat

* set 1, sink gate
xnfeed1 NFEED1 VBP1 VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ two units, 3.3 uA
xnfeed1c VBN1 VCP1 NFEED1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ OTA cascode density
xnbias1 VBN1 VBN1 VSS VSS sg13_lv_nmos w=6.9u l=2u $ an 8u/2u sink finger at 3.86 uA

* set 1, fold reference
* A self-cascoded pair gives VCN as the drain voltage of its bottom device, which
* follows the sinks' Vdsat over corners (0.16 V at slow_cold, 0.18 V at typical and
* 0.22 V at ss, 1.08 V, 85 C, 50 to 64 mV above it). More would crowd the NMOS
* cascodes at the low swing peak of OTA2 at 1.08 V and 85 C.
xvcnfeed1 VCNFEED1 VBP1 VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ two units, 3.3 uA
xvcnfeed1c VCNG1 VCP1 VCNFEED1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ OTA cascode density
xvcntop1 VCNG1 VCNG1 VCN1 VSS sg13_lv_nmos w=5u l=4u $ saturated, sets the gate
xvcnbottom1 VCN1 VCNG1 VSS VSS sg13_lv_nmos w=1u l=3.75u $ in triode, its drain voltage is VCN

* set 2, pmos reference, 5 uA
xpref2c VBP2 IBIAS PREFS2 VSS sg13_lv_nmos w=4u l=1u ng=2 $ 2 units
xpref2 PREFS2 IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ 2 units
xpbias2 PCASC2 VBP2 VDD VDD sg13_lv_pmos w=24u l=2u ng=3 $ three 8u/2u units, the OTA's VBP finger
xpbias2c VBP2 VCP2 PCASC2 VDD sg13_lv_pmos w=30u l=0.5u ng=3 $ OTA cascode density, so its drain sits where the loads' do

* set 2, pmos cascode gate, 2.5 uA
xvcp2c VCP2 IBIAS VCPS2 VSS sg13_lv_nmos w=2u l=1u $ 1 unit
xvcp2s VCPS2 IBIAS VSS VSS sg13_lv_nmos w=1u l=4u $ 1 unit
xvcp2 VCP2 VCP2 VDD VDD sg13_lv_pmos w=3.7u l=4u $ about 60 mV above the loads' Vdsat

* set 2, sink gate
xnfeed2 NFEED2 VBP2 VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ two units, 3.3 uA
xnfeed2c VBN2 VCP2 NFEED2 VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ OTA cascode density
xnbias2 VBN2 VBN2 VSS VSS sg13_lv_nmos w=6.9u l=2u $ an 8u/2u sink finger at 3.86 uA

* set 2, fold reference
* A self-cascoded pair gives VCN as the drain voltage of its bottom device, which
* follows the sinks' Vdsat over corners (0.16 V at slow_cold, 0.18 V at typical and
* 0.22 V at ss, 1.08 V, 85 C, 50 to 64 mV above it). More would crowd the NMOS
* cascodes at the low swing peak of OTA2 at 1.08 V and 85 C.
xvcnfeed2 VCNFEED2 VBP2 VDD VDD sg13_lv_pmos w=16u l=2u ng=2 $ two units, 3.3 uA
xvcnfeed2c VCNG2 VCP2 VCNFEED2 VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ OTA cascode density
xvcntop2 VCNG2 VCNG2 VCN2 VSS sg13_lv_nmos w=5u l=4u $ saturated, sets the gate
xvcnbottom2 VCN2 VCNG2 VSS VSS sg13_lv_nmos w=1u l=3.75u $ in triode, its drain voltage is VCN

* The sinks on VBN and on CMC are the same size. The tail leaves 48 uA on each
* side and the cascode branch takes 13.3 uA, so at balance each sink carries
* 31 uA and CMC sits at VBN. The CMFB reference is therefore a copy of the sink
* gate, fed the same two units, half from each set.
xrfeed1 RFEED1 VBP1 VDD VDD sg13_lv_pmos w=8u l=2u $ one unit, 1.67 uA
xrfeed1c VCMREF VCP1 RFEED1 VDD sg13_lv_pmos w=10u l=0.5u $ OTA cascode density
xrfeed2 RFEED2 VBP2 VDD VDD sg13_lv_pmos w=8u l=2u $ one unit, 1.67 uA
xrfeed2c VCMREF VCP2 RFEED2 VDD sg13_lv_pmos w=10u l=0.5u $ OTA cascode density
xcmref VCMREF VCMREF VSS VSS sg13_lv_nmos w=6.9u l=2u $ matches xnbias1 and xnbias2

.ends usvar_bias
