* usvar_ota wiring as Magic writes it, every coupling equal to its mirror image
.subckt usvar_ota INP INN OUTP OUTN CMC VBP VCP VCN VBN BOOSTP CASCODEP BOOSTN CASCODEN VDD VSS
X0 OUTP OUTN cap_cmim l=25.8u w=25.8u
X1 foldp INN tail tail sg13_lv_pmos w=10u l=0.5u
C0 INP VSS 1.2e-15
C1 INN VSS 1.2e-15
C2 INP tail 16e-15
C3 INN tail 16e-15
C4 INP foldn 4e-15
C5 INN foldp 4e-15
C6 INP VDD 50e-18
C7 INN VDD 50e-18
C8 foldp VSS 18e-15
C9 foldn VSS 18e-15
C10 foldp VBN 2e-15
C11 foldp VBN 1.5e-15
C12 foldn VBN 3.5e-15
C13 foldp CMC 3e-15
C14 foldn CMC 3e-15
C15 foldp foldn 0.5e-15
C16 foldp CASCODEP 2e-15
C17 foldn CASCODEN 2e-15
C18 foldp CASCODEN 1e-15
C19 foldn CASCODEP 1e-15
C20 CASCODEP VSS 15e-15
C21 CASCODEN VSS 15e-15
C22 CASCODEP CMC 7e-18
C23 CASCODEN CMC 7e-18
C24 BOOSTP VSS 2.4e-15
C25 BOOSTN VSS 2.4e-15
C26 boostpm VSS 5.7e-15
C27 boostnm VSS 5.7e-15
C28 boostps VDD 1.8e-15
C29 boostns VDD 1.8e-15
C30 loadp VDD 7e-15
C31 loadn VDD 7e-15
C32 OUTP VSS 17e-15
C33 OUTN VSS 17e-15
C34 loadp OUTP 4.3e-15
C35 loadn OUTN 4.3e-15
.ends
