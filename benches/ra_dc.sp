residue amplifier dc transfer over the residue range, with its bias

vdd vdda 0 {vdd}

xbias vdda 0 nbias pbias vcmi vcmo bias
* top-level decoupling of vcmi
cdec vcmi 0 10p

* differential input about vcmi through 50 ohm a side
vdiff diff 0 dc 0
bip inp_s vcmi v={v(diff) / 2}
bin inn_s vcmi v={-v(diff) / 2}
rinp inp_s inp 50
rinn inn_s inn 50

xdut vdda 0 inp inn outp outn nbias vcmo residue_amp

* replicas of the amplifier's load and current-sense resistors give their value at the
* corner; the testbench reads currents as drops across the amplifier's own resistors
vrj rj 0 0.02
xrj rj 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.8
vrk rk 0 0.02
xrk rk 0 0 sky130_fd_pr__res_high_po w=5.73 l=3.6
vrl rl 0 0.6
xrl1 rl rlm 0 sky130_fd_pr__res_high_po w=2.85 l=11.3
xrl2 rlm 0 0 sky130_fd_pr__res_high_po w=2.85 l=11.3

* the sar array is capacitive and draws no dc current
cloadp outp 0 1.6p
cloadn outn 0 1.6p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let rj_ohm = 0.02 / -i(vrj)
let rk_ohm = 0.02 / -i(vrk)
let rl_ohm = 0.6 / -i(vrl)
let source_p = (v(vdda) - v(xdut.injp)) / rj_ohm
let source_n = (v(vdda) - v(xdut.injn)) / rj_ohm
let sink_p = v(xdut.sinkp) / rk_ohm
let sink_n = v(xdut.sinkn) / rk_ohm
* the pair's drain currents by the current law at each output; the sense resistors
* carry equal and opposite currents between the outputs, which cancel
let load_p = (v(vdda) - v(outp)) / rl_ohm
let load_n = (v(vdda) - v(outn)) / rl_ohm
let itail = load_p + load_n + source_p + source_n - sink_p - sink_n
let itail_ua = itail * 1e6
let itail_rl_v = itail * rl_ohm
echo "itail_ua = $&itail_ua"
echo "itail_rl_v = $&itail_rl_v"

save v(outp) v(outn)
dc vdiff -0.17 0.17 0.002
let out = v(outp) - v(outn)
let out_zero = 1e30
let out_plus = 1e30
let out_minus = 1e30
meas dc out_zero find out at=0
meas dc out_plus find out at=0.002
meas dc out_minus find out at=-0.002
if out_zero > 1e29 or out_plus > 1e29 or out_minus > 1e29
  echo "zero-input measure failed"
  quit 1
end
let gain_zero = (out_plus - out_minus) / 0.004
let offset_mv = out_zero * 1e3
echo "gain_zero = $&gain_zero"
echo "offset_mv = $&offset_mv"
wrdata ra_dc.txt out
.endc
.end
