Sub-DAC
=======

The sub-DAC is the first stage's sampling network and residue generator. Each
side has 16 units of 24 x 24 um MIM (1.17 pF at tt), instantiated one by one,
so a side holds about 19.6 pF with its wiring. Six thermometer elements of two
units follow t0 to t5, one unit carries the PN, and three units go to vcm in
phi2. The input is sampled on the bottom plates while the top plates sit at
vcmi, and the top plates open first (phi1e), so the sample is fixed when they
open and does not depend on the later opening of the bottom-plate switches.

Array a (top plate resp) samples vinn and array b (top plate resn) samples
vinp. In phi2 an element of array b goes to vrefp when its t is high and to
vrefn otherwise, array a the other way round, and the PN unit of array b goes
to vrefn when pn is high. The top plates then carry

    resp - resn = alpha (vin - d1 Vref/4 + pn Vref/16)

with d1 = t0 + ... + t5 - 3, so resp drives the amplifier's inp. The sampling
gain alpha = C_array / (C_array + C_top) is 0.985 at tt with the amplifier as
load (sub_dac_mismatch), against about 0.9 with the 75 fF units of the first
cut. The stage gain beta1 fitted on the chain ramp rose by 11 to 15%, more
than the 5% the plan expected: from 3.81 to 4.27 at tt, 3.65 to 4.06 at
ss_hot, 4.04 to 4.53 at ss_cold and 3.98 to 4.56 at ff_cold. The largest ramp
residue rose from 0.729 to 0.787 of the SAR range at tt, from 0.744 to 0.826
at ss_cold and from 0.760 to 0.854 at ff_cold.

=============  =========  ================================================
port           direction  function
=============  =========  ================================================
vdda, vssa     supply     1.8 V analog supply
vinp, vinn     input      stage input, common mode vcm
vrefp, vrefn   input      1.3 V and 0.5 V
vcm            input      0.9 V, for the zero units and test mode
vcmi           input      top-plate level, the amplifier's input common mode
phi1           input      bottom plates track the input while high
phi1e          input      top plates at vcmi while high; falls 2.5 ns before phi1
phi2           input      bottom plates to the references while high
t0 .. t5       input      sub-ADC thermometer code
pn             input      PN bit, high for +1
test           input      bottom plates sample vcm instead of the input
resp, resn     output     residue on the top plates, to the amplifier
=============  =========  ================================================

Sizes
-----

Every switch scales with the array. The widths below are per side. The
switches and their boosters are described in Mid-rail switches.

=============================  ============================  ==============================================
device                         size                          reason
=============================  ============================  ==============================================
unit capacitor                 24 x 24 um MIM                level and PN-step matching, see Matching
input mux                      72 um NMOS, boosted           14 to 22 ohm at ss_cold and ss_hot
sampling gate                  9 um NMOS per two units       110 to 170 ohm at ss_cold and ss_hot
power-up PMOS                  16 um (mux), 2 um per two     the first phi1 after power-up, before the
                               units (gates)                 boosters have been precharged
bus to vcm                     8 um NMOS, boosted by xbz     the bus rests at vcm in phi2 and in test mode
bus keeper                     2 um NMOS on muxb             holds the bus between phi1 and phi2
zero switch                    6 um NMOS, boosted            258 ohm at ss_cold, 325 ohm at ss_hot
reference switches             24 um PMOS to vrefp, 8 um     about 1 ns on two units at ss_cold
                               NMOS to vrefn, per two units
top-plate reset                160 um PMOS                   330 ohm at ss_cold, 6.5 ns on 19.6 pF
top-plate driver               last stage 4 um NMOS, 32 um   opens the reset before the sub-ADC strobe,
                               PMOS                          closes it after the boosters
top-plate wiring               100 fF                        estimate for the 16-unit array
bus wiring                     60 fF                         estimate across nine bottom-plate groups
bottom-plate wiring            40 fF per two units           estimate, plates and their connections
=============================  ============================  ==============================================

