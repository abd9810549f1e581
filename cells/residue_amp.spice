.subckt residue_amp vdda vssa inp inn outp outn nbias vcmo
.ends
