* Usvar supply rejection
.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.1u 350u 0 25n