From 0.45 V to 1.35 V the switch path from an input pin to an element's
bottom plate measures 128 to 152 ohm at ss_cold and 171 to 193 ohm at ss_hot,
both at 1.71 V, of which 14 to 22 ohm is the input mux. Its time constant, the
mux on the whole side plus the sampling gate on its element, is 0.55 to 0.65
ns at ss_cold and 0.75 to 0.85 ns at ss_hot, under the 1 ns that keeps the
signal dependence of the path below -70 dB of distortion at 1 MHz. The 50 ohm
source and the top-plate reset add about 1 ns and 6.5 ns at ss_cold, both
linear. These resistances come from a scratch testbench with a DC load current
of 100 uA on the cell (not kept in the project), with vcmi held at 1.12 V; the
table in Mid-rail switches gives every corner.

The top-plate reset is a PMOS alone. vcmi sits at 1.12 V at ss_cold, where an
NMOS of reasonable size does not conduct, and the NMOS of the first cut saw
2.0 V from gate to drain when a residue lifted its top plate past vdda (see
Design failures). With 330 ohm on 19.6 pF at ss_cold, phi1e lasts 6.9 time
constants, so 0.1% of the previous residue is left when the top plate opens,
0.12 LSB after a residue of 0.17 V. At the other corners the reset is 75 to
118 ohm and the remainder is negligible.

The reference decoupling of the top level stays at 20 pF across vrefp and
vrefn. With the references behind 5 ohm, the reference difference at the end
of phi2 is within 0.002 LSB of 0.8 V at every corner (sub_dac_mismatch,
reference_settling_lsb), and the residue moves by less than 0.01 LSB over
the last 10 ns of phi2 (phi2_drift_lsb, printed at tt).

The vcmi decoupling is 22 pF (12 MIMs of 30 x 30 um). The vcmi buffer in the
bias is compensated for about 10 pF. A larger decoupling slows the recovery of
vcmi after an overrange conversion, and with 86 pF the chain's overload error
was 1.26 LSB at ss_cold (chain note). With 22 pF the booster of the array-a
bus switch (xbsa, device xh2) reached 1.9524 V from gate to source in
dac_stress at ff_cold, with the inputs at the rails, in an earlier revision.
That figure falls only slowly with the decoupling: 1.9506, 1.9500, 1.9496 and
1.9487 V with 29, 43, 86 and 173 pF (scratch copies of the ff_cold dac_stress
deck, schematic), so the margin is the booster's. dac_stress gives 1.9499 V
at ff_cold in the clean-clone CI run of 1c0b063 (extracted amplifier core). The first conversion
after a testbench's operating point moves the charge of the floating top
plates into vcmi (see Design failures), so the chain testbench converts only
after 16 lead-in conversions. The figures under Results were taken with 173 pF
at vcmi. With 22 pF, residue gives 0.167 LSB at tt and 0.227 LSB at ss_cold,
and kickback 0.011 LSB at tt and 0.040 LSB at ss_cold; the chain note gives
the chain figures.

Matching
--------

Each unit is a separate instance, because copies made with m share one
mismatch draw. Two figures hold the matching, both referred to the input in
10-bit LSB (1.367 mV):

- level_error_lsb: the largest error of the seven levels (d1 = -3 to 3)
  against their best-fit line, printed as the signed value of the largest
  magnitude;
- pn_step_error_lsb: the PN unit's step less half the mean element step.
  Calibration scales the stage gain by this error, which shows as a sawtooth
  at the sub-range ends.

The testbench (sub_dac_mismatch) starts 40 ns into a lead-in conversion with
phi1 and phi1e high, so its operating point has the bottom plates on the input
and the top plates on vcmi. It then samples the input at the centre of each
sub-range (vin = d1 Vref/4) with pn low, then pn high at d1 = 0, then 0.1 V at
d1 = 0 to measure alpha, and reads each residue at the end of phi2. Raising pn
within one phi2 would save a conversion, but that reading came out 0.025 LSB
low, because the amplifier had not settled and its input capacitance still
moved. The sub-DAC has its real switches and real-edged
phases and is loaded by the residue amplifier and its bias, with the SAR
array's 1.6 pF a side on the amplifier outputs. The residue is read on the
top plates at the end of phi2, so the amplifier's own nonlinearity does not
enter. Without mismatch it gives 0.0004 LSB and -0.003 LSB at tt, which is
the testbench's own resolution.

