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

* the sar array is capacitive and draws no dc current
cloadp outp 0 1.6p
cloadn outn 0 1.6p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let itail = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
let rload = (v(vdda) - v(outp)) / @r.xdut.xrlp.rbody[i]
let itail_ua = itail * 1e6
let itail_rl_v = itail * rload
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
