* first-stage capacitor sub-dac, bottom-plate sampled, pn unit
* array a (top resp) samples vinn and array b (top resn) samples vinp,
* so resp - resn = alpha * (vin - d1*vref/4 + pn*vref/16)

.subckt sub_dac vdda vssa vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2
+ t0 t1 t2 t3 t4 t5 pn test resp resn

* phase buffers
xb1 phi1 s1 s1b vdda vssa dac_buffer scale=3
xb1e phi1e se seb vdda vssa dac_top_driver
xb2 phi2 s2 s2b vdda vssa dac_buffer scale=2
xbt test tst tstb vdda vssa dac_buffer scale=1
xnpn pnb pn vdda vssa dac_inv scale=8

* mux clocks: input in phi1 unless in test mode; vcm in phi2, and in phi1 in test mode.
* tst goes to the top of the pmos stack: with s1b there, the stack node floated
* and was pumped to 2.07 V in test mode
* the nands and inverters that clock the boosters are four times the minimum,
* so that the boosted nodes kick their outputs little; the nor is twice the
* minimum, as a wider one kicked its own stack node past vdda
xgm mux tst s1b s1 vdda vssa dac_nor wn=0.84
xgmb muxb mux vdda vssa dac_inv scale=4
xgt tp s1 tst s1b vdda vssa dac_nand wn=1.68
xgv zero s2b tp s2 vdda vssa dac_nand wn=1.68
xgvb zerob zero vdda vssa dac_inv scale=4
* the fast inputs kicked mux, tp, zero and zerob 80 mV past the rails through
* the gates' own overlap; 4 x 4 um of mim on each holds them
xcm mux vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xct tp vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcz zero vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xczb zerob vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* gate boosters; every switch that carries a level near mid-rail is an nmos
* with its gate at its source plus about 0.85 vdda. each capacitor is five to
* six times the switch gates it drives: 72 um on xbma and xbmb and on xbsa
* and xbsb, 28 um on xbz
xbma gma vinn mux muxb vdda vssa dac_boot capw=19 wd=9
xbmb gmb vinp mux muxb vdda vssa dac_boot capw=19 wd=9
xbsa gsa busa s1 s1b vdda vssa dac_boot capw=19 wd=9
xbsb gsb busb s1 s1b vdda vssa dac_boot capw=19 wd=9
xbz gz vcm zero zerob vdda vssa dac_boot capw=12 wd=4

* input mux
* 14 to 22 ohm at ss_cold and ss_hot, under 0.45 ns on the 19.6 pF of a side
xma busa gma vinn vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 as=20.88 ad=20.88 ps=144.58 pd=144.58
xmb busb gmb vinp vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 as=20.88 ad=20.88 ps=144.58 pd=144.58
* pmos as in the sampling gates, for the first phase after power-up
xmap busa muxb vinn vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmbp busb muxb vinp vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
* the buses also rest at vcm in phi2, while no bottom plate is on them
xmat busa gz vcm vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmbt busb gz vcm vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* hold the buses at vcm from the end of phi1; left floating until phi2, a bus
* at an input of 0 V was kicked to -0.1 V by the opening switches
xmak busa muxb vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbk busb muxb vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* bus across the nine bottom-plate groups of a side
cwba busa vssa 60f
cwbb busb vssa 60f

* top-plate reset to vcmi, opened first by phi1e. pmos only: with an input at a
* rail the residue lifts a top plate past vdda, and an nmos with its gate at
* vssa saw 2.0 V at ss_hot
* vcmi falls to 1.12 V at ss_cold: about 330 ohm there, 6.5 ns on the 19.6 pF
* of a side, so 0.1% of the previous residue is left when phi1e falls
xtpp resp seb vcmi vdda sky130_fd_pr__pfet_01v8 w=160 l=0.15 as=46.4 ad=46.4 ps=320.58 pd=320.58
xtnp resn seb vcmi vdda sky130_fd_pr__pfet_01v8 w=160 l=0.15 as=46.4 ad=46.4 ps=320.58 pd=320.58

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

* top-plate wiring over the 16-unit array
cwra resp vssa 100f
cwrb resn vssa 100f
.ends

.subckt dac_inv y a vdda vssa scale=1
* minimum inverter for one gate load at scale 1, p twice n
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 as={0.12*scale} ad={0.12*scale} ps={0.84*scale+0.58} pd={0.84*scale+0.58}
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={0.84*scale} l=0.15 as={0.24*scale} ad={0.24*scale} ps={1.68*scale+0.58} pd={1.68*scale+0.58}
.ends

