* Usvar supply rejection
.option method=gear reltol=1e-3 trtol=50 rshunt=1e12
.tran 0.1u 90u 0 25n
