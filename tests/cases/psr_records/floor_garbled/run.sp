* Usvar supply rejection
.param ripple=0
.option chgtol=3e-15
.tran 0.1u 90u 0 25n