* two stages, true and complement out, for the switch gates of the whole array
.subckt dac_buffer a y yb vdda vssa scale=1
* first stage a third of the second, for a taper of three
xn1 yb a vssa vssa sky130_fd_pr__nfet_01v8 w={1*scale} l=0.15 as={0.29*scale} ad={0.29*scale} ps={2*scale+0.58} pd={2*scale+0.58}
xp1 yb a vdda vdda sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15 as={0.58*scale} ad={0.58*scale} ps={4*scale+0.58} pd={4*scale+0.58}
* drives about 150 fF of gates a unit of scale with 100 ps edges
xn2 y yb vssa vssa sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 as={0.87*scale} ad={0.87*scale} ps={6*scale+0.58} pd={6*scale+0.58}
xp2 y yb vdda vdda sky130_fd_pr__pfet_01v8 w={6*scale} l=0.15 as={1.74*scale} ad={1.74*scale} ps={12*scale+0.58} pd={12*scale+0.58}
cwy y vssa 10f
cwyb yb vssa 10f
.ends

* three stages for the top-plate reset; the complement drives 320 um of pmos
.subckt dac_top_driver a y yb vdda vssa
* the first stage nmos is twice the pmos, so the stage switches near 0.65 V
* and a phase that sits mid-rail, as at the start of a transient from the
* operating point, leaves the reset on and the top plates at vcmi. a weaker
* pmos did the same, but delayed the opening of the top plates past the
* sub-adc strobe
xn1 n1 a vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1 n1 a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the last stage, about 50 fF
xn2 y n1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2 y n1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* about 0.7 pF of reset gates and wiring. the nmos is small, so the reset
* closes about 0.5 ns after phi1 rises, once the sampling boosters drive their
* gates: the top plates then move the floating bottom plates, which kicked the
* still floating booster gates below vssa. the pmos opens the reset fast
xn3 yb y vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp3 yb y vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
cwy y vssa 10f
cwyb yb vssa 30f
.ends

* ab is the complement of a, which ties the stack node to vssa while the
* output-side nmos is off; left floating it was kicked below vssa
.subckt dac_nand y a b ab vdda vssa wn=0.84
* series nmos at twice the minimum for an even pull-down
xna y a m vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xnb m b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
* stack tie, half the stack devices
xnt m ab vssa vssa sky130_fd_pr__nfet_01v8 w={max(0.42,wn/2)} l=0.15 as={0.29*max(0.42,wn/2)} ad={0.29*max(0.42,wn/2)} ps={2*max(0.42,wn/2)+0.58} pd={2*max(0.42,wn/2)+0.58}
.ends

* bb is the complement of b, which ties the stack node to vdda while the
* output-side pmos is off
.subckt dac_nor y a b bb vdda vssa wn=0.42
* the series pmos are four times wider than the nmos for an even pull-up
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w={4*wn} l=0.15 as={1.16*wn} ad={1.16*wn} ps={8*wn+0.58} pd={8*wn+0.58}
xpb y b m vdda sky130_fd_pr__pfet_01v8 w={4*wn} l=0.15 as={1.16*wn} ad={1.16*wn} ps={8*wn+0.58} pd={8*wn+0.58}
* stack tie, minimum
xpt m bb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

* bootstrapped gate drive: gate = input + about 0.85 vdda while on is high.
* no device sees more than vdda, because the capacitor only ever holds vdda.
* wd scales the devices with the gate load, 1 for about 16 fF
.subckt dac_boot gate input on onb vdda vssa capw=7 wd=1
* capacitor precharge to vdda while the gate is low; the wells ride on top
xchg top gate vdda top sky130_fd_pr__pfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}
* raises the gate in about 0.3 ns; a faster rise pulled the capacitor bottom
* below vssa
xtg gate hold top top sky130_fd_pr__pfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}
* empties and fills the capacitor bottom in about 0.2 ns
xb0 bottom onb vssa vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}
xbi bottom gate input vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}

* onb delayed by about 0.4 ns at ff_cold: a minimum inverter into a 4 x 4 um
* mim. a long-channel inverter did the same, but its output was kicked 0.47 V
* past the rails through its own gate
xd1 late onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2 late onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xdc late vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* drives xbl and xgp, three main device widths of gate
xd3 onb_late late vssa vssa sky130_fd_pr__nfet_01v8 w={wd/2} l=0.15 as={0.145*wd} ad={0.145*wd} ps={wd+0.58} pd={wd+0.58}
xd4 onb_late late vdda vdda sky130_fd_pr__pfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}

* holds the capacitor bottom at vssa after on rises, until the gate has taken
* its charge and xbi conducts; released at once, the bottom fell to -0.45 V
xbl bottom onb_late vssa vssa sky130_fd_pr__nfet_01v8 w={2*wd} l=0.15 as={0.58*wd} ad={0.58*wd} ps={4*wd+0.58} pd={4*wd+0.58}

