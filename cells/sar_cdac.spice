* sar capacitor array, vcm-based switching, top-plate sampling

.subckt sar_cdac vdda vssa inp inn vrefp vrefn vcm sample rst
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 topp topn

* control inverters
xis sampleb sample vdda vssa sar_inv_x4
xir rstb rst vdda vssa sar_inv

* sampling switches, bootstrapped
xsp topp inp sample sampleb vdda vssa sar_sample_switch
xsn topn inn sample sampleb vdda vssa sar_sample_switch

* top-plate short before tracking
xrn topp rst topn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the top plates sit near 1.15 V, where only the pmos conducts at ss_cold:
* about 1.6 kohm there keeps the 0.6 pF short near 1 ns
xrp topp rstb topn vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* binary groups 7 to 2, each side split into a half resting at vrefp and a
* half resting at vrefn, which together hold the charge of the group at vcm
xg7 bp7a bp7b bn7a bn7b vrefp vrefn up7 dn7 vdda vssa sar_group wscale=0.75
xg6 bp6a bp6b bn6a bn6b vrefp vrefn up6 dn6 vdda vssa sar_group wscale=0.375
xg5 bp5a bp5b bn5a bn5b vrefp vrefn up5 dn5 vdda vssa sar_group wscale=0.1875
xg4 bp4a bp4b bn4a bn4b vrefp vrefn up4 dn4 vdda vssa sar_group wscale=0.1
xg3 bp3a bp3b bn3a bn3b vrefp vrefn up3 dn3 vdda vssa sar_group wscale=0.1
xg2 bp2a bp2b bn2a bn2b vrefp vrefn up2 dn2 vdda vssa sar_group wscale=0.1

* group 1: one unit a side, both resting at vrefp
xg1 bp1 bn1 vrefp vrefn up1 dn1 vdda vssa sar_group_one

* half step: one unit switched on the p side only, from vcm
xg0 bp0 vrefp vrefn vcm up0 dn0 rst vdda vssa sar_group_half

* unit arrays, 128 a side
xc7pa topp bp7a sar_cap32
xc7pb topp bp7b sar_cap32
xc7na topn bn7a sar_cap32
xc7nb topn bn7b sar_cap32
xc6pa topp bp6a sar_cap16
xc6pb topp bp6b sar_cap16
xc6na topn bn6a sar_cap16
xc6nb topn bn6b sar_cap16
xc5pa topp bp5a sar_cap8
xc5pb topp bp5b sar_cap8
xc5na topn bn5a sar_cap8
xc5nb topn bn5b sar_cap8
xc4pa topp bp4a sar_cap4
xc4pb topp bp4b sar_cap4
xc4na topn bn4a sar_cap4
xc4nb topn bn4b sar_cap4
xc3pa topp bp3a sar_cap2
xc3pb topp bp3b sar_cap2
xc3na topn bn3a sar_cap2
xc3nb topn bn3b sar_cap2
xc2pa topp bp2a sar_cap1
xc2pb topp bp2b sar_cap1
xc2na topn bn2a sar_cap1
xc2nb topn bn2b sar_cap1
xc1p topp bp1 sar_cap1
xc1n topn bn1 sar_cap1
xc0p topp bp0 sar_cap1
* the n unit of the half step never switches
xc0n topn vcm sar_cap1

* top-plate wiring over the array
cwtp topp vssa 60f
cwtn topn vssa 60f
.ends

* up: p side to vrefp and n side to vrefn; dn: the reverse
.subckt sar_group bpa bpb bna bnb vrefp vrefn up dn vdda vssa wscale=1
xiu upb up vdda vssa sar_inv_x4
xid dnb dn vdda vssa sar_inv_x4
xpa bpa dn vrefp vrefn vdda vssa sar_leg wscale={wscale}
xpb bpb upb vrefp vrefn vdda vssa sar_leg wscale={wscale}
xna bna up vrefp vrefn vdda vssa sar_leg wscale={wscale}
xnb bnb dnb vrefp vrefn vdda vssa sar_leg wscale={wscale}
.ends

* a single unit cannot be split; both sides rest at vrefp, which leaves the
* difference as at vcm and moves the common mode by only 3 mV when one switches
.subckt sar_group_one bp bn vrefp vrefn up dn vdda vssa
xp bp dn vrefp vrefn vdda vssa sar_leg wscale=0.1
xn bn up vrefp vrefn vdda vssa sar_leg wscale=0.1
.ends

