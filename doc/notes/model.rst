Real-number model
=================

The model converts one sample a conversion frame of 20 master-clock cycles,
with the calibration logic running on the same clock. Its analog part
(``adc_model``, model/adc_model.sv) is evaluated once a frame, in real
numbers, from parameters that the block testbenches give at the same corner.
The top (``model_top``, model/model_top.sv) holds the frame counter, the PN
generator of rtl/pn_generator.sv, the calibration logic of rtl/calibration.sv
and the records. A C++ main (model/model_main.cpp) clocks it. ``make model``
builds build/model/model_top with Verilator (-O3, and -O2 for the C++).

Equations
---------

Units are volts, with Vref = 0.8 V. A conversion of the input v_in with the
PN sign pn (+1 or -1) runs as follows.

================  =================================================================
step              model
================  =================================================================
sub-ADC           t_i = [v_in > (2i - 5) Vref/8 + o_i] for i = 0 to 5, and
                  D1 = t_0 + ... + t_5 - 3. In test mode the input is at vcm and
                  t = 000111, so D1 = 0.
sampling          v_s = v_in + n_s, with n_s Gaussian of sigma ``sampling_noise``.
sub-DAC           16 units a side, c_a,j and c_b,j. Element e (units 2e and 2e + 1)
                  puts its side-b bottom plates at +Vref/2 when t_e is set and at
                  -Vref/2 otherwise, and side a the other way round. The PN unit
                  (unit 12) puts side a at pn Vref/2 k_pn and side b at the
                  opposite. Units 13 to 15 stay at vcm. Array a sampled vinn and
                  array b vinp, so the stage residue is
                  x = sum_j c_a,j (V_a,j + v_s/2) / sum_j c_a,j
                  - sum_j c_b,j (V_b,j - v_s/2) / sum_j c_b,j.
                  With matched units x = v_s - D1 Vref/4 + pn k_pn Vref/16.
residue amp       y = beta_0 + beta_1 x + ... + beta_5 x^5 + n_a, at the SAR top
                  plates, with n_a of sigma ``amplifier_noise``.
SAR sampling      h = y + m h_prev + n_t, where h_prev is the previous conversion's
                  held residue and n_t has sigma ``sar_sampling_noise``.
SAR search        For j = 0 to 8, b_(8-j) = [h + o_c + n_c,j > 0]. After each of
                  the first eight decisions, group g = 7 - j goes down
                  (h = h - S_dn,g) when the bit is 1 and up (h = h + S_up,g) when it
                  is 0. The code is {b8 .. b0}.
================  =================================================================

The SAR group steps follow the array of cells/sar_cdac.spice and the
sequencer's Vcm-based switching. Each side's total capacitance C_p (C_n) is
the sum of its 128 units plus the strays 128 (1/rho - 1), where rho is the
measured range fraction. For groups 7 to 2, whose halves a and b rest at
vrefp and vrefn, S_dn = Vref (C_pa/C_p + C_nb/C_n) and
S_up = Vref (C_pb/C_p + C_na/C_n). Group 1 is one unit a side, with
S_dn = Vref C_p1/C_p and S_up = Vref C_n1/C_n. Group 0 is the half step, one
unit on the p side switched from vcm, with S = Vref C_p0/(2 C_p). A matched
array gives code = floor(256 h/(rho Vref) + 256), clipped to 0 and 511.

The noise draws come from an xorshift64* generator with Box-Muller, seeded by
the parameter ``seed``, so a record repeats exactly. The comparator draws a new
noise value for each of its nine decisions.

Parameters
----------

The bench writes the parameter file, one ``name value`` pair a line, and the
model stops on a missing, repeated or unknown name.

======================  ===================================  =========================================
parameter               source                               kind
======================  ===================================  =========================================
beta_0 .. beta_5        residue.sp at the corner, fitted     measured, transistors
pn_scale (k_pn)         residue.sp, fitted PN amplitude      measured, transistors
                        over Vref/16
