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
cut. The stage gain beta1 fitted on the chain ramp rose by 13%, from 3.81 to
4.30 at tt and from 4.04 to 4.56 at ss_cold, more than the 5% the plan
expected, and the largest ramp residue rose from 0.729 to 0.799 of the SAR
range at tt and from 0.744 to 0.826 at ss_cold.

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
input mux                      72 um NMOS, boosted           14 to 26 ohm at ss_cold on the whole side
sampling gate                  9 um NMOS per two units       about 125 ohm at ss_cold on one element
power-up PMOS                  16 um (mux), 2 um per two     the first phi1 after power-up, before the
                               units (gates)                 boosters have been precharged
bus to vcm                     8 um NMOS, boosted by xbz     the bus rests at vcm in phi2 and in test mode
bus keeper                     2 um NMOS on muxb             holds the bus between phi1 and phi2
zero switch                    6 um NMOS, boosted            175 ohm at ss_cold on three units
reference switches             24 um PMOS to vrefp, 8 um     about 1 ns on two units at ss_cold
                               NMOS to vrefn, per two units
top-plate reset                160 um PMOS                   330 ohm at ss_cold, 6.5 ns on 19.6 pF
top-plate wiring               100 fF                        estimate for the 16-unit array
bus wiring                     60 fF                         estimate across nine bottom-plate groups
bottom-plate wiring            40 fF per two units           estimate, plates and their connections
=============================  ============================  ==============================================

The switch path from an input pin to an element's bottom plate measures 137
to 149 ohm from 0.45 V to 1.35 V at ss_cold and 1.71 V, of which 14 to 26 ohm
is the input mux. Its time constant, the mux on the whole side plus the
sampling gate on its element, is 0.61 ns at mid-rail and 0.81 ns at 0.45 V,
under the 1 ns that keeps the signal dependence of the path below -70 dB of
distortion at 1 MHz. The 50 ohm source and the top-plate reset add about 1 ns
and 6.5 ns at ss_cold, both linear. These resistances come from a scratch
testbench with a DC load current on the cell (not kept in the project), run at
ss_cold with vcmi held at 1.12 V.

The top-plate reset is a PMOS alone. vcmi sits at 1.12 V at ss_cold, where an
NMOS of reasonable size does not conduct, and the NMOS of the first cut saw
2.0 V from gate to drain when a residue lifted its top plate past vdda (see
Design failures). With 330 ohm on 19.6 pF, phi1e lasts 6.9 time constants, so
a residue of 0.17 V at the end of phi2 leaves under 0.1 LSB on the top plate
when it opens.

The reference decoupling of the top level stays at 20 pF across vrefp and
vrefn. With the references behind 5 ohm, the reference difference at the end
of phi2 is within 0.002 LSB of 0.8 V at every corner (sub_dac_mismatch,
reference_settling_lsb), and the residue moves by less than 0.01 LSB over
the last 10 ns of phi2 (phi2_drift_lsb, printed at tt). The vcmi decoupling grew from 10 pF to 40 pF, because
vcmi takes the channel charge of the two 160 um reset switches at each phi1e.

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

The testbench (sub_dac_mismatch) samples the input at the centre of each
sub-range (vin = d1 Vref/4) with pn low, then pn high at d1 = 0, then 0.1 V at
d1 = 0 to measure alpha. The sub-DAC has its real switches and real-edged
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

Results
-------

All figures are from the schematic with estimated wire loads, from
`signoff sim signoff/pipeline_adc.toml BENCH --corner CORNER` on this
revision.

==========================================  =========  ===================================
figure                                      limit      value
==========================================  =========  ===================================
level_error_lsb, mean and 3 sigma, 30       ±0.5 LSB   -0.045 to 0.035 (sigma 0.014)
samples at tt
pn_step_error_lsb, mean and 3 sigma, 30     ±0.5 LSB   -0.034 to 0.032 (sigma 0.011)
samples at tt
reference_settling_lsb                      0.1 LSB    0.0001 (tt), 0.0011 (ss_hot),
                                                       0.0002 (ss_cold), 0 (ff_cold)
max_device_v (dac_stress)                   1.95 V     1.864 (tt), 1.861 (ss_hot),
                                                       1.789 (ss_cold), 1.9499 (ff_cold)
residue.inverse_error_lsb                   0.5 LSB    0.159 (tt), 0.174 (ss_cold)
kickback.kickback_lsb                       0.1 LSB    0.020 (tt), 0.010 (ss_hot),
                                                       0.038 (ss_cold), 0.022 (ff_cold)
ra_memory.memory_pct                        0.05%      0.0088 (tt)
chain.sndr_db                               56 dB      58.57 (tt)
chain.ramp_error_lsb                        1 LSB      0.916 (tt), 0.902 (ss_cold)
chain.power_mw                              2.5 mW     1.67 (tt), 1.07 (ss_cold)
chain.ra_peak_fraction                      0.95       0.799 (tt), 0.826 (ss_cold)
==========================================  =========  ===================================

With the 75 fF array the chain gave 58.6 dB, a ramp error of 0.84 LSB at tt
and 0.86 LSB at ss_cold, and 1.46 mW at tt, and the kickback was 0.010 to
0.017 LSB. The chain at ss_cold prints no SNDR, because its sine record runs
at tt only.

A sample of sub_dac_mismatch takes 7.8 to 8.3 s of ngspice CPU on this host
(9.8 s a run with signoff's own handling, 303 s for the 31 runs at tt), and
dac_stress about 10 s of ngspice and 1.7 s of Tcl post-processing a corner.
The reference figure is exactly 0 at ff_cold, because the references settle
behind 5 ohm with a time constant of 0.2 ns.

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
became 72 um and the gates 9 um, which gives 0.81 ns at worst.

The device stress testbench (dac_stress) gave 2.35 V at ff_cold on the first
sized cut. Its failures and their fixes are listed in Mid-rail switches,
Design failures. The last of them, the top-plate NMOS, gave 2.0 V from gate
to drain at ss_hot: with vinp at vdda and vinn at vssa the residue lifts resp
past vdda (with d1 = 3 the top plate of array a rises by about 0.6 V above
vcmi), and that NMOS holds its gate at vssa in phi2. The reset is now a PMOS
alone, which sees 0.3 V there. The amplifier's input devices see the same top
plate, and their stress was not checked here.
