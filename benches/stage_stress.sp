stage device voltages as the top level connects the stage, input from full scale to the rails
.include $ROOT/cells/pipeline_adc.spice

* supply and references behind 5 ohm
vdd vdda 0 {vdd}
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

* ten lead-in conversions at zero while vcmi recovers from the operating point
* (chain note), then groups of four conversions, +a -a +a 0, at differential
* levels a of full scale (0.7 V), 1.05 vref (0.84 V), 1.1, 1.45 V and the rails
* (1.8 V, one side at vdda and the other at 0). the zero after each group is
* the period in which the sar converts the last residue of the group. the
* input moves 1 ns into a period, 31 ns before phi1 rises, behind 50 ohm a side
.param period=100n nlead=10
.param a1=0.7 a2=0.84 a3=1.1 a4=1.45 a5=1.8
.param t1={nlead*period} t2={t1+4*period} t3={t2+4*period} t4={t3+4*period}
.param t5={t4+4*period} tend={t5+4*period}
bdiff vd 0 v={time < t1 ? 0 :
+ (time < t2 ? a1*pos(floor((time-t1)/period)) :
+ (time < t3 ? a2*pos(floor((time-t2)/period)) :
+ (time < t4 ? a3*pos(floor((time-t3)/period)) :
+ (time < t5 ? a4*pos(floor((time-t4)/period)) :
+ (time < tend ? a5*pos(floor((time-t5)/period)) : 0)))))}
.func pos(k) {k == 0 ? 1 : (k == 1 ? -1 : (k == 2 ? 1 : 0))}
* 1 ns edges on the level steps
rvd vd vds 1k
cvd vds 0 0.5p
bip vinp_s 0 v={0.9 + v(vds)/2}
bin vinn_s 0 v={0.9 - v(vds)/2}
rip vinp_s vinp 50
rin vinn_s vinn 50

* 200 MHz master clock with 100 ps edges, reset for the first 20 ns
vclk clk_a 0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)
vrst rst_a 0 pwl(0 0 20n 0 20.1n {vdd})
vtest test_d 0 0

* the sequencer as in the chain; its outputs reach the stage through buf_2
* cells, as from the digital block
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/chain_logic.vvp"] delay=10p

abin [clk_a rst_a decision t5 t4 t3 t2 t1 t0] [clk_d rst_d dec_d t5_d t4_d t3_d t2_d t1_d t0_d] to_logic
alogic [clk_d rst_d dec_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [phi1_d phi1e_d phi2_d pn_d sample_d rst_sar_d sar_clk_d
+ up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] sequencer_logic
about [phi1_d phi1e_d phi2_d pn_d sample_d rst_sar_d sar_clk_d
+ up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [phi1_a phi1e_a phi2_a pn_a sample_a rst_sar_a sar_clk_a
+ up7_a up6_a up5_a up4_a up3_a up2_a up1_a up0_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a] to_analog

xbphi1 phi1_a 0 0 vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbphi1e phi1e_a 0 0 vdda vdda phi1e sky130_fd_sc_hd__buf_2
xbphi2 phi2_a 0 0 vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbpn pn_a 0 0 vdda vdda pn sky130_fd_sc_hd__buf_2
xbtest test_d 0 0 vdda vdda test sky130_fd_sc_hd__buf_2
xbsample sample_a 0 0 vdda vdda sar_sample sky130_fd_sc_hd__buf_2
xbrst rst_sar_a 0 0 vdda vdda sar_rst sky130_fd_sc_hd__buf_2
xbclk sar_clk_a 0 0 vdda vdda sar_clk sky130_fd_sc_hd__buf_2
xbup7 up7_a 0 0 vdda vdda up7 sky130_fd_sc_hd__buf_2
xbup6 up6_a 0 0 vdda vdda up6 sky130_fd_sc_hd__buf_2
xbup5 up5_a 0 0 vdda vdda up5 sky130_fd_sc_hd__buf_2
xbup4 up4_a 0 0 vdda vdda up4 sky130_fd_sc_hd__buf_2
xbup3 up3_a 0 0 vdda vdda up3 sky130_fd_sc_hd__buf_2
xbup2 up2_a 0 0 vdda vdda up2 sky130_fd_sc_hd__buf_2
xbup1 up1_a 0 0 vdda vdda up1 sky130_fd_sc_hd__buf_2
xbup0 up0_a 0 0 vdda vdda up0 sky130_fd_sc_hd__buf_2
xbdn7 dn7_a 0 0 vdda vdda dn7 sky130_fd_sc_hd__buf_2
xbdn6 dn6_a 0 0 vdda vdda dn6 sky130_fd_sc_hd__buf_2
xbdn5 dn5_a 0 0 vdda vdda dn5 sky130_fd_sc_hd__buf_2
xbdn4 dn4_a 0 0 vdda vdda dn4 sky130_fd_sc_hd__buf_2
xbdn3 dn3_a 0 0 vdda vdda dn3 sky130_fd_sc_hd__buf_2
xbdn2 dn2_a 0 0 vdda vdda dn2 sky130_fd_sc_hd__buf_2
xbdn1 dn1_a 0 0 vdda vdda dn1 sky130_fd_sc_hd__buf_2
xbdn0 dn0_a 0 0 vdda vdda dn0 sky130_fd_sc_hd__buf_2

* the sub-adc decisions go to the sub-dac inside the stage and to the digital
* block, a buf_2 input and 20 fF of wiring each; the sar decision likewise
xlt0 t0 0 0 vdda vdda lt0 sky130_fd_sc_hd__buf_2
xlt1 t1 0 0 vdda vdda lt1 sky130_fd_sc_hd__buf_2
xlt2 t2 0 0 vdda vdda lt2 sky130_fd_sc_hd__buf_2
xlt3 t3 0 0 vdda vdda lt3 sky130_fd_sc_hd__buf_2
xlt4 t4 0 0 vdda vdda lt4 sky130_fd_sc_hd__buf_2
xlt5 t5 0 0 vdda vdda lt5 sky130_fd_sc_hd__buf_2
xldec decision 0 0 vdda vdda ldec sky130_fd_sc_hd__buf_2
cwt0 t0 0 20f
cwt1 t1 0 20f
cwt2 t2 0 20f
cwt3 t3 0 20f
cwt4 t4 0 20f
cwt5 t5 0 20f
cwdec decision 0 20f

* latches start from a known state
.ic v(x1.xsub_adc.q0)=0 v(x1.xsub_adc.q1)=0 v(x1.xsub_adc.q2)=0 v(x1.xsub_adc.q3)=0
+ v(x1.xsub_adc.q4)=0 v(x1.xsub_adc.q5)=0 v(x1.xsar_comparator.q)=0

x1 vdda 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 pn test sar_sample sar_rst sar_clk
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ t0 t1 t2 t3 t4 t5 decision decisionb pipeline_adc

* group start times for the post-processing
vpar_t1 par_t1 0 {t1}
vpar_tend par_tend 0 {tend}
vpar_period par_period 0 {period}

* gear integration: with the trapezoidal rule Icarus saw time go back at ss_cold
* (an analog step rejected after a logic event), which voids the run, and the
* chain's looser tolerances rang by 0.15 V on the logic edges
.option method=gear

* every accepted point after the lead-in is kept, so that no edge peak falls
* between samples
.control
set num_threads=1
let t1 = @vpar_t1[dc]
let tend = @vpar_tend[dc]
let tstart = t1 - 1n
save allv
tran 0.5n $&tend $&tstart
set filetype=binary
write stage_stress.raw
.endc
.end