The kit's mismatch term for cap_mim_m3_1 is sw_mm_cmim / sqrt(w l), with
sw_mm_cmim = 4.7e-3 and w and l in um. A scratch run of 200 separate 6 x 6 um
instances and 100 separate 24 x 24 um instances at tt with the mismatch switch
on gave 75.6 fF with a sigma of 0.080% and 1.166 pF with a sigma of 0.019%.
The plan, section Blocks, takes 2.8%/sqrt(area), six times the kit's term, and
sized the unit for 0.12%. With the kit's term the 24 x 24 um unit has about
six times the margin the plan expected.
The units stay at 24 x 24 um all the same, because the sampling kT/C needs
the capacitance. The first array, 16 units of 75 fF a side, gave 71 uV rms at
tt against the 23 uV of the plan's budget, and this one gives 14.7 uV (see
the noise note).

Results
-------

The figures are from the `make check` run on a clean clone of this revision
(its spec/values.csv). The sub-DAC is its schematic with estimated wire loads;
the residue, kickback, memory and chain rows also carry the extracted residue
amplifier core. The mismatch rows run 30 samples at tt.

==========================================  =========  ===================================
figure                                      limit      value
==========================================  =========  ===================================
level_error_lsb, mean and 3 sigma, 30       ±0.5 LSB   -0.051 to 0.044
samples at tt
pn_step_error_lsb, mean and 3 sigma, 30     ±0.5 LSB   -0.025 to 0.030
samples at tt
reference_settling_ns                       44.9 ns    5.23 (tt), 6.76 (ss_hot),
                                                       7.53 (ss_cold), 4.33 (ff_cold)
max_device_v (dac_stress)                   1.95 V     1.879 (tt), 1.840 (ss_hot),
                                                       1.791 (ss_cold), 1.950 (ff_cold)
residue.inverse_error_lsb                   0.5 LSB    0.168 (tt), 0.132 (ss_hot),
                                                       0.209 (ss_cold), 0.209 (ff_cold)
kickback.kickback_lsb                       0.1 LSB    0.012 (tt), 0.009 (ss_hot),
                                                       0.043 (ss_cold), 0.032 (ff_cold)
ra_memory.memory_pct                        0.05%      0.0009 (tt), 0.0006 (ss_hot),
                                                       0.00002 (ss_cold), 0.0007 (ff_cold)
chain.sndr_db                               56 dB      60.00 (tt)
chain.ramp_error_lsb                        1 LSB      0.626 (tt), 0.634 (ss_hot),
                                                       0.695 (ss_cold), 0.558 (ff_cold)
chain.power_mw                              2.5 mW     2.116 (tt)
chain.ra_peak_fraction                      0.95       0.705 (tt), 0.650 (ss_hot),
                                                       0.756 (ss_cold), 0.752 (ff_cold)
==========================================  =========  ===================================

The device stress at ff_cold meets its row by 0.1 mV, and exceeds it at the
1.89 V crossings (crossing note).

In the runs that sized it, the reference settled to 0.1 LSB within 7.6 ns of the start of phi2, and its
difference at the end of phi2 is within 0.0002 LSB of 0.8 V at every corner
(reference_settling_lsb). With the 75 fF array the chain gave 58.6 dB, ramp
errors of 0.84, 0.92 and 0.86 LSB (tt, ss_hot, ss_cold) and 1.46 mW at tt, and
the kickback was 0.010 to 0.017 LSB. The chain prints no SNDR away from tt,
because its sine record runs at tt only. ra_memory was run at tt only; its
testbench has no sub-DAC.

A sample of sub_dac_mismatch takes 9.9 to 12.5 s of ngspice CPU at tt on this
host under the load of three parallel runs (364 s of CPU for the 31 runs of
`--samples 30`, 11.7 s a run with signoff's own handling), and dac_stress
about 10 s of ngspice and 1.7 s of Tcl post-processing a corner. The CPU time
of a run on this shared host moved by up to 40% with the load of other jobs,
so a quiet host is needed to time the 10 s limit of a mismatch sample.

Design failures
---------------

The residue testbench at ss_cold gave an inverse-fit error of 23.8 LSB in the
first cut (`signoff sim signoff/pipeline_adc.toml residue --corner ss_cold`),
against 0.28 at tt. At ss, -40 C and 1.71 V a transmission gate does not
conduct near mid-rail, so the bottom plates did not track the input. The fix
is in Mid-rail switches.

With the 24 x 24 um units and a 48 um input mux with 7 um sampling gates, the
switch path measured 30 to 43 ohm in the mux and 176 to 211 ohm in all at
ss_cold, a time constant of 1.25 ns at mid-rail (scratch testbench). The mux
became 72 um and the gates 9 um, which gives 0.65 ns at ss_cold and 0.85 ns
at ss_hot at worst.

The device stress testbench (dac_stress) gave 2.35 V at ff_cold on the first
sized cut. Its failures and their fixes are listed in Mid-rail switches,
Design failures. The last of them, the top-plate NMOS, gave 2.0 V from gate
to drain at ss_hot: with vinp at vdda and vinn at vssa the residue lifts resp
past vdda (with d1 = 3 the top plate of array a rises by about 0.6 V above
vcmi), and that NMOS holds its gate at vssa in phi2. The reset is now a PMOS
alone, whose gate sits at vdda in phi2. The amplifier's input devices see the
same top plate, and their stress was not checked here.

The residue testbench then gave 1.34 LSB at ss_hot (`signoff sim
signoff/pipeline_adc.toml residue --corner ss_hot`). The testbench starts its
phases mid-edge at t = 0, so the operating point is solved with phi1e at half
the supply. With the NMOS gone no reset switch conducted there, and the
floating top plates settled at 1.59 V against vcmi at 1.36 V. The first phi1
shared that charge with the 40 pF of vcmi and lifted vcmi by 100 mV, and the
bias drained it over more than 4 us (1.464 V falling to 1.380 V over the 40
conversions), so the amplifier's input common mode drifted through the whole
ramp. With 10 pF of vcmi decoupling the error was 2.73 LSB. The first stage of
the top-plate driver now switches near 0.65 V, so the reset conducts at the
operating point, the top plates start at vcmi and vcmi moves by under 2 mV.
The error is 0.120 LSB. A first version of that stage with a weak PMOS
delayed the opening of the reset to 0.67 ns after phi1e at ss_cold, past the
sub-ADC strobe at 0.53 ns, and was replaced by one with a strong NMOS.

The chain testbench at tt then gave 51.1 dB and a ramp error of 1.67 LSB with
40 pF at vcmi (`signoff sim signoff/pipeline_adc.toml chain --corner tt`). Its
logic bridges hold every phase at half the supply at the operating point, and
the first conversions move the bottom plates from there to the input while
the top plates sit on vcmi. A copy of the testbench that also recorded vcmi
showed it at 1.39 V at the operating point, 1.62 V at 60 ns and 1.30 V only
at 5 us, so the amplifier's input common mode drifted through the whole ramp
and sine. The same copy with the earlier top-plate driver, which gave 58.6 dB,
showed the same kind of excursion (1.28 V, 1.47 V at 60 ns, 1.29 V at 5 us),
so that figure also stood on the start-up transient. With 173 pF the chain
gave 57.4 dB and 0.80 LSB at tt, 0.77 LSB at ss_hot and 0.92 LSB at ss_cold.
The bias now buffers vcmi with an OTA, and the decoupling is 22 pF. The
buffer needs about 1.5 us at ss_cold to recover from the start-up
step, and the chain testbench converts only after it (see the chain note).
