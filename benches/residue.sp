first-stage residue transfer over the input range
.include $ROOT/cells/pipeline_adc.spice

* supplies and references
vdd vdda 0 {vdd}
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

* input ramp, 36 conversions over the full scale, then test mode at +-0.3 V
.param nconv=36 period=100n vfs=0.7
vdiff vd 0 pwl(0 {-vfs} {nconv*period} {vfs} {nconv*period+1n} 0.3 {(nconv+2)*period} 0.3
+ {(nconv+2)*period+1n} -0.3 {(nconv+4)*period} -0.3)
bip vinp_s 0 v={0.9+v(vd)/2}
bin vinn_s 0 v={0.9-v(vd)/2}
rip vinp_s vinp 50
rin vinn_s vinn 50

* phases, 100 ps edges
vp1 phi1 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 47.4n {period})
vp1e phi1e 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 44.9n {period})
vp2 phi2 0 pulse(0 {vdd} 49.95n 0.1n 0.1n 44.9n {period})
vrs sar_rst 0 pulse(0 {vdd} 44.95n 0.1n 0.1n 4.9n {period})
vpn pn 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 99.9n {2*period})
vts test 0 pwl(0 0 {nconv*period-0.1n} 0 {nconv*period} {vdd})
vzero zero 0 0

* sar array tracks in phi2 and is otherwise held, with its switches at vcm
x1 vdda 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 pn test phi2 sar_rst zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ t0 t1 t2 t3 t4 t5 decision decisionb pipeline_adc

.control
set num_threads=1
save vd t0 t1 t2 t3 t4 t5 x1.topp x1.topn pn test
tran 1n 4.0u
let ytop = v(x1.topp)-v(x1.topn)
let k = 0
echo "k vin d1 pn y test" > residue_samples.txt
while k < 40
  let tsample = k*100n + 45n
  let tread = k*100n + 96n
  let vin = 1e30
  let y = 1e30
  meas tran vin find v(vd) at=$&tsample
  meas tran y find ytop at=$&tread
  meas tran b0 find v(t0) at=$&tread
  meas tran b1 find v(t1) at=$&tread
  meas tran b2 find v(t2) at=$&tread
  meas tran b3 find v(t3) at=$&tread
  meas tran b4 find v(t4) at=$&tread
  meas tran b5 find v(t5) at=$&tread
  meas tran p find v(pn) at=$&tread
  meas tran tm find v(test) at=$&tread
  echo "$&k $&vin $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&p $&y $&tm" >> residue_samples.txt
  let k = k + 1
end
.endc
.end
