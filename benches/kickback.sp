sub-adc kickback into the sampled top plates, strobes on against strobes off
.include $ROOT/cells/pipeline_adc.spice
vdd vdda 0 {vdd}
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5
xdref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xdcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* input 5 mV either side of each threshold, one level a conversion after a lead-in
.param period=100n
vdiff vd 0 pwl(0 0
+ 99n 0 100n -0.505 199n -0.505 200n -0.495 299n -0.495
+ 300n -0.305 399n -0.305 400n -0.295 499n -0.295
+ 500n -0.105 599n -0.105 600n -0.095 699n -0.095
+ 700n 0.095 799n 0.095 800n 0.105 899n 0.105
+ 900n 0.295 999n 0.295 1000n 0.305 1099n 0.305
+ 1100n 0.495 1199n 0.495 1200n 0.505 1300n 0.505)
bip vinp_s 0 v={0.9+v(vd)/2}
bin vinn_s 0 v={0.9-v(vd)/2}
rip vinp_s vinp 50
rin vinn_s vinn 50

* phases; the sub-adc strobe is phi1e, or held high so the comparators never fire.
* phi1 is held to 60 ns so that the kick on the bottom plates has died away when
* the top plates are read, and what remains is charge taken before they opened
.param strobe_on=1
vp1 phi1 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 59.9n {period})
vp1e phi1e 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 44.9n {period})
vstb strobe 0 pulse({vdd} {vdd*(1-strobe_on)} 44.95n 0.1n 0.1n 54.9n {period})
vp2 phi2 0 pulse(0 {vdd} 62.45n 0.1n 0.1n 32.4n {period})
vpn pn 0 0
vts test 0 0

xbias vdda 0 nbias pbias vcmi vcmo bias
xsub_adc vdda 0 vinp vinn vrefp vrefn strobe test t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sub_adc
xsub_dac vdda 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2 t0 t1 t2 t3 t4 t5 pn test resp resn sub_dac
xra vdda 0 resp resn outp outn nbias vcmo residue_amp
cop outp 0 1.6p
con outn 0 1.6p

.control
set num_threads=1
save resp resn vd
tran 1n 1.27u
let top = v(resp)-v(resn)
let k = 1
while k < 13
  let tread = k*100n + 59.8n
  meas tran on_$&k find top at=$&tread
  let k = k + 1
end
alterparam strobe_on=0
reset
tran 1n 1.27u
let top = v(resp)-v(resn)
let worst = 0
let k = 1
while k < 13
  let tread = k*100n + 59.8n
  meas tran off find top at=$&tread
  let difference = abs(tran1.on_$&k - off)
  if difference > worst
    let worst = difference
  end
  let k = k + 1
end
let kickback_lsb = worst/(1.4/1024)
echo "kickback_lsb = $&kickback_lsb"
.endc
.end
