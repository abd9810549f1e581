.subckt sar_comparator_inv vdda vssa a y
* small logic inverter, p twice n for a centred trip point
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
.ends

* bb is the complement of b, which ties the stack node to vdda while the
* output-side pmos is off; left floating, an edge of a kicked it 0.2 V past vdda
.subckt sar_comparator_nor2 vdda vssa a b bb y
* series p at twice the inverter width for the same pull-up
Xn1 y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xn2 y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
Xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
Xp2 y b m vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78
* stack tie, minimum: it only holds the node between edges, and a wider one
* loads the latch outputs that drive it
Xpt m bb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt sar_comparator vdda vssa inp inn clk outp outn
* clock buffer, so the logic drives one small gate
Xc1n clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xc1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xc2n clki clkb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xc2p clki clkb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* tail switch, narrow so the pair integrates longer at a lower overdrive, which
* raises its gain over the latch offset
Xtail tail clki vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* input pair, 4 um2 each for about 3 mV of offset
Xinp dp inp tail vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
Xinn dn inn tail vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
* cross-coupled latch, 0.3 um long for its offset
Xna a b dp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnb b a dn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpa a b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpb b a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* reset of outputs and pair drains within the 2.5 ns low phase
Xra a clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrb b clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrdp dp clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrdn dn clki vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output buffers give both sides the same load whatever the held state
Xba vdda vssa a set sar_comparator_inv
Xbb vdda vssa b reset sar_comparator_inv
* holding latch through the reset phase, set when a falls; each side's stack tie
* takes the other output, the complement of its own b input once the latch holds
Xlq vdda vssa reset qb q q sar_comparator_nor2
Xlqb vdda vssa set q qb qb sar_comparator_nor2
* drivers for the logic's input
Xop vdda vssa qb outp sar_comparator_inv
Xon vdda vssa q outn sar_comparator_inv
.ends
