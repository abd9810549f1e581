* sar capacitor array, vcm-based switching, top-plate sampling

.subckt sar_cdac vdda vssa inp inn vrefp vrefn vcm sample rst
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 topp topn

* control inverters
xis sampleb sample vdda vssa sar_inv_x4
xir rstb rst vdda vssa sar_inv

* sampling switches
* the nmos helps only at tt and ff, because at ss_cold the 1.14 V common mode leaves it off
xsnp inp sample topp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* the pmos has 0.2 V of overdrive at ss_cold, so 40 um for about 800 ohm beside the 3.2 kohm load
xspp inp sampleb topp vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xsnn inn sample topn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xspn inn sampleb topn vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58

* top-plate short before tracking
xrn topp rst topn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 5 ns of cycle 9 is many time constants of 0.6 pF through about 600 ohm
xrp topp rstb topn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* binary groups, both sides switched
xg7 bp7 bn7 vrefp vrefn vcm up7 dn7 vdda vssa sar_group wscale=1
xg6 bp6 bn6 vrefp vrefn vcm up6 dn6 vdda vssa sar_group wscale=0.5
xg5 bp5 bn5 vrefp vrefn vcm up5 dn5 vdda vssa sar_group wscale=0.25
xg4 bp4 bn4 vrefp vrefn vcm up4 dn4 vdda vssa sar_group wscale=0.125
xg3 bp3 bn3 vrefp vrefn vcm up3 dn3 vdda vssa sar_group wscale=0.1
xg2 bp2 bn2 vrefp vrefn vcm up2 dn2 vdda vssa sar_group wscale=0.1
xg1 bp1 bn1 vrefp vrefn vcm up1 dn1 vdda vssa sar_group wscale=0.1

* half step: one unit switched on the p side only
xg0 bp0 bn0 vrefp vrefn vcm up0 dn0 vdda vssa sar_group_half

* unit arrays, 128 a side
xc7p topp bp7 sar_cap64
xc7n topn bn7 sar_cap64
xc6p topp bp6 sar_cap32
xc6n topn bn6 sar_cap32
xc5p topp bp5 sar_cap16
xc5n topn bn5 sar_cap16
xc4p topp bp4 sar_cap8
xc4n topn bn4 sar_cap8
xc3p topp bp3 sar_cap4
xc3n topn bn3 sar_cap4
xc2p topp bp2 sar_cap2
xc2n topn bn2 sar_cap2
xc1p topp bp1 sar_cap1
xc1n topn bn1 sar_cap1
xc0p topp bp0 sar_cap1
xc0n topn bn0 sar_cap1

* top-plate wiring over the array
cwtp topp vssa 60f
cwtn topn vssa 60f
.ends

.subckt sar_group bp bn vrefp vrefn vcm up dn vdda vssa wscale=1
xiu upb up vdda vssa sar_inv
xid dnb dn vdda vssa sar_inv
xnor cm up dn vdda vssa sar_nor
xic cmb cm vdda vssa sar_inv

* p side: up to vrefp, dn to vrefn
xsp bp upb dn cm cmb vrefp vrefn vcm vdda vssa sar_switch wscale={wscale}

* n side mirrors the p side
xsn bn dnb up cm cmb vrefp vrefn vcm vdda vssa sar_switch wscale={wscale}
.ends

.subckt sar_group_half bp bn vrefp vrefn vcm up dn vdda vssa
xiu upb up vdda vssa sar_inv
xnor cm up dn vdda vssa sar_nor
xic cmb cm vdda vssa sar_inv
xsp bp upb dn cm cmb vrefp vrefn vcm vdda vssa sar_switch wscale=0.1

* n unit held at vcm through a switch of the same size, for equal parasitics
xcn bn vdda vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcpp bn vssa vcm vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

* one side of a group: pmos to vrefp, nmos to vrefn, gate to vcm
.subckt sar_switch bottom to_p_b to_n to_cm to_cm_b vrefp vrefn vcm vdda vssa wscale=1
* 600 ohm at wscale 1 settles the 64-unit step within half a clock
xp bottom to_p_b vrefp vdda sky130_fd_pr__pfet_01v8 w={max(0.42,4*wscale)} l=0.15
+ as={0.29*max(0.42,4*wscale)} ad={0.29*max(0.42,4*wscale)} ps={2*max(0.42,4*wscale)+0.58} pd={2*max(0.42,4*wscale)+0.58}
* vrefn is 0.5 V, so the nmos has full drive at half the width
xn bottom to_n vrefn vssa sky130_fd_pr__nfet_01v8 w={max(0.42,2*wscale)} l=0.15
+ as={0.29*max(0.42,2*wscale)} ad={0.29*max(0.42,2*wscale)} ps={2*max(0.42,2*wscale)+0.58} pd={2*max(0.42,2*wscale)+0.58}
* at ss_cold and 1.71 V the pmos is off at vcm and the nmos has 0.16 V of overdrive,
* so the nmos alone must hold the bottom plate against supply ripple: 400 ohm at wscale 1
xcn bottom to_cm vcm vssa sky130_fd_pr__nfet_01v8 w={max(0.42,8*wscale)} l=0.15
+ as={0.29*max(0.42,8*wscale)} ad={0.29*max(0.42,8*wscale)} ps={2*max(0.42,8*wscale)+0.58} pd={2*max(0.42,8*wscale)+0.58}
xcp bottom to_cm_b vcm vdda sky130_fd_pr__pfet_01v8 w={max(0.42,8*wscale)} l=0.15
+ as={0.29*max(0.42,8*wscale)} ad={0.29*max(0.42,8*wscale)} ps={2*max(0.42,8*wscale)+0.58} pd={2*max(0.42,8*wscale)+0.58}
* bottom-plate wiring
cwb bottom vssa 4f
.ends

.subckt sar_inv y a vdda vssa
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

* drives the 80 um of sampling pmos gates
.subckt sar_inv_x4 y a vdda vssa
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

.subckt sar_nor y a b vdda vssa
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpb y b m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
.ends

* unit capacitor, near the smallest mim, 9.2 fF
.subckt sar_cap1 top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

.subckt sar_cap2 top bottom
xa top bottom sar_cap1
xb top bottom sar_cap1
.ends

.subckt sar_cap4 top bottom
xa top bottom sar_cap2
xb top bottom sar_cap2
.ends

.subckt sar_cap8 top bottom
xa top bottom sar_cap4
xb top bottom sar_cap4
.ends

.subckt sar_cap16 top bottom
xa top bottom sar_cap8
xb top bottom sar_cap8
.ends

.subckt sar_cap32 top bottom
xa top bottom sar_cap16
xb top bottom sar_cap16
.ends

.subckt sar_cap64 top bottom
xa top bottom sar_cap32
xb top bottom sar_cap32
.ends
