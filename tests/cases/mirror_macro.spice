* usvar_biquad, a made-up flat extraction for the mirror record's tests
* Every other pair net holds 100 fF to VSS. X1P couples 0.3 fF to VDD against X1N's 0.2 fF,
* and 0.2 fF to P2E and 0.1 fF to P1E, which X1N lacks. LPP couples 0.6 fF to VDD against
* LPN's 0.5 fF, and INP 1 fF to VDD where INN has none; each of the six totals 100 fF but X1P.
.subckt usvar_biquad INP INN OUTP OUTN LPP LPN PH1 PH2 IBIAS VCMI VCMO VDD VSS
C0 X1P VSS 99.5f
C1 X1N VSS 99.8f
C2 X2P VSS 100f
C3 X2N VSS 100f
C4 OUTP VSS 100f
C5 OUTN VSS 100f
C6 LPP VSS 99.4f
C7 LPN VSS 99.5f
C8 INP VSS 99f
C9 INN VSS 100f
C10 BOOST1P VSS 100f
C11 BOOST1N VSS 100f
C12 BOOST2P VSS 100f
C13 BOOST2N VSS 100f
C14 XOTA1_FOLDP VSS 100f
C15 XOTA1_FOLDN VSS 100f
C16 XOTA1_BOOSTPM VSS 100f
C17 XOTA1_BOOSTNM VSS 100f
C18 XOTA1_BOOSTPS VSS 100f
C19 XOTA1_BOOSTNS VSS 100f
C20 XOTA1_LOADP VSS 100f
C21 XOTA1_LOADN VSS 100f
C22 XOTA2_FOLDP VSS 100f
C23 XOTA2_FOLDN VSS 100f
C24 XOTA2_BOOSTPM VSS 100f
C25 XOTA2_BOOSTNM VSS 100f
C26 XOTA2_BOOSTPS VSS 100f
C27 XOTA2_BOOSTNS VSS 100f
C28 XOTA2_LOADP VSS 100f
C29 XOTA2_LOADN VSS 100f
C30 XCMFB1_RAPT VSS 100f
C31 XCMFB1_RANT VSS 100f
C32 XCMFB1_RAPB VSS 100f
C33 XCMFB1_RANB VSS 100f
C34 XCMFB1_RBPT VSS 100f
C35 XCMFB1_RBNT VSS 100f
C36 XCMFB1_RBPB VSS 100f
C37 XCMFB1_RBNB VSS 100f
C38 XCMFB2_RAPT VSS 100f
C39 XCMFB2_RANT VSS 100f
C40 XCMFB2_RAPB VSS 100f
C41 XCMFB2_RANB VSS 100f
C42 XCMFB2_RBPT VSS 100f
C43 XCMFB2_RBNT VSS 100f
C44 XCMFB2_RBPB VSS 100f
C45 XCMFB2_RBNB VSS 100f
C46 XNETWORK1_B_TOP_P VSS 100f
C47 XNETWORK1_B_TOP_N VSS 100f
C48 XNETWORK1_B_BOTTOM_P VSS 100f
C49 XNETWORK1_B_BOTTOM_N VSS 100f
C50 XNETWORK1_D_TOP_P VSS 100f
C51 XNETWORK1_D_TOP_N VSS 100f
C52 XNETWORK1_D_BOTTOM_P VSS 100f
C53 XNETWORK1_D_BOTTOM_N VSS 100f
C54 XNETWORK1_A_TOP_P VSS 100f
C55 XNETWORK1_A_TOP_N VSS 100f
C56 XNETWORK1_A_BOTTOM_P VSS 100f
C57 XNETWORK1_A_BOTTOM_N VSS 100f
C58 XNETWORK2_C_TOP_P VSS 100f
C59 XNETWORK2_C_TOP_N VSS 100f
C60 XNETWORK2_C_BOTTOM_P VSS 100f
C61 XNETWORK2_C_BOTTOM_N VSS 100f
C62 X1P VDD 0.3f
C63 X1N VDD 0.2f
C64 X1P P2E 0.2f
C65 X1P P1E 0.1f
C66 LPP VDD 0.6f
C67 LPN VDD 0.5f
C68 INP VDD 1f
C69 P1E VSS 50f
C70 P2E VSS 50f
C71 VDD VSS 100f
.ends usvar_biquad
