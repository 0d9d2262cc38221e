* a macro's extraction with a capacitor value that is not a number
.subckt usvar_biquad X1P X1N VSS
Cw0 X1P VSS 1.5e-14 scale={cap_cpara}
Cw1 X1N VSS fifteen scale={cap_cpara}
.ends
