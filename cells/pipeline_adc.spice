* pipelined adc, analog top: first stage, residue amplifier, sar array and comparator

.subckt pipeline_adc vdda vssa vinp vinn vrefp vrefn vcm
+ phi1 phi1e phi2 pn test sar_sample sar_rst sar_clk
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ t0 t1 t2 t3 t4 t5 decision decisionb

xbias vdda vssa nbias pbias vcmi vcmo bias

* strobe is phi1e, delayed inside the sub-adc until the top plate has opened
xsub_adc vdda vssa vinp vinn vrefp vrefn phi1e test t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sub_adc
xsub_dac vdda vssa vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2 t0 t1 t2 t3 t4 t5 pn test resp resn sub_dac

xra vdda vssa resp resn outp outn nbias vcmo residue_amp

xsar_cdac vdda vssa outp outn vrefp vrefn vcm sar_sample sar_rst
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 topp topn sar_cdac
xsar_comparator vdda vssa topp topn sar_clk decision decisionb sar_comparator

* reference decoupling, 20 pF across the references; the step at the start of
* phi2 settles within phi2 (sub_dac_mismatch, reference_settling_lsb)
xdref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* 22 pF at vcmi. more decoupling slows the recovery of vcmi after an overrange
* conversion: with 86 pF the chain's overload error was 1.26 lsb at ss_cold.
* after an operating point with the top plates floating near 1.7 v, the first
* reset lifts vcmi by about 0.4 v, and testbenches convert only after the
* buffer has pulled it back
xdcmi vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* amplifier output wiring to the array
cwop outp vssa 30f
cwon outn vssa 30f
.ends
