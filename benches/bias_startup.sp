bias start-up after a slow and a fast supply ramp, with the residue amplifier as load

.param ramp=10u clamp=0
vdd vdda_s 0 pwl(0 0 100n 0 {100n + ramp} {vdd})
rdd vdda_s vdda 1

xbias vdda 0 nbias pbias vcmi vcmo bias

* The core also starts from the ramp alone, so a third run holds nbias at
* ground through the ramp and releases it at 1.1 us: only the start-up
* circuit can then turn the core on.
vclamp clamp_s 0 pwl(0 {clamp * vdd} 1.1u {clamp * vdd} 1.101u 0)
rclamp clamp_s clamp 50
xclamp nbias clamp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* top-level decoupling of vcmi
cdec vcmi 0 10p

* inputs at vcmi through 50 ohm, outputs into the SAR array capacitance
rinp vcmi inp 50
rinn vcmi inn 50
xdut vdda 0 inp inn outp outn nbias vcmo residue_amp
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) @m.xbias.xref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsinj.msky130_fd_pr__nfet_01v8[id]

* 10 us ramp from 0.1 us, then 20 us held
tran 20n 30.1u 0 20n
let core = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id]
let start = @m.xbias.xsinj.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdda)
wrdata bias_startup_slow.txt core start supply

* 10 ns ramp from 0.1 us, then 10 us held
alterparam ramp=10n
reset
save v(vdda) @m.xbias.xref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsinj.msky130_fd_pr__nfet_01v8[id]
tran 1n 10.11u 0 5n
let core = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id]
let start = @m.xbias.xsinj.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdda)
wrdata bias_startup_fast.txt core start supply

* fast ramp with the core held off until 1.1 us
alterparam clamp=1
reset
save v(vdda) @m.xbias.xref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsinj.msky130_fd_pr__nfet_01v8[id]
tran 1n 7.1u 0 5n
let core = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id]
let start = @m.xbias.xsinj.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdda)
wrdata bias_startup_release.txt core start supply
.endc
.end
