* Usvar switch network of integrator 2

* Eight unit capacitors, each its own instance so that each gets its own mismatch draw
.subckt usvar_network2_unit8 PLUS MINUS
xu0 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu1 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu2 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu3 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu4 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu5 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu6 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu7 PLUS MINUS cap_cmim w=14.8u l=14.8u
.ends usvar_network2_unit8

* Transmission gate of branch c. At slow_cold both devices sit near threshold at VCMO,
* so the resistance there is about ten times the typical one and follows threshold
* shifts closely. The mismatch runs should recheck it. The gate takes the extra width
* of the 1.2 times larger capacitors, and the summing-node switch stays as it was.
.subckt usvar_network2_tg_c A B GN GP VDD VSS
xn A GN B VSS sg13_lv_nmos w=216u l=0.13u ng=12  $ 18 um fingers, 235 ohm at slow_cold, so that 12.5 pF settles in 9 ns with VCMI 40 mV high
xp A GP B VDD sg13_lv_pmos w=288u l=0.13u ng=32  $ 9 um fingers, where the PMOS is strongest at slow_cold
.ends usvar_network2_tg_c

* Summing-node switch at VCMI
.subckt usvar_network2_nsw_c A B G VSS
xn A G B VSS sg13_lv_nmos w=8u l=0.13u ng=1      $ narrow, since its channel charge follows VDD, 0.31 kohm at slow_cold and 0.41 with VCMI 40 mV high
.ends usvar_network2_nsw_c

.subckt usvar_network2 OUTP OUTN LPP LPN X2P X2N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS

* Integrating caps C2, 103.332 units per side (12 x 8 + 7 + 0.332)
xc2p_g0 X2P LPP usvar_network2_unit8
xc2p_g1 X2P LPP usvar_network2_unit8
xc2p_g2 X2P LPP usvar_network2_unit8
xc2p_g3 X2P LPP usvar_network2_unit8
xc2p_g4 X2P LPP usvar_network2_unit8
xc2p_g5 X2P LPP usvar_network2_unit8
xc2p_g6 X2P LPP usvar_network2_unit8
xc2p_g7 X2P LPP usvar_network2_unit8
xc2p_g8 X2P LPP usvar_network2_unit8
xc2p_g9 X2P LPP usvar_network2_unit8
xc2p_g10 X2P LPP usvar_network2_unit8
xc2p_g11 X2P LPP usvar_network2_unit8
xc2p_u0 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_u1 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_u2 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_u3 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_u4 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_u5 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_u6 X2P LPP cap_cmim w=14.8u l=14.8u
xc2p_f X2P LPP cap_cmim w=8.515u l=8.515u

xc2n_g0 X2N LPN usvar_network2_unit8
xc2n_g1 X2N LPN usvar_network2_unit8
xc2n_g2 X2N LPN usvar_network2_unit8
xc2n_g3 X2N LPN usvar_network2_unit8
xc2n_g4 X2N LPN usvar_network2_unit8
xc2n_g5 X2N LPN usvar_network2_unit8
xc2n_g6 X2N LPN usvar_network2_unit8
xc2n_g7 X2N LPN usvar_network2_unit8
xc2n_g8 X2N LPN usvar_network2_unit8
xc2n_g9 X2N LPN usvar_network2_unit8
xc2n_g10 X2N LPN usvar_network2_unit8
xc2n_g11 X2N LPN usvar_network2_unit8
xc2n_u0 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_u1 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_u2 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_u3 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_u4 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_u5 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_u6 X2N LPN cap_cmim w=14.8u l=14.8u
xc2n_f X2N LPN cap_cmim w=8.515u l=8.515u

* Coupling branch c from V1, 33.388 units per side (4 x 8 + 1 + 0.388)
xc_p_g0 c_top_p c_bottom_p usvar_network2_unit8
xc_p_g1 c_top_p c_bottom_p usvar_network2_unit8
xc_p_g2 c_top_p c_bottom_p usvar_network2_unit8
xc_p_g3 c_top_p c_bottom_p usvar_network2_unit8
xc_p_u0 c_top_p c_bottom_p cap_cmim w=14.8u l=14.8u
xc_p_f c_top_p c_bottom_p cap_cmim w=9.205u l=9.205u
xc_n_g0 c_top_n c_bottom_n usvar_network2_unit8
xc_n_g1 c_top_n c_bottom_n usvar_network2_unit8
xc_n_g2 c_top_n c_bottom_n usvar_network2_unit8
xc_n_g3 c_top_n c_bottom_n usvar_network2_unit8
xc_n_u0 c_top_n c_bottom_n cap_cmim w=14.8u l=14.8u
xc_n_f c_top_n c_bottom_n cap_cmim w=9.205u l=9.205u

* Cross-coupled from V1: OUTN feeds the P side
xc_p_output OUTN c_bottom_p P1L P1LB VDD VSS usvar_network2_tg_c
xc_p_share c_top_p X2P P1E VSS usvar_network2_nsw_c
xc_p_clear VCMO c_bottom_p P2L P2LB VDD VSS usvar_network2_tg_c
xc_p_reset c_top_p VCMI P2E VSS usvar_network2_nsw_c
xc_n_output OUTP c_bottom_n P1L P1LB VDD VSS usvar_network2_tg_c
xc_n_share c_top_n X2N P1E VSS usvar_network2_nsw_c
xc_n_clear VCMO c_bottom_n P2L P2LB VDD VSS usvar_network2_tg_c
xc_n_reset c_top_n VCMI P2E VSS usvar_network2_nsw_c

.ends usvar_network2
