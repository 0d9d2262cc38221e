* Usvar supply rejection
.param ripple=0.02
.tran 0.1u 90u 0 25n
