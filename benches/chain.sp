whole converter at transistor level, sequencer in d_cosim, pn running
.include $ROOT/cells/pipeline_adc.spice

* 16 lead-in conversions: the first reset after the operating point lifted vcmi
* by about 0.4 v with 22 pf on it, and the vcmi buffer took 1.5 us at ss_cold
* to pull it back
* 29 ramp samples, 35.3 lsb apart and 0.97 of vref/16, so the ramp meets
* many phases of the output rounding and many stage inputs x. 28 samples put x
* on six values only
.param period=100n nlead=16 nramp=29 nsine=32 vfs=0.7 vover=0.84 vrec=0.35
.param tramp0={nlead*period} tramp1={(nlead+nramp)*period} tsine={tramp1}
.param amplitude={0.7*10**(-1/20)} fin={3/32/period}

* the sine runs only where the corner sets sine_record
.param tover={tsine + sine_record*nsine*period}

* supply and references behind 5 ohm
vdd vdda 0 {vdd}
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

* ramp over the full scale, a sine at -1 dBFS (three whole cycles), then six
* conversions: -vrec, +1.05 vref, -vrec, +vrec, -1.05 vref, +vrec; each side behind
* 50 ohm. an in-range conversion right after each overrange one shows the recovery
* from overload, against the same input converted after an in-range one
vrampp rp vcm_s pwl(0 {-vfs/2} {tramp0} {-vfs/2} {tramp1} {vfs/2} {tramp1+1n} 0)
vrampn rn vcm_s pwl(0 {vfs/2} {tramp0} {vfs/2} {tramp1} {-vfs/2} {tramp1+1n} 0)
voverp op rp pwl(0 0 {tover} 0 {tover+1n} {-vrec/2} {tover+period} {-vrec/2}
+ {tover+period+1n} {vover/2} {tover+2*period} {vover/2} {tover+2*period+1n} {-vrec/2}
+ {tover+3*period} {-vrec/2} {tover+3*period+1n} {vrec/2} {tover+4*period} {vrec/2}
+ {tover+4*period+1n} {-vover/2} {tover+5*period} {-vover/2} {tover+5*period+1n} {vrec/2}
+ {tover+6*period} {vrec/2} {tover+6*period+1n} 0)
vovern on rn pwl(0 0 {tover} 0 {tover+1n} {vrec/2} {tover+period} {vrec/2}
+ {tover+period+1n} {-vover/2} {tover+2*period} {-vover/2} {tover+2*period+1n} {vrec/2}
+ {tover+3*period} {vrec/2} {tover+3*period+1n} {-vrec/2} {tover+4*period} {-vrec/2}
+ {tover+4*period+1n} {vover/2} {tover+5*period} {vover/2} {tover+5*period+1n} {-vrec/2}
+ {tover+6*period} {-vrec/2} {tover+6*period+1n} 0)
bsinep vinp_s op v={time >= tsine && time < tover ? amplitude/2*sin(2*pi*fin*(time-tsine)) : 0}
bsinen vinn_s on v={time >= tsine && time < tover ? -amplitude/2*sin(2*pi*fin*(time-tsine)) : 0}
rip vinp_s vinp 50
rin vinn_s vinn 50

* 200 MHz master clock with 100 ps edges, reset for the first 20 ns
* the clock stays an analog source: a digital oscillator lets the logic run ahead of a
* rejected analog step, which d_cosim cannot take back
vclk clk_a 0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)
vrst rst_a 0 pwl(0 0 20n 0 20.1n {vdd})
vtest test 0 0

* logic through explicit bridges
* one threshold, so that no input passes through the unknown state, which Verilog
* would count as a second edge
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/chain_logic.vvp"] delay=10p

abin [clk_a rst_a decision t5 t4 t3 t2 t1 t0] [clk_d rst_d dec_d t5_d t4_d t3_d t2_d t1_d t0_d] to_logic
alogic [clk_d rst_d dec_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [phi1_d phi1e_d phi2_d pn_d sample_d rst_sar_d sar_clk_d
+ up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] sequencer_logic
about [phi1_d phi1e_d phi2_d pn_d sample_d rst_sar_d sar_clk_d
+ up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [phi1 phi1e phi2 pn sar_sample sar_rst sar_clk
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] to_analog

* latches start from a known state
.ic v(x1.xsub_adc.q0)=0 v(x1.xsub_adc.q1)=0 v(x1.xsub_adc.q2)=0 v(x1.xsub_adc.q3)=0
+ v(x1.xsub_adc.q4)=0 v(x1.xsub_adc.q5)=0 v(x1.xsar_comparator.q)=0

x1 vdda 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 pn test sar_sample sar_rst sar_clk
+ up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ t0 t1 t2 t3 t4 t5 decision decisionb pipeline_adc

* stimulus values for the post-processing
vpar_tramp0 par_tramp0 0 {tramp0}
vpar_tramp1 par_tramp1 0 {tramp1}
vpar_tsine par_tsine 0 {tsine}
vpar_tover par_tover 0 {tover}
vpar_vfs par_vfs 0 {vfs}
vpar_vover par_vover 0 {vover}
vpar_vrec par_vrec 0 {vrec}
vpar_amplitude par_amplitude 0 {amplitude}
vpar_fin par_fin 0 {fin}
vpar_period par_period 0 {period}
vpar_nsine par_nsine 0 {nsine}
vpar_sine_record par_sine_record 0 {sine_record}

* device bypass and absolute tolerances of 10 uV, 100 pA and 0.1 fC take a third
* off the run time; the SAR codes move by at most one step against the defaults
.option bypass=1 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
let supply = @vdd[dc]
let tramp1 = @vpar_tramp1[dc]
let period = @vpar_period[dc]
let nsine = @vpar_nsine[dc]
let tramp0 = @vpar_tramp0[dc]
let tsine = @vpar_tsine[dc]
let tover = @vpar_tover[dc]
let vfs = @vpar_vfs[dc]
let vover = @vpar_vover[dc]
let vrec = @vpar_vrec[dc]
let amplitude = @vpar_amplitude[dc]
let fin = @vpar_fin[dc]
let sine_record = @vpar_sine_record[dc]

* a conversion is recorded about 1.1 periods after its sample
let tstop = tover + 7*period

save i(vdd) i(vrp) i(vrn) i(vcm)
tran 1n $&tstop

let power = -(supply*i(vdd) + 1.3*i(vrp) + 0.5*i(vrn) + 0.9*i(vcm))
let pmean = 1e30
meas tran pmean avg power from=200n to=$&tstop
let pmw = pmean*1e3
echo "tramp0 tramp1 tsine tover vfs vover vrec amplitude fin supply power_mw sine_record" > chain_stimulus.txt
echo "$&tramp0 $&tramp1 $&tsine $&tover $&vfs $&vover $&vrec $&amplitude $&fin $&supply $&pmw $&sine_record" >> chain_stimulus.txt
.endc
.end
