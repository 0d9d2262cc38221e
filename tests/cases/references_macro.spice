* usvar_biquad, a made-up flat extraction of the clock lines and references
.subckt usvar_biquad PH1 PH2 VCMI VCMO VDD VSS
Cw0 P1E VCMO 0.2f
Cw1 P2E VCMO 0.45f
Cw2 P1L VCMO 3.1f
Cw3 P1LB VCMO 4.6f
Cw4 P2L VCMO 7.1f
Cw5 P2LB VCMO 5.8f
Cw6 P1E VCMI 0.6f
Cw7 P2E VCMI 0.9f
Cw8 P1E VCMREF 0.08f
Cw9 P2E VCMREF 0.075f
Cw10 VCMO VSS 200f
Cw11 VCMI VSS 40f
Cw12 VCMREF VSS 150f
Cw13 P1E VSS 80f
Cw14 P2E VSS 80f
.ends
