sub-dac level and pn-step errors under capacitor mismatch, referred to the input

* supplies and references behind 5 ohm, decoupled as in the top level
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

* the record starts 40 ns into a lead-in conversion, with phi1 and phi1e high,
* so the operating point has the bottom plates on the input and the top plates
* on vcmi. then d1 = -3 to 3 with the input at the centre of each sub-range
* (vin = d1*vref/4) and pn low, then pn high at d1 = 0, then 0.1 V at d1 = 0
* for the sampling gain. the input moves in phi2, while the array is off the
* bus; the code and pn move 1 ns into phi1. conversion k starts at k*100 - 40
* ns. a pn raised within one phi2 read 0.025 LSB low, because the amplifier
* had not settled and its input capacitance still moved
.param period=100n
vdiff vd 0 pwl(0 0 20n 0 20.1n -0.6 120n -0.6 120.1n -0.4 220n -0.4 220.1n -0.2
+ 320n -0.2 320.1n 0 420n 0 420.1n 0.2 520n 0.2 520.1n 0.4 620n 0.4 620.1n 0.6
+ 720n 0.6 720.1n 0 820n 0 820.1n 0.1)
bip vinp_s 0 v={0.9+v(vd)/2}
bin vinn_s 0 v={0.9-v(vd)/2}
rip vinp_s vinp 50
rin vinn_s vinn 50

* thermometer code and pn, 100 ps edges
vt0 t0 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 161n 0 161.1n {vdd})
vt1 t1 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 261n 0 261.1n {vdd})
vt2 t2 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 361n 0 361.1n {vdd})
vt3 t3 0 pwl(0 0 461n 0 461.1n {vdd} 761n {vdd} 761.1n 0)
vt4 t4 0 pwl(0 0 561n 0 561.1n {vdd} 761n {vdd} 761.1n 0)
vt5 t5 0 pwl(0 0 661n 0 661.1n {vdd} 761n {vdd} 761.1n 0)
vpn pn 0 pwl(0 0 761n 0 761.1n {vdd} 861n {vdd} 861.1n 0)
vts test 0 0

* phases as the sequencer makes them, 100 ps edges
vp1 phi1 0 pulse({vdd} 0 7.45n 0.1n 0.1n 52.4n {period})
vp1e phi1e 0 pulse({vdd} 0 4.95n 0.1n 0.1n 54.9n {period})
vp2 phi2 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 44.9n {period})

* the amplifier and its bias load the top plates, the sar array its outputs
xbias vdda 0 nbias pbias vcmi vcmo bias
xsub_dac vdda 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2 t0 t1 t2 t3 t4 t5 pn test resp resn sub_dac
xra vdda 0 resp resn outp outn nbias vcmo residue_amp
cop outp 0 1.6p
con outn 0 1.6p

.control
set num_threads=1
save resp resn vrefp vrefn vd
tran 2n 960n
let top = v(resp)-v(resn)
let vref = v(vrefp)-v(vrefn)
let referr = abs(vref - 0.8)
let lsb = 1.4/1024
let missing = 0

* residue at the end of phi2 and 10 ns earlier, and the reference there
let k = 1
while k < 10
  let tread = k*100n + 54.5n
  let tearly = k*100n + 44.5n
  let y_$&k = 1e30
  let early_$&k = 1e30
  let vr_$&k = 1e30
  meas tran y_$&k find top at=$&tread
  meas tran early_$&k find top at=$&tearly
  meas tran vr_$&k find vref at=$&tread
  if y_$&k > 1e29
    let missing = 1
  end
  if early_$&k > 1e29
    let missing = 1
  end
  if vr_$&k > 1e29
    let missing = 1
  end
  let k = k + 1
end
if missing > 0
  echo "error: a residue measure is missing"
  quit 1
end

* sampling gain from the 0.1 V step at d1 = 0
let alpha = (y_9 - y_4)/0.1
echo "alpha = $&alpha"
if alpha < 0.5
  echo "error: sampling gain $&alpha, the array did not track"
  quit 1
end

* best-fit line through the seven levels
let sum_y = 0
let sum_dy = 0
let k = 1
while k < 8
  let d = k - 4
  let sum_y = sum_y + y_$&k
  let sum_dy = sum_dy + d*y_$&k
  let k = k + 1
end
let mean_y = sum_y/7
let slope = sum_dy/28
let level_error = 0
let k = 1
while k < 8
  let d = k - 4
  let residual = (y_$&k - mean_y - slope*d)/alpha
  if abs(residual) > abs(level_error)
    let level_error = residual
  end
  let k = k + 1
end

* element and pn steps at the input: vin - d1*element + pn term
let element_step = 0.2 - slope/alpha
let pn_step = (y_8 - y_4)/alpha
let level_error_lsb = level_error/lsb
let pn_step_error_lsb = (pn_step - element_step/2)/lsb
let element_step_mv = element_step*1e3
let pn_step_mv = pn_step*1e3
echo "element_step_mv = $&element_step_mv"
echo "pn_step_mv = $&pn_step_mv"

* reference error and residue drift at the end of phi2, and the last time in
* each phi2 at which the reference was still 0.1 LSB from 0.8 V
let reference_error = 0
let drift = 0
let settling = 0
let k = 1
while k < 10
  let error = abs(vr_$&k - 0.8)
  if error > reference_error
    let reference_error = error
  end
  let change = abs(y_$&k - early_$&k)/alpha
  if change > drift
    let drift = change
  end
  let tstart = k*100n + 9.95n
  let tread = k*100n + 54.5n
  let last_$&k = 1e30
  meas tran last_$&k when referr=1.367e-4 fall=last from=$&tstart to=$&tread
  if last_$&k > 1e29
    echo "error: no reference step in phi2 of conversion $&k"
    quit 1
  end
  if last_$&k - tstart > settling
    let settling = last_$&k - tstart
  end
  let k = k + 1
end
* a reference still off at the end of phi2 counts as unsettled
if reference_error > 1.367e-4
  let settling = 1e-6
end
let reference_settling_lsb = reference_error/lsb
let reference_settling_ns = settling*1e9
let phi2_drift_lsb = drift/lsb

echo "level_error_lsb = $&level_error_lsb"
echo "pn_step_error_lsb = $&pn_step_error_lsb"
echo "reference_settling_lsb = $&reference_settling_lsb"
echo "reference_settling_ns = $&reference_settling_ns"
echo "phi2_drift_lsb = $&phi2_drift_lsb"
.endc
.end
