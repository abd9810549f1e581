residue amplifier differential gain at zero input, loaded by the tracking SAR array
* the block's own configuration lists the amplifier alone
.include $ROOT/cells/bias.spice
.include $ROOT/cells/sar_cdac.spice

vdd vdda 0 {vdd}

* references behind 5 ohm
vrefp vrefp_s 0 1.3
rrefp vrefp_s vrefp 5
vrefn vrefn_s 0 0.5
rrefn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

xbias vdda 0 nbias pbias vcmi vcmo bias
* top-level decoupling of vcmi
cdec vcmi 0 10p

* inputs at vcmi through 50 ohm; the transient steps the input by 0.15 V
vinp inp_s vcmi dc 0 ac 0.5 pwl(0 0 5n 0 5.1n 0.075)
vinn inn_s vcmi dc 0 ac -0.5 pwl(0 0 5n 0 5.1n -0.075)
rinp inp_s inp 50
rinn inn_s inn 50

xdut vdda 0 inp inn outp outn nbias vcmo residue_amp

* SAR array tracking: sample high, reset and all switch controls low
* sample starts low for 4 ns in the transient, so the sampling switch's booster is
* precharged as in operation; the ac analysis sees the array through the pmos alone
vsample sample_s 0 dc {vdd} pwl(0 0 4n 0 4.1n {vdd})
rsample sample_s sample 50
xsar vdda 0 outp outn vrefp vrefn vcm sample 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topp topn sar_cdac
* the top plates float while sample is low, and in operation they return holding about
* the output common mode of the last residue; without this they leak to 1.55 V
.ic v(topp)=1.14 v(topn)=1.14

.control
set num_threads=1
op
let output_cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&output_cm"

save v(outp) v(outn) v(topp) v(topn) i(vinp)
ac dec 20 1k 1g
let gain_diff = real(v(outp) - v(outn))
* the SAR samples its top plates, behind the sampling switches
let sampled = mag(v(topp) - v(topn))
* capacitance seen by one input with the other driven in antiphase
let input_cap = imag(i(vinp)) / (2 * pi * frequency * 0.5)
let dm_gain = -1e9
let sampled_corner_hz = -1e9
let input_cap_1mhz = -1e9
meas ac dm_gain find gain_diff at=10k
meas ac sampled_corner_hz when sampled=dm_gain/sqrt(2)
meas ac input_cap_1mhz find input_cap at=1meg
if dm_gain = -1e9
  echo "gain measure failed"
  quit 1
end
if sampled_corner_hz = -1e9
  echo "bandwidth measure failed"
  quit 1
end
if input_cap_1mhz = -1e9
  echo "input capacitance measure failed"
  quit 1
end

let bandwidth_mhz = sampled_corner_hz / 1e6
let input_cap_ff = abs(input_cap_1mhz) * 1e15
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "input_cap_ff = $&input_cap_ff"
echo "gain = $&dm_gain"

* settling of the sampled output 43 ns after an input step, in time constants
save v(topp) v(topn)
tran 0.1n 400n 0 0.1n
let top = v(topp) - v(topn)
let top_before_step = -1e9
let top_phi2_end = -1e9
let top_final = -1e9
meas tran top_before_step find top at=5n
meas tran top_phi2_end find top at=48n
meas tran top_final find top at=400n
if top_before_step = -1e9 or top_phi2_end = -1e9 or top_final = -1e9
  echo "settling measure failed"
  quit 1
end
let phi2_time_constants = ln(abs(top_final - top_before_step) / abs(top_final - top_phi2_end))
echo "phi2_time_constants = $&phi2_time_constants"
.endc
.end
