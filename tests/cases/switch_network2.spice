* Small integrator-2 network for the switch capacitor tests

.subckt usvar_network2 OUTP OUTN LPP LPN X2P X2N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS
xc2p_u0 X2P LPP cap_cmim w=10u l=10u
xc2n_u0 X2N LPN cap_cmim w=10u l=10u

xc_p_u0 c_top_p c_bottom_p cap_cmim w=10u l=10u
xc_p_u1 c_top_p c_bottom_p cap_cmim w=10u l=10u
xc_p_u2 c_top_p c_bottom_p cap_cmim w=10u l=10u
xc_n_u0 c_top_n c_bottom_n cap_cmim w=10u l=10u
xc_n_u1 c_top_n c_bottom_n cap_cmim w=10u l=10u
xc_n_u2 c_top_n c_bottom_n cap_cmim w=10u l=10u
.ends usvar_network2
