sub-dac device voltages with the inputs at 1.05 vref and at the rails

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

* eight conversions: a lead-in, +1.05 vref and -1.05 vref as in the chain,
* each input at the rails of either sign, the same in test mode, and zero.
* the inputs move 20 ns into phi1 with 1 ns edges, behind 50 ohm a side
.param period=100n
vinp_s vinp_s 0 pwl(0 0.9 120n 0.9 121n 1.32 220n 1.32 221n 0.48 320n 0.48 321n {vdd}
+ 420n {vdd} 421n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 720n 0 721n 0.9)
vinn_s vinn_s 0 pwl(0 0.9 120n 0.9 121n 0.48 220n 0.48 221n 1.32 320n 1.32 321n 0
+ 420n 0 421n {vdd} 520n {vdd} 521n 0 620n 0 621n {vdd} 720n {vdd} 721n 0.9)
rip vinp_s vinp 50
rin vinn_s vinn 50

* codes the sub-adc gives for these inputs (d1 = 0, 3, -3, 3, -3, then 0 in
* test mode), pn alternating, 100 ps edges
vt0 t0 0 pwl(0 {vdd} 201n {vdd} 201.1n 0 301n 0 301.1n {vdd} 401n {vdd} 401.1n 0 501n 0 501.1n {vdd})
vt1 t1 0 pwl(0 {vdd} 201n {vdd} 201.1n 0 301n 0 301.1n {vdd} 401n {vdd} 401.1n 0 501n 0 501.1n {vdd})
vt2 t2 0 pwl(0 {vdd} 201n {vdd} 201.1n 0 301n 0 301.1n {vdd} 401n {vdd} 401.1n 0 501n 0 501.1n {vdd})
vt3 t3 0 pwl(0 0 101n 0 101.1n {vdd} 201n {vdd} 201.1n 0 301n 0 301.1n {vdd} 401n {vdd} 401.1n 0)
vt4 t4 0 pwl(0 0 101n 0 101.1n {vdd} 201n {vdd} 201.1n 0 301n 0 301.1n {vdd} 401n {vdd} 401.1n 0)
vt5 t5 0 pwl(0 0 101n 0 101.1n {vdd} 201n {vdd} 201.1n 0 301n 0 301.1n {vdd} 401n {vdd} 401.1n 0)
vts test 0 pwl(0 0 501n 0 501.1n {vdd} 701n {vdd} 701.1n 0)
vpn pn 0 pulse(0 {vdd} 1n 0.1n 0.1n 99.9n {2*period})

* phases as the sequencer makes them, 100 ps edges
vp1 phi1 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 47.4n {period})
vp1e phi1e 0 pulse(0 {vdd} -0.05n 0.1n 0.1n 44.9n {period})
vp2 phi2 0 pulse(0 {vdd} 49.95n 0.1n 0.1n 44.9n {period})

* the amplifier and its bias load the top plates, the sar array its outputs
xbias vdda 0 nbias pbias vcmi vcmo bias
xsub_dac vdda 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2 t0 t1 t2 t3 t4 t5 pn test resp resn sub_dac
xra vdda 0 resp resn outp outn nbias vcmo residue_amp
cop outp 0 1.6p
con outn 0 1.6p

* every accepted point is kept, so that no edge peak falls between samples
.control
set num_threads=1
save allv
tran 0.5n 800n
set filetype=binary
write dac_stress.raw
.endc
.end
