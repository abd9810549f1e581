* first-stage capacitor sub-dac, bottom-plate sampled, pn unit
* array a (top resp) samples vinn and array b (top resn) samples vinp,
* so resp - resn = alpha * (vin - d1*vref/4 + pn*vref/16)

.subckt sub_dac vdda vssa vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2
+ t0 t1 t2 t3 t4 t5 pn test resp resn

* phase buffers
xb1 phi1 s1 s1b vdda vssa dac_buffer
xb1e phi1e se seb vdda vssa dac_buffer
xb2 phi2 s2 s2b vdda vssa dac_buffer
xbt test tst tstb vdda vssa dac_buffer
xnpn pnb pn vdda vssa dac_inv

* mux clocks: input in phi1 unless in test mode; vcm in phi2, and in phi1 in test mode.
* tst goes to the top of the pmos stack: with s1b there, the stack node floated
* and was pumped to 2.07 V in test mode
xgm mux tst s1b vdda vssa dac_nor
xgmb muxb mux vdda vssa dac_inv
xgt tp s1 tst vdda vssa dac_nand
xgv zero s2b tp vdda vssa dac_nand
xgvb zerob zero vdda vssa dac_inv

* gate boosters; every switch that carries a level near mid-rail is an nmos
* with its gate at its source plus about 0.85 vdda. capw 7 is about 100 fF,
* five times the 8 um of switch gates on each; xbz carries 11 um
xbma gma vinn mux muxb vdda vssa dac_boot capw=7
xbmb gmb vinp mux muxb vdda vssa dac_boot capw=7
xbsa gsa busa s1 s1b vdda vssa dac_boot capw=7
xbsb gsb busb s1 s1b vdda vssa dac_boot capw=7
xbz gz vcm zero zerob vdda vssa dac_boot capw=8

* input mux
* about 130 ohm at ss_cold, so the bus settles the 1.2 pF array in 0.2 ns
xma busa gma vinn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmb busb gmb vinp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* pmos as in the sampling gates, for the first phase after power-up
xmap busa muxb vinn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmbp busb muxb vinp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* the buses also rest at vcm in phi2, while no bottom plate is on them
xmat busa gz vcm vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbt busb gz vcm vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cwba busa vssa 20f
cwbb busb vssa 20f

* top-plate reset to vcmi, opened first by phi1e
xtpn resp se vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vcmi falls to 1.12 V at ss_cold, where only the pmos conducts: about 2 kohm,
* so the top plates return to vcmi within 45 ns to 0.1 LSB
xtpp resp seb vcmi vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xtnn resn se vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtnp resn seb vcmi vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58

* thermometer elements, two units a side each
xe0 resp resn busa busb t0 gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe1 resp resn busa busb t1 gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe2 resp resn busa busb t2 gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe3 resp resn busa busb t3 gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe4 resp resn busa busb t4 gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe5 resp resn busa busb t5 gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element2

* pn unit: array b to vrefn when pn is high
xep resp resn busa busb pnb gsa gsb s1b s2 s2b vrefp vrefn vdda vssa dac_element1

* three units a side to vcm in phi2
xez resp resn busa busb vcm gsa gsb s1b gz vdda vssa dac_zero3

* top-plate wiring
cwra resp vssa 40f
cwrb resn vssa 40f
.ends

.subckt dac_inv y a vdda vssa
* minimum inverter for one gate load, p twice n
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

* two stages, true and complement out, for the switch gates of the whole array
.subckt dac_buffer a y yb vdda vssa
* first stage a third of the second, for a taper of three
xn1 yb a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 yb a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* drives about 150 fF of gates with 100 ps edges
xn2 y yb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2 y yb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
cwy y vssa 10f
cwyb yb vssa 10f
.ends

.subckt dac_nand y a b vdda vssa
* series nmos at twice the minimum for an even pull-down
xna y a m vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xnb m b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

.subckt dac_nor y a b vdda vssa
* minimum nmos; the series pmos are four times wider for an even pull-up
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpb y b m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
.ends

* bootstrapped gate drive: gate = input + about 0.85 vdda while on is high.
* no device sees more than vdda, because the capacitor only ever holds vdda
.subckt dac_boot gate input on onb vdda vssa capw=7
* capacitor precharge to vdda while the gate is low; the wells ride on top.
* 1 um refills the capacitor to 15 mV within the 2.5 ns gaps of test mode
xchg top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* raises the gate in about 0.2 ns
xtg gate hold top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* empties and fills the capacitor bottom in about 0.2 ns
xb0 bottom onb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi bottom gate input vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gate pull-down, cascoded against the boosted gate; opens the switches 0.1 ns
* after on falls
xgc gate vdda mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg0 mid onb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gate of xtg: vdda while off, the capacitor bottom while on; smallest devices,
* as they drive only that gate
xh1 hold on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xh2 hold on bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xh3 hold gate bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* about 5 times the gate load
xc top bottom sky130_fd_pr__cap_mim_m3_1 w={capw} l={capw}
.ends

