.subckt sub_adc_inv vdda vssa a y
* small logic inverter, p twice n for a centred trip point
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
.ends

.subckt sub_adc_nand2 vdda vssa a b y
* series n at twice the inverter width for the same pull-down
Xn1 y a m vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xn2 m b vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xp1 y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xp2 y b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
.ends

* bb is the complement of b, which ties the stack node to vdda while the
* output-side pmos is off; left floating, an edge of a kicked it 0.2 V past vdda
.subckt sub_adc_nor2 vdda vssa a b bb y
* series p at twice the inverter width for the same pull-up
Xn1 y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xn2 y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
Xp2 y b m vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
* stack tie, minimum: it only holds the node between edges, and a wider one
* loads the latch outputs that drive it
Xpt m bb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt sub_adc_comparator vdda vssa inp inn refp refn clk q qb
* tail switch, narrow and long so it limits the current: the pairs integrate for
* about 0.5 ns and kick the inputs less than behind a wide switch
Xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* signal and threshold pairs, 5 um2 each for the 5 mV offset target, because near
* an outer threshold only the pair at 1.15 V carries gain
Xinp xl inp tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xrefn xl refn tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xinn xr inn tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xrefp xr refp tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* cross-coupled latch, 0.3 um long to keep its offset small after the pairs' low gain
Xnl ol or xl vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnr or ol xr vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpl ol or vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpr or ol vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* reset of outputs and pair drains, small because reset lasts 45 ns
Xrol ol clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xror or clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* shorts the outputs in reset: the output still high shares its charge with the
* one rising, where the latch devices' gates had kicked it 0.2 V past vdda;
* the size of the reset devices, since its clock overlap kicks both outputs
Xeq ol clk or vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xrxl xl clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xrxr xr clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* output buffers give both sides the same load whatever the held state
Xbl vdda vssa ol set sub_adc_inv
Xbr vdda vssa or reset sub_adc_inv
* holding latch, set when ol falls; each side's stack tie takes the other output,
* the complement of its own b input once the latch holds
Xlq vdda vssa reset qb q q sub_adc_nor2
Xlqb vdda vssa set q qb qb sub_adc_nor2
.ends

.subckt sub_adc vdda vssa vinp vinn vrefp vrefn strobe test t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
* ladder, 16 segments of 2 kOhm for 25 uA, 1.41 um wide for matching
Xr0 vrefn r1 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr1 r1 r2 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr2 r2 r3 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr3 r3 r4 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr4 r4 r5 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr5 r5 r6 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr6 r6 r7 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr7 r7 r8 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr8 r8 r9 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr9 r9 r10 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr10 r10 r11 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr11 r11 r12 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr12 r12 r13 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr13 r13 r14 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr14 r14 r15 vssa sky130_fd_pr__res_high_po w=1.41 l=7.6
Xr15 r15 vrefp vssa sky130_fd_pr__res_high_po w=1.41 l=7.6

* tap decoupling against kickback, the largest single mim (1.8 pF)
Xc3 r3 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5 r5 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc7 r7 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc9 r9 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc11 r11 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc13 r13 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* strobe delay, three inversions around an rc. the capacitor is a gate rather than a
* mim, because its charge below mid-rail falls at the slow corner while the resistor
* rises, and so the delay stays within 0.3 to 0.6 ns at every corner.
Xd1n d1 strobe vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xd1p d1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
Xdr d1 d1r vssa sky130_fd_pr__res_high_po w=0.35 l=3.2
Xdc vssa d1r vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xd2n d2 d1r vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
Xd2p d2 d1r vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* clock driver for six tails and 24 reset devices, about 0.25 pF
Xd3n clk d2 vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
Xd3p clk d2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
* clock wiring to six comparators
cwclk clk vssa 30f

* comparators, threshold pair (refp, refn) from the ladder
Xk0 vdda vssa vinp vinn r3 r13 clk q0 qb0 sub_adc_comparator
Xk1 vdda vssa vinp vinn r5 r11 clk q1 qb1 sub_adc_comparator
Xk2 vdda vssa vinp vinn r7 r9 clk q2 qb2 sub_adc_comparator
Xk3 vdda vssa vinp vinn r9 r7 clk q3 qb3 sub_adc_comparator
Xk4 vdda vssa vinp vinn r11 r5 clk q4 qb4 sub_adc_comparator
Xk5 vdda vssa vinp vinn r13 r3 clk q5 qb5 sub_adc_comparator

* test mode forces t0..t2 high and t3..t5 low
Xtestb vdda vssa test testb sub_adc_inv
Xo0 vdda vssa qb0 testb t0 sub_adc_nand2
Xob0 vdda vssa q0 test testb tb0 sub_adc_nor2
Xo1 vdda vssa qb1 testb t1 sub_adc_nand2
Xob1 vdda vssa q1 test testb tb1 sub_adc_nor2
Xo2 vdda vssa qb2 testb t2 sub_adc_nand2
Xob2 vdda vssa q2 test testb tb2 sub_adc_nor2
Xo3 vdda vssa qb3 test testb t3 sub_adc_nor2
Xob3 vdda vssa q3 testb tb3 sub_adc_nand2
Xo4 vdda vssa qb4 test testb t4 sub_adc_nor2
Xob4 vdda vssa q4 testb tb4 sub_adc_nand2
Xo5 vdda vssa qb5 test testb t5 sub_adc_nor2
Xob5 vdda vssa q5 testb tb5 sub_adc_nand2
.ends
