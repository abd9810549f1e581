Crossings
=========

The locked corners pair slow transistors with low supply and resistors and
capacitors at their high end, and fast transistors with high supply, cold and
the passives low. Each block's shortest testbench is also run once, outside
CI, at the crossings that the specification's ranges allow:

=====================  =======  ======  ========  ===================
corner                 process  vdd V   temp C    res and cap
=====================  =======  ======  ========  ===================
ss_cold_high           ss       1.89    -40       high
ff_hot_low             ff       1.71    85        low
ff_hot_high            ff       1.89    85        low
ss_hot_passives_low    ss       1.71    85        low
ff_cold_passives_high  ff       1.89    -40       high
ss_cold_passives_low   ss       1.71    -40       low
=====================  =======  ======  ========  ===================

The last three are the locked ss_hot, ff_cold and ss_cold corners with the
passives turned against the transistors. The corners are defined in
doc/crossings/crossings.toml, which includes the project's configuration and
so holds every bench and row of it. CI runs only the configurations in
signoff/, so these corners are never part of a sign-off. `make crossings` runs
the short testbenches below at the six crossings in one command::

    signoff sim doc/crossings/crossings.toml BENCH ... --corner ss_cold_high,ff_hot_low,
        ff_hot_high,ss_hot_passives_low,ff_cold_passives_high,ss_cold_passives_low
        --samples 0 -j 2

and exits non-zero while any row there is missed. It runs the short
testbenches of every block (comparator_offset, sub_adc_common_mode,
sar_decision, sar_range, kickback, ra_memory, ra_gain, ra_dc, cmfb_loop,
bias_startup, sub_dac_mismatch and dac_stress) in about 8 minutes on two
cores. Mismatch rows are left out (`--samples 0`). The figures below are from
the schematic, from one run of `make crossings` on the revision with the
24 x 24 um sub-DAC units and the push-pull CMFB.

Sub-ADC
-------

============================  ============  ==========  ===========  ===================  =====================
figure                        ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
============================  ============  ==========  ===========  ===================  =====================
strobe delay ns (0.3 to 0.6)  0.456         0.420       0.384        0.488                0.390
t5 offset mV, no mismatch     2.75          -4.25       -4.25        -9.25                11.75
t3 offset mV, no mismatch     -4.25         -6.75       -6.25        -8.25                -1.75
cm_shift_mv (at most 50)      101.5         103.5       103.0        103.0                102.0
kickback LSB (at most 0.1)    0.044         0.008       0.010        0.013                0.043
============================  ============  ==========  ===========  ===================  =====================

Every row of the sub-ADC holds at the crossings except the common-mode row,
which misses by the same amount as at the locked corners and is pending for
the same reason. The largest offset without mismatch, 11.75 mV at t5 with fast
transistors and high passives, is 5 mV above the largest at a locked corner.
With the 3 sigma of 14 mV found at tt it stays within the 42 mV of the offset
row, but the mismatch rows were not run at the crossings.

SAR comparator and array
------------------------

=================================  ============  ==========  ===========  ===================  =====================
figure                             ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
=================================  ============  ==========  ===========  ===================  =====================
decision ns (at most 1.5)          0.649         0.646       0.565        0.874                0.490
SAR range, of Vref (at least 0.9)  0.949         0.927       0.928        0.925                0.951
residue memory % (at most 0.05)    0.0002        0.0107      0.0002       0.0001               0.0000
=================================  ============  ==========  ===========  ===================  =====================

Every row holds.

Residue amplifier and CMFB
--------------------------

=====================================  ============  ==========  ===========  ===================  =====================
figure                                 ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
=====================================  ============  ==========  ===========  ===================  =====================
gain (3.0 to 5.0)                      4.100         3.094       3.292        2.963                4.096
gm/Id                                  6.92          3.23        2.68         3.23                 7.30
I_tail R_L V (at least 1.1)            1.287         2.165       2.882        2.082                1.218
settling, time constants (at least 7)  7.06          8.45        11.54        5.28                 6.96
tail uA                                424           890         1185         863                  398
inverse residual LSB                   0.008         0.028       0.033        0.058                0.011
weaker CMFB side uA (at least 10)      36.4          29.0        36.9         26.9                 15.5
CMFB DC gain dB                        51.9          25.8        41.0         10.2                 46.9
output CM error mV                     1.2           34.9        8.7          83.1                 1.3
phase margin deg (at least 60)         69.0          86.3        76.9         104.9                77.8
=====================================  ============  ==========  ===========  ===================  =====================

Slow transistors at 85 C with the passives low miss three figures. The
constant-gm bias gives 863 uA of tail there, the pair runs at gm/Id 3.2, and
the injectors must source 256 uA a side at 1.71 V, where their drain has
0.49 V left. The CMFB loses most of its gain (10 dB), the output common mode
sits 83 mV above vcmo, and the injectors' output resistance takes the gain to
2.96 against the specification's 3.0. The higher output common mode also
slows the settling to 5.3 time constants. Fast and hot the gain is 3.09 and
3.29, above the limit with little margin. The settling is also under 7 time
constants with fast transistors at -40 C and the passives high (6.96). These
cases are listed as pending with their figures. bias_startup did not run at
the crossings, because its post-processing holds the design current of the
locked corners only, and fails elsewhere.

