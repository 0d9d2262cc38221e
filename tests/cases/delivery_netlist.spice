* a macro's extraction in small, three plain capacitors
.subckt usvar_biquad X1P X1N VSS
X0 X1P VSS cap_cmim w=10u l=10u
Cw0 X1P VSS 1.5e-14 scale={cap_cpara}
Cw1 X1N VSS 2.5e-14 scale={cap_cpara}
Cw2 X1P X1N 4e-15 scale={cap_cpara}
.ends
