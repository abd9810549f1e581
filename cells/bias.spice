.subckt bias vdda vssa nbias pbias vcmi vcmo
.ends
