* Small integrator-1 network with no damping branch d

.subckt usvar_network1_unit2 PLUS MINUS
xu0 PLUS MINUS cap_cmim w=10u l=10u
xu1 PLUS MINUS cap_cmim w=10u l=10u
.ends usvar_network1_unit2

.subckt usvar_network1 INP INN OUTP OUTN LPP LPN X1P X1N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS
xc1p_g0 X1P OUTP usvar_network1_unit2
xc1p_u0 X1P OUTP cap_cmim w=10u l=10u
xc1n_g0 X1N OUTN usvar_network1_unit2
xc1n_u0 X1N OUTN cap_cmim w=10u l=10u

xb_p_u0 b_top_p b_bottom_p cap_cmim w=10u l=10u
xb_p_f b_top_p b_bottom_p cap_cmim w=5u l=5u
xb_n_u0 b_top_n b_bottom_n cap_cmim w=10u l=10u
xb_n_f b_top_n b_bottom_n cap_cmim w=5u l=5u
xb_p_reset b_top_p VCMI P1E VSS sg13_lv_nmos w=1u l=0.13u
cb_p_bottom b_bottom_p VSS 18.2f


xa_p_g0 a_top_p a_bottom_p usvar_network1_unit2
xa_p_u0 a_top_p a_bottom_p cap_cmim w=10u l=10u
xa_p_f a_top_p a_bottom_p cap_cmim w=5u l=5u
xa_n_g0 a_top_n a_bottom_n usvar_network1_unit2
xa_n_u0 a_top_n a_bottom_n cap_cmim w=10u l=10u
xa_n_f a_top_n a_bottom_n cap_cmim w=5u l=5u
.ends usvar_network1
