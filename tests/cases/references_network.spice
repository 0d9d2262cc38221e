* A drawn network's clock and reference nets, as Magic writes them
.subckt usvar_network1 P1E P2E P1L P1LB P2L P2LB VCMO VCMI VSS
Cw0 P1E VCMI 330a
Cw1 P2E VCMI 346a
Cw2 P1L VCMO 2.78f
Cw3 P1LB VCMO 4.21f
Cw4 P2L VCMO 0.85f
Cw5 P2LB VCMO 1.01f
Cw6 P1E VSS 20f
Cw7 P2E VSS 20f
Cw8 VCMO VSS 50f
Cw9 VCMI VSS 40f
.ends