sar_range (rho)         sar_range.sp, ``range_fraction``     measured, transistors
sampling_noise          noise_sampling.sp,                   estimate from .noise
                        ``sampling_ktc_uv``
amplifier_noise         noise_residue_amp.sp,                estimate from .noise
                        ``ra_noise_output_uv``
sar_sampling_noise      noise_residue_amp.sp,                estimate from .noise
                        ``ra_noise_switches_uv``
comparator_noise        noise_sar_comparator.sp,             estimate from .noise
                        ``sar_comparator_noise_uv``
memory (m)              ra_memory.sp, (steady - alternating) measured, transistors
                        / (2 steady)
dac_a_j, dac_b_j        worst of 30 dies drawn from the      measured sigma, fixed seed 20250
                        unit sigma of 400 separate
                        24 x 24 um instances
sar_p_i, sar_n_i        worst of 30 arrays drawn from the    measured sigma, same seed, after the dies
                        sigma of 400 separate 2 x 2 um
                        instances
adc_offset_0 .. 5       Gaussian, sigma 10 mV                design bound (the specification's sigma)
comparator_offset       21 mV                                design bound (3 sigma of the plan)
vref, seed              0.8 V, 9127                          fixed
======================  ===================================  =========================================

The unit run prints each capacitance of 400 separate cap_mim_m3_1 instances of
each size with the kit's mismatch switch on and seed 7121, and the sigma is
their spread over their mean. A sub-DAC die is scored by the larger of its
level error against the best-fit line of the seven levels and its PN step
error, as the sub_dac_mismatch testbench defines them. A SAR array is scored by
its largest code-transition error, the sum over the groups of the step error
that adds in the worst code.

Interface
---------

``adc_model`` converts on the clock edge that ends a cycle with ``convert``
high, and its outputs hold until the next conversion. A later bench can drive
it from the sequencer's phases through ``convert``, ``pn`` and ``test``, and
take ``t`` or ``code`` back.

=========  =========  =====  ======================================================
port       direction  width  use
=========  =========  =====  ======================================================
clk        in         1      master clock
convert    in         1      converts at this edge (the top raises it in cycle 9)
vin        in         real   differential input at the sampling instant, V
pn         in         1      PN of the sample, 1 is +1
test       in         1      test mode: input and sub-ADC at vcm
force_d1   in         1      takes D1 from forced_d1 instead of the sub-ADC
forced_d1  in         3      D1 for force_d1, signed
t          out        6      sub-ADC thermometer code
d1         out        3      D1, signed
code       out        9      SAR code {b8 .. b0}
residue    out        real   y before the SAR sampling, V
=========  =========  =====  ======================================================

The parameter file is named by the plusarg ``+model_parameters=FILE``.
``model_top`` runs in one of three modes, chosen by plusargs, and writes its
records into the folder of ``+record=FOLDER``.

========  ======================================  =====================================
mode      plusargs                                records
========  ======================================  =====================================
sine      +samples +log_every +window +cycles     coefficients.txt (a1 a3 a5 offset at
          +amplitude (V)                          each log point), windows.txt (dout of
                                                  the window ending at each log point),
                                                  last.txt (d1 pn code dout of the last
                                                  window)
test      +test_start (frames, default 64)        serial.txt (each change of
                                                  serial_valid and serial_data), and
                                                  the registers on stdout
transfer  +points (vin d1 pn a line)              transfer.txt (y of each point, D1
                                                  forced)
========  ======================================  =====================================

The top reproduces the sequencer's frame. pn advances at the frame start and a
reseed loads ``seed`` there, the model converts in cycle 9, and conv_valid
with D1, pn and the code of a sample is high in cycle 9 of the next frame. Each
dout_valid is paired with the conversion before it, and the top stops on a
conversion with no dout or a dout with no conversion. In test mode the top
raises test_mode after test_start frames, lowers it four frames after
test_done, and stops with an error if test_done has not come 16784 frames
after test_mode rose.

Verilator's eval() takes two mutexes on every call, for class garbage and
thread messages that this model never has. The C++ main therefore calls the
root's eval function directly after the first eval, which halved the run time.
The model and the top also elaborate in Icarus (``iverilog -g2012``), and both
gave the same transfer points.

model bench
-----------

``model`` (benches/model.tcl) is a command bench on the six cells. At each
corner it writes decks from residue.sp, sar_range.sp, noise_sampling.sp,
noise_residue_amp.sp, noise_sar_comparator.sp and ra_memory.sp, with the
corner's header and netlist (the residue amplifier extracted), and a unit
deck, and runs them in its own folder. The transfer deck runs with KLU, which
gave the same residues as the default solver in 99 s against 134 s at tt.

The transfer points are split into alternate pairs of conversions, because
the PN alternates every conversion and a split into even and odd ones would
give each half a single PN sign. beta_0 to beta_5 and the PN amplitude are
fitted on one half, the PN amplitude by a grid and golden-section search
around a least-squares polynomial. The model then converts the other half's
inputs in transfer mode, with matched units and no noise or offsets, and
``agreement_pct`` is the largest difference of y from the transistors' in
percent of the residue full scale, the SAR range's half span Vref rho
(printed as ``agreement_full_scale_v``).

The record is a -1 dBFS sine (0.6239 V amplitude) of 1637 cycles in 16384
samples (0.9991 MHz), 5e7 samples with the calibration from its start values.
The top logs the coefficients and a window of 16384 outputs every 5e5
samples. ``sndr_db`` and ``sfdr_db`` come from the last window by
scripts/sndr.tcl. The start SNDR corrects the same conversions with a1 = 0.25,
a3 = a5 = 0 and no offset (scripts/correction.tcl), and ``sndr_lift_db`` is the
difference. ``convergence_samples`` is the first logged count from which the
SNDR of every window stays within 3.01 dB of the last one. SNDR, its lift and
SFDR are withheld unless a3 moved less than 1% between the last log point at
or before 90% of the record and the end. The bench also checks that the
logic's outputs in the last window match the interface's correction with the
logic's own coefficients within 1 LSB.

test_mode bench
---------------

``test_mode`` (benches/test_mode.tcl) runs the transfer and SAR range decks,
fits beta_0 to beta_5 and the PN amplitude on all the points, and runs the
model in test mode with matched units and no noise or offsets. The model
carries the extracted stage. The transfer deck runs a second time with the
amplifier's schematic in place of its extraction, and its beta_1 is the
reference. The bench decodes the 72 read-out bits into a1, a3 and a5
(scripts/serial.tcl), checks a1 against the register, and prints
``a1_error_pct`` = (a1 beta_1,schematic / rho - 1) 100. The two
residue levels sit about 119 SAR codes apart and nothing dithers them, so the
model runs twice, with beta_0 as fitted and half a SAR LSB higher, and the
larger error is printed.

a1 converges to the chord slope between the two PN levels, not to beta_1. The
plan's error budget of 2.5% of the 3% limit is made of the compression at
Vref/16 (0.6%), the quantisation of the two levels (up to 0.84%), the stage
offset (0.3%) and the agreement of the model with the transistors (0.25%). The
bench prints the compression part as ``chord_error_pct``.

Results
-------

Figures of the model bench from ``signoff sim signoff/pipeline_adc.toml model
--corner tt,ss_hot,ss_cold,ff_cold -j 3``, with the residue amplifier extracted
and the other blocks as schematics, and the calibration logic of
rtl/calibration.sv. The SNDR of a withheld corner is that of its last window,
from the record (model_runs.txt), and is not printed as a figure.

==============================  ========  ========  ========  ========
figure                          tt        ss_hot    ss_cold   ff_cold
==============================  ========  ========  ========  ========
agreement_pct                   0.1451    0.1042    0.1847    0.1997
sndr_db                         (58.86)   58.37     (57.34)   (57.54)
start_sndr_db                   55.11     37.88     42.87     41.52
sndr_lift_db                    (3.75)    20.49     (14.48)   (16.02)
sfdr_db                         (78.70)   81.98     (76.44)   (74.02)
convergence_samples             5e5       2.8e7     2.2e7     2.2e7
a3_drift_pct                    3.61      0.33      5.57      4.23
a1                              0.24933   0.26504   0.23908   0.23862
a3                              0.00282   0.02220   -0.00722  -0.00948
a5                              0.01118   -0.00511  0.02760   0.02210
offset                          0.00545   0.00818   0         0
beta1                           3.7752    3.5498    4.0207    3.9346
beta3                           -2.119    -2.437    -4.171    -2.057
pn_amplitude_mv                 49.960    49.968    49.965    49.953
range_fraction                  0.93911   0.94922   0.94950   0.92798
dac_unit_sigma_pct              0.0192    0.0192    0.0192    0.0193
sar_unit_sigma_pct              0.2148    0.2057    0.2057    0.2247
die_level_error_lsb             0.0293    0.0292    0.0292    0.0294
die_pn_step_error_lsb           -0.0099   -0.0099   -0.0099   -0.0099
sar_die_error_lsb               0.174     0.167     0.167     0.182
sampling_noise_estimate_uv      14.75     16.22     14.27     13.53
amplifier_noise_estimate_uv     347.3     356.8     299.8     330.8
sar_sampling_noise_estimate_uv  55.95     61.25     49.19     51.72
comparator_noise_estimate_uv    300.0     316.6     242.2     276.8
memory_pct                      -0.00085  -0.00011  -0.00005  -0.00069
==============================  ========  ========  ========  ========

The noise figures are estimates from .noise, in uV rms where the model adds
them (the amplifier and the SAR sampling at the SAR top plates, the
comparator at its input, the sampling at the stage input).

The test_mode bench gave, from ``signoff sim signoff/pipeline_adc.toml
test_mode --corner CORNER`` at each corner on this revision:

=====================  =======  =======  =======  =======
figure                 tt       ss_hot   ss_cold  ff_cold
=====================  =======  =======  =======  =======
a1_error_pct           0.889    0.551    0.787    0.985
a1_error_fitted_pct    0.098    0.551    0.037    0.985
a1_error_shifted_pct   0.889    0.551    0.787    0.251
chord_error_pct        0.236    0.278    0.372    0.246
beta1                  3.7776   3.5389   4.0287   3.9431
beta1_schematic        3.7898   3.5493   4.0393   3.9540
=====================  =======  =======  =======  =======

Where the two offsets give different a1, they differ by half a SAR LSB and the
errors by 0.7 to 0.8%, the quantisation of the two levels. At ss_hot both land
on the same a1. beta1 of the schematic stage is 0.3% above the extracted one,
because the wiring adds about 45 fF to each amplifier input. The limit is 3%.

Planted fault
-------------

tests/faults/pn_unit_doubled.patch instantiates the PN unit of
cells/sub_dac.spice as a two-unit element, the slip of copying a thermometer
line. ``signoff sim signoff/pipeline_adc.toml model --corner ss_hot -j 1`` on a
patched clone fitted a PN amplitude of 95.63 mV, an agreement of 20.98% and
beta coefficients up to -942 (fit residual 71 mV rms), because the element
steps are no longer Vref/4. The calibration then held a1 at 0.162, a3 moved
9.25% over the last tenth and the SNDR was withheld, with 24.94 dB in the last
window, against 58.37 dB at ss_hot without the patch. The fault's entry names
model_agreement, which the model meets at every corner, because model_sndr is
withheld at three corners and stands on the pending list.

Long records
------------

``make convergence`` runs the model bench with 2e8 samples and a log every
5e6 samples at the four corners (doc/records/records.toml, two runs at a
time) and writes doc/records/convergence.rst, failures included. ``make
sweep`` runs it at tt with one parameter set for sine records at 0.1, 1.0, 2.5,
4.0 and 5.0 MHz at -1 dBFS and at 1.0 MHz from -3 to -40 dBFS, and writes
doc/records/sweep.rst. Neither runs in CI.

The convergence record of this revision reached 59.28, 59.01, 59.06 and
58.98 dB at tt, ss_hot, ss_cold and ff_cold after 2e8 samples, and SNDR stayed
within 0.5 bit of those values from 5e6, 3.5e7, 3.5e7 and 3e7 samples. a3 still
moved 1.3%, 4.5%, 23% and 185% over the last tenth. At ss_cold and ff_cold it
rose through zero near 1.4e8 samples, and the offset register started to move
only then. The sweep has not been run.

CPU time
--------

The model bench on one thread, from ``signoff sim signoff/pipeline_adc.toml
model --corner tt,ss_cold -j 1`` while other work held the machine's load
average at 4 to 5 on its 8 cores:

=======  ==============  ================  ===============
corner   block runs (s)  model record (s)  whole bench (s)
=======  ==============  ================  ===============
tt       99.5            239.6             342.5
ss_cold  116.7           255.9             376.4
=======  ==============  ================  ===============

Both miss the plan's 5 minutes a corner, and the figure stands on the
pending list. With the load near 2, the record alone took 17 s for 5e6
samples, which puts the bench near 270 s. The model runs at 6e6 to 7e6 master
clocks a second with the calibration logic, against 1.3e7 with a behavioural
stand-in of the same interface. A gprof run of the Verilated model put 32% of
the time in the logic's multiplier (rtl/calibration_multiplier.sv), 13% in the
rest of the logic, 7% in adc_model and 43% in Verilator's common evaluation
code. Compiling with -O3, link-time optimisation or gcc profile feedback
changed the time by less than 10%. The test_mode bench took 283 to 333 s of
CPU a corner with the four corners running at once, most of it in its two
residue transients.

Design failures
---------------

- The first split of the transfer points into even and odd conversions gave
  each half a single PN sign, because residue.sp toggles the PN every
  conversion, and the PN amplitude could not be fitted. The points are now
  split into alternate pairs.
- Verilator's eval() took two mutexes on every call and the model ran at
  7.3e6 clocks a second with the stand-in. Calling the root's eval function
  after the first eval raised it to 1.3e7.
- The calibration logic gives dout_valid in phase 5 of the frame after the
  one in which its conversion's conv_valid came, a frame and six clocks
  later. The first top expected it before the next conv_valid and stopped. It
  now queues up to four conversions and pairs each dout with the oldest.
- SNDR is withheld at tt, ss_cold and ff_cold in the 5e7-sample record,
  because a3 moves 3.6% to 5.6% over its last tenth. a3 sits near zero at these
  corners (0.0028, -0.0072 and -0.0095), so its relative movement is large
  while SNDR changes by less than 0.3 dB. At tt the offset register, whose
  rate is set by a3, has reached 0.0054 of the 0.028 that the 21 mV SAR
  offset needs. At ss_cold and ff_cold a3 is negative, the offset register
  holds at zero, and a3 follows a5, whose mode has a time constant near
  1.5e8 samples. The rows stand on the pending list with their figures.
- At tt the start values already give 55.11 dB, because 1/beta1 on the SAR
  range is 0.2488, so the lift is 3.75 dB and comes from the odd inverse alone.
- The kit's cap_mim_m3_1 mismatch term is 0.47%/sqrt(area in um^2)
  (sw_mm_cmim = 4.7e-3 in models_global.spice). 400 separate instances gave
  0.0192% for 24 x 24 um and 0.21% for 2 x 2 um at every corner, and 200 of
  6 x 6 um gave 0.085%. The plan's budget assumed 0.12% and 1.4%, so the
  model's worst die has level and PN step errors near 0.03 and 0.01 LSB.