The amplifier's testbenches and dac_stress were run again at the five
crossings after the core was drawn (`signoff sim doc/crossings/crossings.toml
bias_startup ra_gain cmfb_loop dac_stress --corner ... --samples 0`), with the
extracted core. Slow and hot with the passives low the gain is 2.962, the
settling 5.83 time constants and the CMFB's DC gain 7.6 dB, with the output
common mode 55 mV above vcmo. Every other crossing settles in 7.10 time
constants or more, and the weaker CMFB side is 11.7 uA or more. The phase
margins of the table above were taken with the loop broken at the sense node,
which leaves the sense resistors' pole out (residue amplifier note). With the
loop broken at the CMFB pair's gate, cmfb_loop on this revision's extracted
core (`signoff sim doc/crossings/crossings.toml cmfb_loop --corner ...
--samples 0`) gives 65.2, 85.5, 69.4, 109.6 and 76.7 degrees at the five
crossings in the table's order. bias_startup
still does not run at these five corners, because its post-processing holds
design currents for the locked corners and the supply and temperature
crossings only.

Slow and cold with the passives low (ss_cold_passives_low, `signoff sim
doc/crossings/crossings.toml BENCH --corner ss_cold_passives_low --samples 0`,
extracted core) the CMFB loop has a DC gain of -3.81 dB and no crossover, so
cmfb_phase_margin has no value there. The output common mode sits 98.7 mV
above vcmo, the amplifier gains 3.736 and it settles 5.51 time constants. The
row cmfb_dc_gain_crossing of the crossings configuration holds the loop's DC
gain above 0 dB at this corner. Every other block holds its rows there except
sub_adc_common_mode (101.5 mV), which misses at every corner, and
bias_startup, which does not run at the crossings.

Sub-DAC
-------

=======================================  ============  ==========  ===========  ===================  =====================
figure                                   ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
=======================================  ============  ==========  ===========  ===================  =====================
largest device voltage V (at most 1.95)  1.960         1.791       1.963        1.812                1.949
=======================================  ============  ==========  ===========  ===================  =====================


The reference settling row (sub_dac_reference_settling) holds at every
crossing, at 7.9 ns at most. The device stress exceeds 1.95 V at 1.89 V by up
to 13 mV (21 mV, 1.971 V, in the rerun with the drawn core), in the booster hold gates (xh1, xh2) and the phi1e buffer, whose
nodes overshoot the supply rails on fast edges. This is listed as pending
with its figure.

Supply and temperature alone, extracted core
--------------------------------------------

These runs use signoff's `--at` on the locked corners, which keeps each
corner's passives and changes only the supply and the temperature, with the
extracted core of the amplifier and the schematic of the bias block:

=================  =====================================================
case               options of `signoff sim signoff/pipeline_adc.toml`
=================  =====================================================
ss, -40 C, 1.89 V  `BENCH --corner ss_cold --at vdd=1.89`
ff, 85 C, 1.71 V   `BENCH --corner ff_cold --at temp=85 --at vdd=1.71`
ff, 85 C, 1.89 V   `BENCH --corner ff_cold --at temp=85`
=================  =====================================================

ra_gain and cmfb_loop, whose margin is from this revision's cmfb_loop, with
the loop broken at the CMFB pair's gate:

=================  =====  ========  ========  =====  ======  ========
case               gain   settling  injector  sink   margin  CM error
                          (tc)      (uA)      (uA)   (deg)   (mV)
=================  =====  ========  ========  =====  ======  ========
ss, -40 C, 1.89 V  4.134  7.10      31.3      40.8   65.2    1.2
ff, 85 C, 1.71 V   3.116  8.05      235.0     28.0   85.5    27.4
ff, 85 C, 1.89 V   3.299  8.93      337.7     35.6   69.4    6.3
=================  =====  ========  ========  =====  ======  ========

ra_dc over 30 mismatch samples, and bias_startup:

=================  ===========  ==========  ===========  ========  =============
case               I_tail·R_L   tail sigma  inverse      start-up  vcmi left
                   worst (V)    over mean   residual     (us)      after 100 ns
                                            worst (LSB)            (%)
=================  ===========  ==========  ===========  ========  =============
ss, -40 C, 1.89 V  1.233        2.60%       0.195        0.318     8.18
ff, 85 C, 1.71 V   2.181        1.22%       0.073        0.086     3.17
ff, 85 C, 1.89 V   2.880        1.36%       0.160        0.060     1.50
=================  ===========  ==========  ===========  ========  =============

The weaker side of the CMFB is 17.9 uA at the worst of 30 mismatch samples at
ss, -40 C, 1.89 V (row cmfb_headroom_crossing holds the nominal sample).

Hot and fast the constant-gm bias raises the core current to 26.8 uA at
1.71 V and 33.7 uA at 1.89 V, and the tail to about 890 and 1180 uA. The pair
then runs at gm/Id of 3.2 and 2.6 (schematic operating points), and the
injectors carry 235 and 338 uA a side, whose output resistance takes part of
the gain. The gain of 3.12 at ff, 85 C, 1.71 V is the lowest of all cases, 4%
above the specification's 3.0. At 1.71 V there the CMFB has 19 dB of DC gain,
and the output common mode sits 27 mV above vcmo, which is 1.085 V there
(44 mV at the worst of 30 samples). In the schematic the amplifier and bias
draw 1.25 mA at ff, 85 C, 1.71 V and 1.65 mA at 1.89 V. The schematic figures
are operating points of a scratch copy of the ra_gain testbench with the
device currents printed (`signoff sim --schematic --corner ff_cold --at
temp=85 --at vdd=1.71,1.89`).

ra_psrr runs its 30 samples at each locked corner, on the extracted core: the
worst samples give 53.38 dB at tt, 54.73 dB at ss_hot, 44.26 dB at ss_cold and
52.72 dB at ff_cold, with the SAR sampling boosters of this revision.