* sampling switch for one side of an element, sized for two units
.subckt dac_sample bottom bus gate s1b vdda vssa scale=1
* about 1 kohm on two units at ss_cold, 0.15 ns, far faster than 47 ns of tracking needs
xn bottom gate bus vssa sky130_fd_pr__nfet_01v8 w={max(0.42,1*scale)} l=0.15
+ as={0.29*max(0.42,1*scale)} ad={0.29*max(0.42,1*scale)} ps={2*max(0.42,1*scale)+0.58} pd={2*max(0.42,1*scale)+0.58}
* the pmos is for the first phase after power-up, before the booster has been
* precharged; charge it injects lands on the bottom plate and is not sampled
xp bottom s1b bus vdda sky130_fd_pr__pfet_01v8 w={max(0.42,1*scale)} l=0.15
+ as={0.29*max(0.42,1*scale)} ad={0.29*max(0.42,1*scale)} ps={2*max(0.42,1*scale)+0.58} pd={2*max(0.42,1*scale)+0.58}
cwb bottom vssa 5f
.ends

* bottom plate to vcm in phi2
.subckt dac_zero_switch bottom vcm gate vssa
* 700 ohm at ss_cold on three units
xn bottom gate vcm vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
.ends

* reference gates for one side of an element
.subckt dac_reference bottom gate_p gate_n vrefp vrefn vdda vssa scale=1
* vrefp at 1.3 V leaves the pmos 1.3 V of drive: 3.3 kohm at tt, 4.8 kohm at
* ss_cold, so two units settle in 0.7 ns
xp bottom gate_p vrefp vdda sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15
+ as={0.58*scale} ad={0.58*scale} ps={4*scale+0.58} pd={4*scale+0.58}
xn bottom gate_n vrefn vssa sky130_fd_pr__nfet_01v8 w={max(0.42,1*scale)} l=0.15
+ as={0.29*scale} ad={0.29*scale} ps={2*scale+0.58} pd={2*scale+0.58}
.ends

* steering of one element: array b to vrefp when sel, array a to vrefn when sel
.subckt dac_steer sel s2 s2b gbp gbn gap gan vdda vssa
xi selb sel vdda vssa dac_inv
xbp gbp s2 sel vdda vssa dac_nand
xbn gbn s2b sel vdda vssa dac_nor
xap gap s2 selb vdda vssa dac_nand
xan gan s2b selb vdda vssa dac_nor
.ends

.subckt dac_element2 resp resn busa busb sel gsa gsb s1b s2 s2b vrefp vrefn vdda vssa
xs sel s2 s2b gbp gbn gap gan vdda vssa dac_steer
xsa ba busa gsa s1b vdda vssa dac_sample scale=1
xsb bb busb gsb s1b vdda vssa dac_sample scale=1
xra ba gap gan vrefp vrefn vdda vssa dac_reference scale=1
xrb bb gbp gbn vrefp vrefn vdda vssa dac_reference scale=1
xca1 resp ba dac_unit
xca2 resp ba dac_unit
xcb1 resn bb dac_unit
xcb2 resn bb dac_unit
.ends

.subckt dac_element1 resp resn busa busb sel gsa gsb s1b s2 s2b vrefp vrefn vdda vssa
xs sel s2 s2b gbp gbn gap gan vdda vssa dac_steer
xsa ba busa gsa s1b vdda vssa dac_sample scale=0.5
xsb bb busb gsb s1b vdda vssa dac_sample scale=0.5
xra ba gap gan vrefp vrefn vdda vssa dac_reference scale=0.5
xrb bb gbp gbn vrefp vrefn vdda vssa dac_reference scale=0.5
xca resp ba dac_unit
xcb resn bb dac_unit
.ends

.subckt dac_zero3 resp resn busa busb vcm gsa gsb s1b gz vdda vssa
xsa ba busa gsa s1b vdda vssa dac_sample scale=1.5
xsb bb busb gsb s1b vdda vssa dac_sample scale=1.5
xza ba vcm gz vssa dac_zero_switch
xzb bb vcm gz vssa dac_zero_switch
xca1 resp ba dac_unit
xca2 resp ba dac_unit
xca3 resp ba dac_unit
xcb1 resn bb dac_unit
xcb2 resn bb dac_unit
xcb3 resn bb dac_unit
.ends

* 6 x 6 um mim, 75 fF, 0.08% sigma sets the pn step error
.subckt dac_unit top bottom
* 75 fF unit, see above
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends
