* Usvar switch network of integrator 1

* Eight unit capacitors, each its own instance so that each gets its own mismatch draw
.subckt usvar_network1_unit8 PLUS MINUS
xu0 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu1 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu2 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu3 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu4 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu5 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu6 PLUS MINUS cap_cmim w=14.8u l=14.8u
xu7 PLUS MINUS cap_cmim w=14.8u l=14.8u
.ends usvar_network1_unit8

* Transmission gate of branches b and d. The gates take the extra width of the 1.2 times
* larger capacitors, and the summing-node switches stay as they were, because their
* channel charge follows VDD.
.subckt usvar_network1_tg_small A B GN GP VDD VSS
xn A GN B VSS sg13_lv_nmos w=18u l=0.13u ng=1    $ one 18 um finger, whose threshold is the lowest at slow_cold, 2.8 kohm there at worst
xp A GP B VDD sg13_lv_pmos w=24u l=0.13u ng=4    $ 6 um fingers, where the PMOS is strongest at slow_cold
.ends usvar_network1_tg_small

* Transmission gate of branch a
.subckt usvar_network1_tg_a A B GN GP VDD VSS
xn A GN B VSS sg13_lv_nmos w=144u l=0.13u ng=8   $ 18 um fingers, 0.36 kohm at slow_cold, so that 6.4 pF settles in 9 ns with VCMI 40 mV high
xp A GP B VDD sg13_lv_pmos w=189u l=0.13u ng=21  $ 9 um fingers, where the PMOS is strongest at slow_cold
.ends usvar_network1_tg_a

* Summing-node switches at VCMI
.subckt usvar_network1_nsw_small A B G VSS
xn A G B VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ its channel charge follows VDD, so it is kept small, 3.8 kohm at slow_cold and 5.4 with VCMI 40 mV high
.ends usvar_network1_nsw_small

.subckt usvar_network1_nsw_a A B G VSS
xn A G B VSS sg13_lv_nmos w=4u l=0.13u ng=1      $ narrow, since its channel charge follows VDD, 0.71 kohm at slow_cold and 0.98 with VCMI 40 mV high
.ends usvar_network1_nsw_a

.subckt usvar_network1 INP INN OUTP OUTN LPP LPN X1P X1N VCMI VCMO P1E P1L P1LB P2E P2L P2LB VDD VSS

* Integrating caps C1, 103.332 units per side (12 x 8 + 7 + 0.332)
xc1p_g0 X1P OUTP usvar_network1_unit8
xc1p_g1 X1P OUTP usvar_network1_unit8
xc1p_g2 X1P OUTP usvar_network1_unit8
xc1p_g3 X1P OUTP usvar_network1_unit8
xc1p_g4 X1P OUTP usvar_network1_unit8
xc1p_g5 X1P OUTP usvar_network1_unit8
xc1p_g6 X1P OUTP usvar_network1_unit8
xc1p_g7 X1P OUTP usvar_network1_unit8
xc1p_g8 X1P OUTP usvar_network1_unit8
xc1p_g9 X1P OUTP usvar_network1_unit8
xc1p_g10 X1P OUTP usvar_network1_unit8
xc1p_g11 X1P OUTP usvar_network1_unit8
xc1p_u0 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_u1 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_u2 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_u3 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_u4 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_u5 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_u6 X1P OUTP cap_cmim w=14.8u l=14.8u
xc1p_f X1P OUTP cap_cmim w=8.515u l=8.515u

xc1n_g0 X1N OUTN usvar_network1_unit8
xc1n_g1 X1N OUTN usvar_network1_unit8
xc1n_g2 X1N OUTN usvar_network1_unit8
xc1n_g3 X1N OUTN usvar_network1_unit8
xc1n_g4 X1N OUTN usvar_network1_unit8
xc1n_g5 X1N OUTN usvar_network1_unit8
xc1n_g6 X1N OUTN usvar_network1_unit8
xc1n_g7 X1N OUTN usvar_network1_unit8
xc1n_g8 X1N OUTN usvar_network1_unit8
xc1n_g9 X1N OUTN usvar_network1_unit8
xc1n_g10 X1N OUTN usvar_network1_unit8
xc1n_g11 X1N OUTN usvar_network1_unit8
xc1n_u0 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_u1 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_u2 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_u3 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_u4 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_u5 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_u6 X1N OUTN cap_cmim w=14.8u l=14.8u
xc1n_f X1N OUTN cap_cmim w=8.515u l=8.515u

* Input branch b, 2.388 units per side (2 + 0.388)
xb_p_u0 b_top_p b_bottom_p cap_cmim w=14.8u l=14.8u
xb_p_u1 b_top_p b_bottom_p cap_cmim w=14.8u l=14.8u
xb_p_f b_top_p b_bottom_p cap_cmim w=9.2u l=9.2u
xb_n_u0 b_top_n b_bottom_n cap_cmim w=14.8u l=14.8u
xb_n_u1 b_top_n b_bottom_n cap_cmim w=14.8u l=14.8u
xb_n_f b_top_n b_bottom_n cap_cmim w=9.2u l=9.2u

xb_p_sample INP b_bottom_p P1L P1LB VDD VSS usvar_network1_tg_small
xb_p_reset b_top_p VCMI P1E VSS usvar_network1_nsw_small
xb_p_return VCMO b_bottom_p P2L P2LB VDD VSS usvar_network1_tg_small
xb_p_share b_top_p X1P P2E VSS usvar_network1_nsw_small
xb_n_sample INN b_bottom_n P1L P1LB VDD VSS usvar_network1_tg_small
xb_n_reset b_top_n VCMI P1E VSS usvar_network1_nsw_small
xb_n_return VCMO b_bottom_n P2L P2LB VDD VSS usvar_network1_tg_small
xb_n_share b_top_n X1N P2E VSS usvar_network1_nsw_small

* Damping branch d, 2.400 units per side (2 + 0.400)
xd_p_u0 d_top_p d_bottom_p cap_cmim w=14.8u l=14.8u
xd_p_u1 d_top_p d_bottom_p cap_cmim w=14.8u l=14.8u
xd_p_f d_top_p d_bottom_p cap_cmim w=9.34u l=9.34u
xd_n_u0 d_top_n d_bottom_n cap_cmim w=14.8u l=14.8u
xd_n_u1 d_top_n d_bottom_n cap_cmim w=14.8u l=14.8u
xd_n_f d_top_n d_bottom_n cap_cmim w=9.34u l=9.34u

xd_p_clear VCMO d_bottom_p P1L P1LB VDD VSS usvar_network1_tg_small
xd_p_reset d_top_p VCMI P1E VSS usvar_network1_nsw_small
xd_p_output OUTP d_bottom_p P2L P2LB VDD VSS usvar_network1_tg_small
xd_p_share d_top_p X1P P2E VSS usvar_network1_nsw_small
xd_n_clear VCMO d_bottom_n P1L P1LB VDD VSS usvar_network1_tg_small
xd_n_reset d_top_n VCMI P1E VSS usvar_network1_nsw_small
xd_n_output OUTN d_bottom_n P2L P2LB VDD VSS usvar_network1_tg_small
xd_n_share d_top_n X1N P2E VSS usvar_network1_nsw_small

* Coupling branch a from V2, 17.035 units per side (2 x 8 + 1 + 0.035)
xa_p_g0 a_top_p a_bottom_p usvar_network1_unit8
xa_p_g1 a_top_p a_bottom_p usvar_network1_unit8
xa_p_u0 a_top_p a_bottom_p cap_cmim w=14.8u l=14.8u
xa_p_f a_top_p a_bottom_p cap_cmim w=2.73u l=2.73u
xa_n_g0 a_top_n a_bottom_n usvar_network1_unit8
xa_n_g1 a_top_n a_bottom_n usvar_network1_unit8
xa_n_u0 a_top_n a_bottom_n cap_cmim w=14.8u l=14.8u
xa_n_f a_top_n a_bottom_n cap_cmim w=2.73u l=2.73u

xa_p_clear VCMO a_bottom_p P1L P1LB VDD VSS usvar_network1_tg_a
xa_p_reset a_top_p VCMI P1E VSS usvar_network1_nsw_a
xa_p_state LPP a_bottom_p P2L P2LB VDD VSS usvar_network1_tg_a
xa_p_share a_top_p X1P P2E VSS usvar_network1_nsw_a
xa_n_clear VCMO a_bottom_n P1L P1LB VDD VSS usvar_network1_tg_a
xa_n_reset a_top_n VCMI P1E VSS usvar_network1_nsw_a
xa_n_state LPN a_bottom_n P2L P2LB VDD VSS usvar_network1_tg_a
xa_n_share a_top_n X1N P2E VSS usvar_network1_nsw_a

.ends usvar_network1
