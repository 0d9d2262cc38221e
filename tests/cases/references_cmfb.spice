* The CMFB's clock and reference nets as Magic wrote them before its VCMREF was shielded
.subckt usvar_cmfb OUTP OUTN CMC VCMO VCMREF P1E P1L P1LB P2E P2L P2LB VDD VSS
Cw0 P1E VCMREF 8.4863e-16
Cw1 P1L VCMREF 9.49e-18
Cw2 P2E VCMREF 4.539e-17
Cw3 P2L VCMREF 9.31e-18
Cw4 P1E VCMO 6.8e-17
Cw5 P2E VCMO 7.1e-17
Cw6 P1L VCMO 1.1e-16
Cw7 P2L VCMO 1.35e-15
Cw8 VCMO VSS 5.2f
Cw9 VCMREF VSS 9.3f
.ends
