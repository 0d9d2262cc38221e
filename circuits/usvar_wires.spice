* Usvar wire loads on the nets between blocks
* Generated from the macro's extraction by
*   python3 -m usvar.layout.macro_wiring build/extracted/usvar_biquad.spice --write circuits/usvar_wires.spice
* do not edit by hand.

* The load of every bench that runs the blocks apart. Each port is named as the net of
* usvar_biquad that it loads, since the metered copy is wired by those names. Each net
* takes its whole wiring in the drawn macro to VSS, less each coupling of
* 1 fF or more to another of these nets, which is a capacitor of its own. Every line
* moves with the kit's cap_cpara, as the extraction's plain capacitors do. make
* macro-wires holds each within 10% of the extraction and fails on a net that the macro
* wires with 1 fF or more and this file leaves out.
.subckt usvar_wires X1P X1N OUTP OUTN X2P X2N LPP LPN P1E P1L P1LB P2E P2L P2LB CMC1 CMC2 BOOST1P BOOST1N BOOST2P BOOST2N VBP1 VCP1 VCN1 VBN1 VBP2 VCP2 VCN2 VBN2 VCMREF VCMO VCMI VSS

* summing nodes, from each network's east edge to its OTA's input
cx1p_wire X1P VSS 9.331f scale={cap_cpara}
cx1n_wire X1N VSS 9.326f scale={cap_cpara}
cx2p_wire X2P VSS 10.1f scale={cap_cpara}
cx2n_wire X2N VSS 9.856f scale={cap_cpara}
cx1p_x1n_wire X1P X1N 11.03f scale={cap_cpara}
cx2p_x2n_wire X2P X2N 11.92f scale={cap_cpara}

* outputs, to both networks, the CMFB and the pins
coutp_wire OUTP VSS 215.7f scale={cap_cpara}
coutn_wire OUTN VSS 192.2f scale={cap_cpara}
clpp_wire LPP VSS 213.3f scale={cap_cpara}
clpn_wire LPN VSS 220.1f scale={cap_cpara}
coutp_outn_wire OUTP OUTN 98.01f scale={cap_cpara}
clpp_lpn_wire LPP LPN 91.7f scale={cap_cpara}

* phase lines, from the drivers to both networks and both CMFBs
cp1e_wire P1E VSS 25.55f scale={cap_cpara}
cp1l_wire P1L VSS 108f scale={cap_cpara}
cp1lb_wire P1LB VSS 54.43f scale={cap_cpara}
cp2e_wire P2E VSS 55.23f scale={cap_cpara}
cp2l_wire P2L VSS 56.19f scale={cap_cpara}
cp2lb_wire P2LB VSS 80.97f scale={cap_cpara}
cp1e_p2e_wire P1E P2E 27.47f scale={cap_cpara}
cp1e_p2l_wire P1E P2L 15.21f scale={cap_cpara}
cp1e_p2lb_wire P1E P2LB 12.41f scale={cap_cpara}
cp1l_p1lb_wire P1L P1LB 55.06f scale={cap_cpara}
cp1l_p2l_wire P1L P2L 13.26f scale={cap_cpara}
cp1l_p2lb_wire P1L P2LB 13.4f scale={cap_cpara}
cp1lb_p2l_wire P1LB P2L 52.93f scale={cap_cpara}
cp1lb_p2lb_wire P1LB P2LB 14.16f scale={cap_cpara}
cp2l_p2lb_wire P2L P2LB 55.4f scale={cap_cpara}

* CMFB controls, from each CMFB to its OTA
ccmc1_wire CMC1 VSS 51.73f scale={cap_cpara}
ccmc2_wire CMC2 VSS 51.83f scale={cap_cpara}

* booster joins, each booster output to its cascode gate
cboost1p_wire BOOST1P VSS 2.062f scale={cap_cpara}
cboost1n_wire BOOST1N VSS 2.047f scale={cap_cpara}
cboost2p_wire BOOST2P VSS 2.057f scale={cap_cpara}
cboost2n_wire BOOST2N VSS 2.052f scale={cap_cpara}

* bias lines, from the bias to each OTA
cvbp1_wire VBP1 VSS 11.3f scale={cap_cpara}
cvcp1_wire VCP1 VSS 18.76f scale={cap_cpara}
cvcn1_wire VCN1 VSS 9.348f scale={cap_cpara}
cvbn1_wire VBN1 VSS 5.185f scale={cap_cpara}
cvbp2_wire VBP2 VSS 12.28f scale={cap_cpara}
cvcp2_wire VCP2 VSS 18.84f scale={cap_cpara}
cvcn2_wire VCN2 VSS 9.337f scale={cap_cpara}
cvbn2_wire VBN2 VSS 5.25f scale={cap_cpara}
cvbp1_vcp1_wire VBP1 VCP1 13.25f scale={cap_cpara}
cvbp1_vcn1_wire VBP1 VCN1 5.273f scale={cap_cpara}
cvcp1_vbn1_wire VCP1 VBN1 1.902f scale={cap_cpara}
cvbp2_vcp2_wire VBP2 VCP2 13.24f scale={cap_cpara}
cvbp2_vcn2_wire VBP2 VCN2 5.273f scale={cap_cpara}
cvcp2_vbn2_wire VCP2 VBN2 1.901f scale={cap_cpara}

* references, from the pins or the bias to the networks and both CMFBs
cvcmref_wire VCMREF VSS 85.58f scale={cap_cpara}
cvcmo_wire VCMO VSS 216.3f scale={cap_cpara}
cvcmi_wire VCMI VSS 41.73f scale={cap_cpara}

.ends usvar_wires