.subckt sar_group_half bp vrefp vrefn vcm up dn rst vdda vssa
xiu upb up vdda vssa sar_inv
xnor cm up dn rst vdda vssa sar_nor3
xic cmb cm vdda vssa sar_inv
* one unit: minimum devices settle 9 fF well within half a clock
xp bp upb vrefp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn bp dn vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* the booster recharges in cycle 9, so it stays up when up0 and dn0 never toggle;
* the unit floats for those 5 ns and is back at vcm long before sampling ends
* capw 4 is 35 fF, five times the gate of xcm
xb gcm vcm cm cmb vdda vssa sar_boot capw=4
* 1.6 kohm at ss_cold on one unit
xcm bp gcm vcm vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
* holds the unit when rst never toggles, so the booster is never precharged;
* 150 kohm at ss_cold, and the pmos pulls a bottom plate kicked above vcm
xcfn bp cm vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcfp bp cmb vcm vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* one bottom plate: vrefp while x is low, vrefn while x is high
.subckt sar_leg bottom x vrefp vrefn vdda vssa wscale=1
* 0.8 kohm at wscale 0.75 and ss_cold: 0.18 ns on the 32 units of group 7 in series with
* the rest, so the step settles to 9 bits in the 2.5 ns before the next comparison
xp bottom x vrefp vdda sky130_fd_pr__pfet_01v8 w={max(0.42,16*wscale)} l=0.15
+ as={0.29*max(0.42,16*wscale)} ad={0.29*max(0.42,16*wscale)} ps={2*max(0.42,16*wscale)+0.58} pd={2*max(0.42,16*wscale)+0.58}
* vrefn is 0.5 V, so the nmos has full drive at a third of the width
xn bottom x vrefn vssa sky130_fd_pr__nfet_01v8 w={max(0.42,6*wscale)} l=0.15
+ as={0.29*max(0.42,6*wscale)} ad={0.29*max(0.42,6*wscale)} ps={2*max(0.42,6*wscale)+0.58} pd={2*max(0.42,6*wscale)+0.58}
* bottom-plate wiring
cwb bottom vssa 2f
.ends

* top-plate sampling switch; its gate follows the input, so the injected
* charge does not depend on the residue
.subckt sar_sample_switch top input sample sampleb vdda vssa
* capw 6 is 75 fF, six times the switch gate
xb gate input sample sampleb vdda vssa sar_boot capw=6
* about 250 ohm at ss_cold beside the 3.2 kohm amplifier load
xn top gate input vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* the pmos carries the array when sample is held high from power-up, as in a .op
* or .ac, where the booster has never been precharged: 1.3 kohm at tt
xp top sampleb input vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends

* bootstrapped gate drive: gate = input + about 0.85 vdda while on is high.
* no device sees more than vdda, because the capacitor only ever holds vdda
.subckt sar_boot gate input on onb vdda vssa capw=6
* capacitor precharge to vdda while the gate is low; the wells ride on top.
* 1 um refills the capacitor well within the 5 ns of cycle 9
xchg top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* raises the gate in about 0.2 ns
xtg gate hold top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* empties and fills the capacitor bottom in about 0.2 ns
xb0 bottom onb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbi bottom gate input vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* onb delayed by about 0.4 ns at ff_cold: a minimum inverter into a 4 x 4 um
* mim, then a minimum inverter for xbl and xgp. the delay is short because xbi
* draws on the amplifier output while xbl holds the bottom: with 7 x 7 um the
* amplifier settled 7.00 time constants in phi2 at ss_hot, against 7.38 before
xd1 late onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2 late onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
xdc late vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd3 onb_late late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd4 onb_late late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42

* holds the capacitor bottom at vssa after on rises, until the gate has taken
* its charge and xbi conducts; released at once, the bottom fell to -0.37 V
* and took hold and xh1 with it. twice the main devices, so it holds the bottom
* against xbi
xbl bottom onb_late vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gate pull-down, cascoded against the boosted gate. xgp holds the cascode
* source at vdda while on and for the delay after on falls, so the gate first
* drops with the capacitor bottom; pulled down at once, the source left xgc
* under the boosted gate, 2.2 V at full scale
xgc gate vdda mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum, so that xgp holds the source against it for the delay
xg0 mid onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* as wide as the main devices, to hold mid against the minimum xg0 for the delay
xgp mid onb_late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the gate node is kicked below vssa at turn-on and the cascode source follows
* it through xgc; a small mim on the source holds both
xgm mid vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gate of xtg: vdda while off, the capacitor bottom while on; smallest devices,
* as they drive only that gate. hold carries no mim, unlike the sub-dac's: one
* slowed xtg, so the gate had not taken its charge when xbl let the bottom go,
* and the bottom and hold fell to -0.17 V at tt
xh1 hold on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xh2 hold on bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xh3 hold gate bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* boost capacitor, five to six times the switch gates it drives
xc top bottom sky130_fd_pr__cap_mim_m3_1 w={capw} l={capw}
.ends

.subckt sar_inv y a vdda vssa
* minimum inverter for control lines with a few fF of load, p twice n
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.42 pd=2.42
.ends

* sets the sampling instant of both top plates
.subckt sar_inv_x4 y a vdda vssa
* four times the minimum, for the wide switch and leg gates
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

.subckt sar_nor3 y a b c vdda vssa
* minimum gate; the series pmos are widened for an even pull-up
xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnc y c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpa m1 a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpb m2 b m1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpc y c m2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
.ends

* unit capacitor, near the smallest mim, 9.2 fF
.subckt sar_cap1 top bottom
* smallest mim that Magic draws, so 128 units stay near 1.2 pF a side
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
