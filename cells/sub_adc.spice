.subckt sub_adc_inv vdda vssa a y
* minimum logic inverter, p twice n for a centred trip point
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
.ends

.subckt sub_adc_nand2 vdda vssa a b y
* series n doubled to match the inverter pull-down
Xn1 y a m vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xn2 m b vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xp1 y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
Xp2 y b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
.ends

.subckt sub_adc_nor2 vdda vssa a b y
* series p doubled to match the inverter pull-up
Xn1 y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xn2 y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
Xp2 y b m vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
.ends

.subckt sub_adc_comparator vdda vssa inp inn refp refn clk q qb
* tail switch, wide so the pair sources sit near ground in evaluation
Xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* signal and threshold pairs, area set by the 5 mV offset target
Xinp xl inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xrefn xl refn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xinn xr inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xrefp xr refp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* cross-coupled latch, longer than minimum for its offset
Xnl ol or xl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xnr or ol xr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpl ol or vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpr or ol vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* reset of outputs and pair drains
Xrol ol clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xror or clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xrxl xl clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xrxr xr clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* output buffers give both sides the same load whatever the held state
Xbl vdda vssa ol set sub_adc_inv
Xbr vdda vssa or reset sub_adc_inv
* holding latch
Xlq vdda vssa reset qb q sub_adc_nor2
Xlqb vdda vssa set q qb sub_adc_nor2
.ends

.subckt sub_adc vdda vssa vinp vinn vrefp vrefn strobe test t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5
* ladder, 16 segments of 2 kOhm for 25 uA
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

* tap decoupling against kickback
Xc3 r3 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5 r5 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc7 r7 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc9 r9 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc11 r11 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc13 r13 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* strobe delay, three inversions
Xd1 vdda vssa strobe d1 sub_adc_inv
Xd2 vdda vssa d1 d2 sub_adc_inv
Xd3n clk d2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xd3p clk d2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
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
Xob0 vdda vssa q0 test tb0 sub_adc_nor2
Xo1 vdda vssa qb1 testb t1 sub_adc_nand2
Xob1 vdda vssa q1 test tb1 sub_adc_nor2
Xo2 vdda vssa qb2 testb t2 sub_adc_nand2
Xob2 vdda vssa q2 test tb2 sub_adc_nor2
Xo3 vdda vssa qb3 test t3 sub_adc_nor2
Xob3 vdda vssa q3 testb tb3 sub_adc_nand2
Xo4 vdda vssa qb4 test t4 sub_adc_nor2
Xob4 vdda vssa q4 testb tb4 sub_adc_nand2
Xo5 vdda vssa qb5 test t5 sub_adc_nor2
Xob5 vdda vssa q5 testb tb5 sub_adc_nand2
.ends
