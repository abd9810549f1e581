residue memory on the sar top plates, alternating against steady residues
.include $ROOT/cells/pipeline_adc.spice
vdd vdda 0 {vdd}
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

xbias vdda 0 nbias pbias vcmi vcmo bias
xdcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* residue of +-0.155 V at the amplifier input in phi2, zero in phi1 as with the
* sub-dac top plates at vcmi; the steady input repeats +0.155 V, the alternating
* one swaps sign every conversion and ends positive
.param xfs=0.155 period=100n sel=1
vwin win 0 pulse(0 1 49.9n 0.2n 0.2n 49.6n {period})
vsgn sgn 0 pulse({-sel} 1 -0.1n 0.2n 0.2n {period-0.2n} {2*period})
bxp inp_s 0 v={v(vcmi) + xfs*v(win)*v(sgn)/2}
bxn inn_s 0 v={v(vcmi) - xfs*v(win)*v(sgn)/2}
rxp inp_s inp 1k
rxn inn_s inn 1k
xra vdda 0 inp inn outp outn nbias vcmo residue_amp

* sar array tracks in phi2 (50 to 95 ns), top plates shorted in cycle 9
vs sample 0 pulse(0 {vdd} 49.95n 0.1n 0.1n 44.9n {period})
vr rst 0 pulse(0 {vdd} 44.95n 0.1n 0.1n 4.9n {period})
vz z 0 0
xsar vdda 0 outp outn vrefp vrefn vcm sample rst z z z z z z z z z z z z z z z z topp topn sar_cdac

.control
set num_threads=1
save topp topn
tran 1n 700n
let vd = v(topp)-v(topn)
meas tran alternating find vd at=697n
alterparam sel=-1
reset
tran 1n 700n
let vd = v(topp)-v(topn)
meas tran steady find vd at=697n
let memory_pct = 100*abs(tran1.alternating-steady)/(2*abs(steady))
echo "memory_pct = $&memory_pct"
.endc
.end
