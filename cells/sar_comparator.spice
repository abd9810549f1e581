.subckt sar_comparator vdda vssa inp inn clk outp outn
.ends
