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

* input mux, vcm in test mode
xmb busb vinp tstb tst vdda vssa dac_mux_gate
xmbt busb vcm tst tstb vdda vssa dac_mux_gate
xma busa vinn tstb tst vdda vssa dac_mux_gate
xmat busa vcm tst tstb vdda vssa dac_mux_gate

* top-plate reset to vcmi, opened first by phi1e
xtpn resp se vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pmos carries vcmi at low supply, where the nmos alone is too weak
xtpp resp seb vcmi vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtnn resn se vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtnp resn seb vcmi vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* thermometer elements, two units a side each
xe0 resp resn busa busb t0 s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe1 resp resn busa busb t1 s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe2 resp resn busa busb t2 s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe3 resp resn busa busb t3 s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe4 resp resn busa busb t4 s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element2
xe5 resp resn busa busb t5 s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element2

* pn unit: array b to vrefn when pn is high
xep resp resn busa busb pnb s1 s1b s2 s2b vrefp vrefn vdda vssa dac_element1

* three units a side to vcm in phi2
xez resp resn busa busb vcm s1 s1b s2 s2b vdda vssa dac_zero3

* top-plate wiring
cwra resp vssa 40f
cwrb resn vssa 40f
.ends

.subckt dac_inv y a vdda vssa
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

* two stages, true and complement out, for the switch gates of the whole array
.subckt dac_buffer a y yb vdda vssa
xn1 yb a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 yb a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* drives about 150 fF of gates with 100 ps edges
xn2 y yb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2 y yb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
cwy y vssa 10f
cwyb yb vssa 10f
.ends

.subckt dac_nand y a b vdda vssa
xna y a m vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xnb m b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

.subckt dac_nor y a b vdda vssa
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpb y b m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
.ends

* input mux gate for the 1.2 pF array, about 100 ohm at mid-rail and 1.71 V
.subckt dac_mux_gate bus source on onb vdda vssa
xn bus on source vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xp bus onb source vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
.ends

* sampling gate for one side of an element, sized for two units
.subckt dac_sample bottom bus s1 s1b vdda vssa scale=1
* input range 0.48 to 1.32 V at ss_cold and 1.71 V sets both widths
xn bottom s1 bus vssa sky130_fd_pr__nfet_01v8 w={2*scale} l=0.15
+ as={0.58*scale} ad={0.58*scale} ps={4*scale+0.58} pd={4*scale+0.58}
xp bottom s1b bus vdda sky130_fd_pr__pfet_01v8 w={4*scale} l=0.15
+ as={1.16*scale} ad={1.16*scale} ps={8*scale+0.58} pd={8*scale+0.58}
cwb bottom vssa 5f
.ends

* reference gates for one side of an element
.subckt dac_reference bottom gate_p gate_n vrefp vrefn vdda vssa scale=1
* vrefp at 1.3 V gives the pmos full drive, about 600 ohm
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

.subckt dac_element2 resp resn busa busb sel s1 s1b s2 s2b vrefp vrefn vdda vssa
xs sel s2 s2b gbp gbn gap gan vdda vssa dac_steer
xsa ba busa s1 s1b vdda vssa dac_sample scale=1
xsb bb busb s1 s1b vdda vssa dac_sample scale=1
xra ba gap gan vrefp vrefn vdda vssa dac_reference scale=1
xrb bb gbp gbn vrefp vrefn vdda vssa dac_reference scale=1
xca1 resp ba dac_unit
xca2 resp ba dac_unit
xcb1 resn bb dac_unit
xcb2 resn bb dac_unit
.ends

.subckt dac_element1 resp resn busa busb sel s1 s1b s2 s2b vrefp vrefn vdda vssa
xs sel s2 s2b gbp gbn gap gan vdda vssa dac_steer
xsa ba busa s1 s1b vdda vssa dac_sample scale=0.5
xsb bb busb s1 s1b vdda vssa dac_sample scale=0.5
xra ba gap gan vrefp vrefn vdda vssa dac_reference scale=0.5
xrb bb gbp gbn vrefp vrefn vdda vssa dac_reference scale=0.5
xca resp ba dac_unit
xcb resn bb dac_unit
.ends

.subckt dac_zero3 resp resn busa busb vcm s1 s1b s2 s2b vdda vssa
xsa ba busa s1 s1b vdda vssa dac_sample scale=1.5
xsb bb busb s1 s1b vdda vssa dac_sample scale=1.5
xza ba vcm s2 s2b vdda vssa dac_sample scale=1.5
xzb bb vcm s2 s2b vdda vssa dac_sample scale=1.5
xca1 resp ba dac_unit
xca2 resp ba dac_unit
xca3 resp ba dac_unit
xcb1 resn bb dac_unit
xcb2 resn bb dac_unit
xcb3 resn bb dac_unit
.ends

* 6 x 6 um mim, 75 fF, 0.08% sigma sets the pn step error
.subckt dac_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends
