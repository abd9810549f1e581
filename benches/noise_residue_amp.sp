residue amplifier noise referred to its input, estimate from .noise
* the amplifier settles in phi2 into the tracking sar array, a continuous-time
* state, so .noise at its operating point is the estimate; ngspice has no
* periodic noise analysis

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

* inputs at vcmi; the 50 ohm are kept silent so that only the amplifier,
* its bias, cmfb and the sar array's switches are counted
vinp inp_s vcmi dc 0 ac 0.5
vinn inn_s vcmi dc 0 ac -0.5
rinp inp_s inp 50 noisy=0
rinn inn_s inn 50 noisy=0

xdut vdda 0 inp inn outp outn nbias vcmo residue_amp

* sar array tracking through its sampling switches
vsample sample_s 0 dc {vdd}
rsample sample_s sample 50
xsar vdda 0 outp outn vrefp vrefn vcm sample 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topp topn sar_cdac

.options sparse

.control
set num_threads=1
save v(topp) v(topn)
ac dec 10 1k 100k
let gain_top = mag(v(topp) - v(topn))
let gain = -1e9
meas ac gain find gain_top at=10k
if gain = -1e9
  echo "gain measure failed"
  quit 1
end

* noise on the sar top plates, which is what the sar samples, from 1 khz to
* 10 ghz. the sampling switches' own noise is the sar kT/C and is taken out;
* at the operating point their booster is not precharged and the pmos carries
* the array, which gives the same 28 mhz corner as the transient settling
save all
noise v(topp,topn) vinp dec 20 1k 10g 1
setplot noise2
let switches = onoise_total.m.xsar.xsp.xp.msky130_fd_pr__pfet_01v8^2
let switches = switches + onoise_total.m.xsar.xsn.xp.msky130_fd_pr__pfet_01v8^2
let switches = switches + onoise_total.m.xsar.xsp.xn.msky130_fd_pr__nfet_01v8^2
let switches = switches + onoise_total.m.xsar.xsn.xn.msky130_fd_pr__nfet_01v8^2
let amplifier_uv = sqrt(onoise_total^2 - switches)*1e6
let switches_uv = sqrt(switches)*1e6
let ra_noise_uv = amplifier_uv/ac1.gain
echo "ra_noise_output_uv = $&amplifier_uv"
echo "ra_noise_switches_uv = $&switches_uv"
echo "ra_noise_uv = $&ra_noise_uv"
.endc
.end
