* Wire load of the made-up macro, as its extraction gives it
.subckt usvar_wires X1P OUTP X2P LPP P1E VSS
cx1p_wire X1P VSS 20.9f scale={cap_cpara}
coutp_wire OUTP VSS 41.2f scale={cap_cpara}
cx2p_wire X2P VSS 15f scale={cap_cpara}
clpp_wire LPP VSS 40.5f scale={cap_cpara}
cp1e_wire P1E VSS 155.4f scale={cap_cpara}
cx1p_outp_wire X1P OUTP 2f scale={cap_cpara}
clpp_x2p_wire LPP X2P 1.5f scale={cap_cpara}
cp1e_x2p_wire P1E X2P 1.2f scale={cap_cpara}
.ends usvar_wires
