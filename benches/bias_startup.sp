bias start-up after a slow and a fast supply ramp, with the residue amplifier as load

.param ramp=10u clamp=0 kick=0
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
xdcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* sub-dac top plates, 19 pF a side, on vcmi through their reset switches in phi1
* (45 ns of each 100 ns conversion); their bottom plates sit on the low-impedance input
vphi1 phi1 0 pulse(0 1 0 0.1n 0.1n 44.8n 100n)
stop vcmi tops phi1 0 topswitch
.model topswitch sw vt=0.5 vh=0.1 ron=20 roff=1g
ctops tops 0 38p
* charge for 30 mV on 48 pF, drawn at the start of a phi1 at 3 us and returned at 4 us
ikick vcmi 0 pwl(0 0 3u 0 3.0001u {kick} 3.0011u {kick} 3.0012u 0 4u 0 4.0001u {-kick} 4.0011u {-kick} 4.0012u 0)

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

* vcmi recovery, one conversion after each kick, as a share of the kick
alterparam clamp=0
alterparam kick=1.44m
reset
save v(vcmi)
tran 0.1n 4.2u 2.9u 0.1n
let drop_base = 1e30
let drop_peak = 1e30
let drop_left = 1e30
let rise_base = 1e30
let rise_peak = 1e30
let rise_left = 1e30
meas tran drop_base find v(vcmi) at=2.99u
meas tran drop_peak find v(vcmi) at=3.0012u
meas tran drop_left find v(vcmi) at=3.1u
meas tran rise_base find v(vcmi) at=3.99u
meas tran rise_peak find v(vcmi) at=4.0012u
meas tran rise_left find v(vcmi) at=4.1u
if drop_left > 1e29 or rise_left > 1e29 or drop_peak > 1e29 or rise_peak > 1e29
  echo "vcmi recovery measure failed"
  quit 1
end
let drop_kick_mv = (drop_base - drop_peak) * 1e3
let drop_pct = 100 * abs(drop_left - drop_base) / abs(drop_peak - drop_base)
let rise_pct = 100 * abs(rise_left - rise_base) / abs(rise_peak - rise_base)
let vcmi_recovery_pct = drop_pct
if rise_pct > drop_pct
  let vcmi_recovery_pct = rise_pct
end
echo "vcmi_kick_mv = $&drop_kick_mv"
echo "vcmi_recovery_pct = $&vcmi_recovery_pct"
.endc
.end