* gate pull-down, cascoded against the boosted gate. xgp holds the cascode
* source at vdda while on and for that delay after on falls, so the gate first
* drops with the capacitor bottom and xgc never sees the boosted gate over a
* pulled-down source
xgc gate vdda mid vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}
xg0 mid onb vssa vssa sky130_fd_pr__nfet_01v8 w={wd/4} l=0.15 as={0.0725*wd} ad={0.0725*wd} ps={wd/2+0.58} pd={wd/2+0.58}
xgp mid onb_late vdda vdda sky130_fd_pr__pfet_01v8 w={wd} l=0.15 as={0.29*wd} ad={0.29*wd} ps={2*wd+0.58} pd={2*wd+0.58}
* the gate node is kicked below vssa at turn-on and the cascode source follows
* it through xgc; a small mim on the source holds both
xgm mid vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gate of xtg: vdda while off, the capacitor bottom while on. xh1 and xh2 are
* minimum, and hold carries a small mim, so that the edges of on kick it by
* less than 50 mV
xh1 hold on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xh2 hold on bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xh3 hold gate bottom vssa sky130_fd_pr__nfet_01v8 w={max(0.42,wd/4)} l=0.15 as={0.29*max(0.42,wd/4)} ad={0.29*max(0.42,wd/4)} ps={2*max(0.42,wd/4)+0.58} pd={2*max(0.42,wd/4)+0.58}
xhc hold vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3

xc top bottom sky130_fd_pr__cap_mim_m3_1 w={capw} l={capw}
.ends

* sampling switch for one side of an element, sized for two units
.subckt dac_sample bottom bus gate s1b vdda vssa scale=1
* 110 to 170 ohm on two units at ss_cold and ss_hot, under 0.42 ns, in series
* with the input mux
xn bottom gate bus vssa sky130_fd_pr__nfet_01v8 w={9*scale} l=0.15
+ as={2.61*scale} ad={2.61*scale} ps={18*scale+0.58} pd={18*scale+0.58}
* the pmos is for the first phase after power-up, before the booster has been
* precharged; charge it injects lands on the bottom plate and is not sampled
xp bottom s1b bus vdda sky130_fd_pr__pfet_01v8 w={2*scale} l=0.15
+ as={0.58*scale} ad={0.58*scale} ps={4*scale+0.58} pd={4*scale+0.58}
* bottom plates and their wiring
cwb bottom vssa {40e-15*scale}
.ends

* bottom plate to vcm in phi2
.subckt dac_zero_switch bottom vcm gate vssa
* 260 to 330 ohm at ss_cold and ss_hot on three units, 0.9 to 1.2 ns
xn bottom gate vcm vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends

* reference gates for one side of an element
.subckt dac_reference bottom gate_p gate_n vrefp vrefn vdda vssa scale=1
* vrefp at 1.3 V leaves the pmos 1.3 V of drive: about 400 ohm at ss_cold,
* so two units settle in 1 ns
xp bottom gate_p vrefp vdda sky130_fd_pr__pfet_01v8 w={24*scale} l=0.15
+ as={6.96*scale} ad={6.96*scale} ps={48*scale+0.58} pd={48*scale+0.58}
* vrefn is 0.5 V, so the nmos has full drive at a third of the width
xn bottom gate_n vrefn vssa sky130_fd_pr__nfet_01v8 w={8*scale} l=0.15
+ as={2.32*scale} ad={2.32*scale} ps={16*scale+0.58} pd={16*scale+0.58}
.ends

* steering of one element: array b to vrefp when sel, array a to vrefn when sel.
* the nands drive 24 um of pmos gate, so they are twice the minimum. the nors
* are four times the minimum, because the bottom plate kicks their output
* through the gate of the vrefn switch
.subckt dac_steer sel s2 s2b gbp gbn gap gan vdda vssa
* the four large gates kick selb through their inputs, so xi is eight times
* the minimum and selb carries a small mim
xi selb sel vdda vssa dac_inv scale=8
xcs selb vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbp gbp s2 sel s2b vdda vssa dac_nand wn=1.68
xbn gbn s2b sel selb vdda vssa dac_nor wn=1.68
xap gap s2 selb s2b vdda vssa dac_nand wn=1.68
xan gan s2b selb sel vdda vssa dac_nor wn=1.68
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

.subckt dac_unit top bottom
* 24 x 24 um, about 1.2 pF with a mismatch sigma of 0.12%, for 10-bit levels
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends
