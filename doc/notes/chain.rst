Whole-chain testbench
=====================

The chain testbench runs every analog block at transistor level with the
sequencer and the PN generator in d_cosim (Icarus), through adc_bridge and
dac_bridge models with 100 ps output edges. The inputs are driven behind
50 ohm a side and the references behind 5 ohm. It converts, in this order:

=======================  ==========  =================================================
segment                  samples     purpose
=======================  ==========  =================================================
-0.7 V                   16          start-up of vcmi, left out
ramp -0.7 V to +0.7 V    29          residue fit (beta0 to beta5), ramp error
sine, -1 dBFS, 3/32 fs   32 (tt)     SNDR after correction
six held inputs          1 each      in-range, overrange, in-range, twice (from
                                     -0.35 V and +1.05 Vref, then the other signs):
                                     end code, and recovery against a held reference
=======================  ==========  =================================================

The post-processing fits the residue transfer against
x = vin - d1 Vref/4 + pn Vref/16, fits its inverse as a fifth-order odd
polynomial with a constant, rebuilds the 10-bit output of the ramp and the sine
with that inverse, and judges the ramp against a straight line. It prints no
figure unless the fitted gain is within 5% of one and every d1 code met both
PN signs on the ramp. Samples whose SAR code sits at an end are left out of the
fits.

The ramp samples are 48.3 mV (35.3 LSB) apart, 0.97 of Vref/16, so both the
phase of the output rounding and the stage input x take a different value at
each of the 29 samples. The ramp error therefore holds the output rounding
(±0.5 LSB) and the SAR quantisation (about ±0.28 LSB at 10 bits) at many
phases, as any converter's ramp error does.

The PN seed of the testbench (0x1a4d5748) was first chosen for 16 ramp
samples after two lead-in conversions. With 16 lead-in conversions and 29 ramp
samples, the ramp meets every d1 code with both PN signs also when the sub-ADC
thresholds are scaled by 0.96 to 1.06 and shifted by up to 8 mV. This was
worked out from the sequence of the PN register and the nominal sampling
instants, and the post-processing checks it in every run.

The lead-in covers the start-up of vcmi. At the operating point the sequencer
is in reset with phi1e low, so the top plates float near 1.7 V. The first phi1
connects them to vcmi and lifts it by about 0.4 V with 22 pF at vcmi, which
the vcmi buffer in the bias removes within about 1.5 us at ss_cold (see Design
failures).

Results
-------

These figures are from the `make check` run on a clean clone of commit
0b957fd, before the SAR comparator's input pair was widened, with the
extracted residue amplifier core and the other blocks as schematics with
estimated wire loads, and 22 pF at vcmi. The figures of this revision's chain
runs are at the end of Design failures.

=====================  =========  ======  ======  =======  =======
figure                 limit      tt      ss_hot  ss_cold  ff_cold
=====================  =========  ======  ======  =======  =======
ramp_error_lsb         1 LSB      0.626   0.634   0.695    0.558
overload_error_lsb     1 LSB      0.000   0.635   1.230    0.544
overrange_unsaturated  0          0       0       0        0
ra_peak_fraction       0.95       0.705   0.650   0.756    0.752
power_mw               2.5 mW     2.116   1.915   1.301    2.194
sndr_db                56 dB      60.00
sfdr_db                (none)     64.97
beta1                  (none)     4.057   3.805   4.339    4.366
held_input_offset_lsb  (none)     0.72    1.35    2.91     1.22
=====================  =========  ======  ======  =======  =======

The overload error at ss_cold missed its row in that run and met it once the
CMFB mirror was mended (see Design failures). The schematic core gave 0.561 LSB there with the same
testbench, in a run made while the amplifier's schematic still wrote its
fingered devices as single wide devices and gained about 3% more than the
layout (residue amplifier note).

With that schematic core, before output rounding, the ramp errors were 0.34,
0.38, 0.64 and 0.36 LSB (the same fit, recomputed from the recorded codes).

Design failures
---------------

A digital oscillator (d_osc) as master clock saved breakpoints, but the logic
then ran ahead of analog steps that ngspice later rejected. d_cosim cannot take
Icarus back, printed 744 time-reversal errors that void the run, and the
recorded sampling instants were 2.4 ns off the analog ones, which showed as an
error in quadrature with the sine. The master clock is an analog pulse source
again, read through adc_bridge, which passes events only at accepted time
points.

With the overrange conversions ahead of the ramp, the first two ramp samples
erred by 2.1 and 2.4 mV and the ramp error was 1.08 LSB at tt, with a CMFB
loop that crossed over at 1.7 MHz. The overrange conversions now come after
the ramp and the sine, each followed by an in-range conversion that is compared
with the same input converted after an in-range one (overload_error_lsb). The
residue amplifier note gives the figures and the reason for the held reference.

The adc_bridge models first had separate low and high thresholds. A clock edge
read at a time point between them passed through the unknown state, which
Verilog counts as a second rising edge, so frames lost a cycle and the sine
samples were no longer evenly spaced. The bridges now have one threshold, and
the post-processing fails a sine record whose samples are not one period
apart.

With the vcmi decoupling at 22 pF and two lead-in conversions, the ramp
error was 1.547 LSB at ss_cold (`signoff sim signoff/pipeline_adc.toml chain
--corner ss_cold`, schematic), from two adjacent ramp samples either side of
the d1 = -2/-1 boundary that erred by +1.37 and -1.55 LSB, with beta5 at 548
against 44 at tt. A copy of that run's deck that also recorded vcmi, the
amplifier's input and output common mode and the residue gave the same codes.
vcmi was 1.16 V at the operating point and 1.57 V after the first phi1, and
fell at about 0.5 V/us to 1.30 V at 0.58 us, 1.17 V at 1.0 us and 1.135 V at
1.6 us. The amplifier's input common mode follows vcmi, and the stage gain
(output over top-plate difference at the end of phi2) fell with it from 4.31
to 4.07, so the ramp ran through a gain drift of about 5%. Ramp samples with
the same x converted early and late in the ramp differed by 3 to 4 SAR codes
at ss_cold and by 0 or 1 at tt, and the error before output rounding was
already 1.30 LSB. The step at the boundary was therefore a real gain error of
the stage during the start-up of vcmi, which the fifth-order fit spread over
the ramp. The second of the two samples has x = -0.13 V, the largest negative
stage input of that ramp. The earlier fix, 173 pF at vcmi, made the step
smaller but costs about 86,000 um² of MIM. The testbench now converts 16
lead-in conversions before its ramp. A first try with 32 ramp samples and two
lead-in conversions still gave 1.058 LSB, with the largest errors on the first
ramp samples (scratch copy of the deck at ss_cold).

With 86 pF at vcmi, the present testbench and the earlier schematic core, the
overload error at ss_cold was 1.262 LSB against 0.561 with 22 pF (ramp error 0.672 LSB, held input
offset 4.07 LSB), and ss_hot gave 0.300 LSB. vcmi was not recorded in those
runs. The likely cause is that a larger decoupling takes a smaller step from
the top plates of an overrange conversion but returns it more slowly, while at
ss_cold the stage gain moves with the amplifier's input common mode. 86 pF had been tried to give the sub-DAC boosters more margin of
device stress (sub-DAC note).

With the extracted amplifier core the overload error at ss_cold was 1.230 LSB,
against 0.561 LSB with the earlier schematic core. Three changes were run at ss_cold
(`signoff sim signoff/pipeline_adc.toml chain --corner ss_cold` on scratch
copies) and none met the row: 86 pF at vcmi gave 1.262 LSB (earlier schematic core),
the vcmi buffer in the bias with twice its tail current 1.147 LSB (2.23 mW
at tt), and with four times its tail current 1.763 LSB, where vcmi_recovery
was met at every corner. The figure compares two conversions of one input
whose PN signs can differ, so up to one SAR code (0.6 LSB) of it is
quantisation.

The SAR comparator's input pair was then widened for its noise budget (SAR
comparator note), and the vcmi buffer's tail raised to ten units for the
vcmi_recovery row (bias note). With both changes the chain gave overload
errors of 0, 0.206, 0.603 and 0.535 LSB, ramp errors of 0.728, 0.687, 0.768
and 0.692 LSB, and 2.39 mW at tt, with 59.7 dB of SNDR there (`signoff sim
signoff/pipeline_adc.toml chain --corner ss_cold,tt` and `--corner
ss_hot,ff_cold`, extracted core). Which of the two changes moved the overload
error at ss_cold was not run apart, and the spread of the earlier attempts
(1.147 to 1.763 LSB) shows how much of the figure a single pair of
conversions leaves to chance. The clean-clone `make check` of that revision
then gave 1.9501 V in dac_stress at ff_cold, over its row, so the buffer went
back to three tail units. With three units and the wider SAR comparator pair
the chain gave ramp errors of 0.622, 0.807 and 0.704 LSB at tt, ss_cold and
ff_cold, overload errors of 0, 1.230 and 0.455 LSB, 2.13 mW and 59.6 dB of
SNDR (67.4 dB SFDR) at tt (`signoff sim signoff/pipeline_adc.toml chain
--corner tt,ss_cold,ff_cold`, extracted core), and 0.615 and 0.628 LSB at
ss_hot in an earlier run of the same circuits. With the sub-ADC's stack ties and reset short, the SAR comparator's stack
ties and the SAR sampling booster's edge protections (Mid-rail switches note,
Stage device stress), the chain gives ramp errors of 0.622, 0.697, 0.705 and
0.821 LSB at tt, ss_hot, ss_cold and ff_cold, overload errors of 0, 0.293,
1.215 and 0.580 LSB, 2.14 mW and 59.7 dB of SNDR (65.2 dB SFDR) at tt
(`signoff sim signoff/pipeline_adc.toml chain --corner
tt,ss_hot,ss_cold,ff_cold`, extracted core). The overload row stood on the
pending list. With the CMFB mirror at 1 x 1 um and 0.85 x 1 um and 30 kOhm of
degeneration (residue amplifier note), whose loop crosses over at 4.7 MHz at
ss_cold where it crossed at 3.5 MHz, the chain gives ramp errors of 0.763,
0.691, 0.753 and 0.602 LSB, overload errors of 0, 0.229, 0.772 and 0.108 LSB,
2.14 mW and 59.6 dB of SNDR (64.7 dB SFDR) at tt (the same command). Every
chain row holds.
