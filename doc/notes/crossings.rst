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

The amplifier's testbenches were run again at the six crossings on this
revision's extracted core (`signoff sim doc/crossings/crossings.toml ra_gain
cmfb_loop ra_dc ra_memory --corner ... --samples 0`):

=====================  =====  ========  ========  ======  ========  ========
crossing               gain   settling  CMFB DC   margin  CM error  weaker
                              (tc)      gain dB   (deg)   (mV)      side uA
=====================  =====  ========  ========  ======  ========  ========
ss_cold_high           4.136  7.37      48.1      71.2    12.3      33.4
ff_hot_low             3.109  8.00      25.0      77.8    8.9       27.9
ff_hot_high            3.308  8.64      34.0      73.1    16.3      35.6
ss_hot_passives_low    2.962  10.22     18.1      82.5    1.8       25.9
ff_cold_passives_high  4.193  7.23      42.7      79.4    8.3       13.1
ss_cold_passives_low   3.741  9.26      18.6      72.6    9.0       17.0
=====================  =====  ========  ========  ======  ========  ========

The schematic table above predates the present CMFB, and its margins were
taken with the loop broken at the sense node, which leaves the sense
resistors' pole out. Slow and hot with the passives low the gain stays under
the specification's 3.0, and this is listed as pending. Every other row of these testbenches holds
at the six crossings. At ss, -40 C, 1.89 V with the passives low, the supply
that cmfb_headroom_crossing adds, the CMFB keeps 56.7 degrees, which is also
listed. The row cmfb_dc_gain_crossing of the crossings configuration holds the
loop's DC gain above 0 dB slow and cold with the passives low, where the loop
once lost its gain (residue amplifier note).

The other blocks' testbenches ran at ss_cold_passives_low on this revision,
and every row holds there except sub_adc_common_mode (101.5 mV), which misses
at every corner. bias_startup does not run at the six crossings, because its
post-processing holds design currents for the locked corners and the supply
and temperature crossings only.

Sub-DAC
-------

=======================================  ============  ==========  ===========  ===================  =====================
figure                                   ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
=======================================  ============  ==========  ===========  ===================  =====================
largest device voltage V (at most 1.95)  1.960         1.791       1.963        1.812                1.949
=======================================  ============  ==========  ===========  ===================  =====================


The reference settling row (sub_dac_reference_settling) holds at every
crossing, at 7.9 ns at most. The device stress exceeds 1.95 V at 1.89 V by up
to 13 mV (21 mV, 1.971 V, in a rerun with the drawn core, `signoff sim
doc/crossings/crossings.toml dac_stress --corner ... --samples 0`), in the booster hold gates (xh1, xh2) and the phi1e buffer, whose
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

ra_gain and cmfb_loop on this revision:

=================  =====  ========  ========  =====  ======  ========
case               gain   settling  injector  sink   margin  CM error
                          (tc)      (uA)      (uA)   (deg)   (mV)
=================  =====  ========  ========  =====  ======  ========
ss, -40 C, 1.89 V  4.136  7.37      33.4      39.4   71.2    12.3
ff, 85 C, 1.71 V   3.109  8.00      227.6     27.9   77.8    8.9
ff, 85 C, 1.89 V   3.308  8.64      341.7     35.6   73.1    16.3
=================  =====  ========  ========  =====  ======  ========

ra_dc over 30 mismatch samples on this revision, and bias_startup from the
revision before the CMFB mirror changed:

=================  ===========  ==========  ===========  ========  =============
case               I_tail·R_L   tail sigma  inverse      start-up  vcmi left
                   worst (V)    over mean   residual     (us)      after 100 ns
                                            worst (LSB)            (%)
=================  ===========  ==========  ===========  ========  =============
ss, -40 C, 1.89 V  1.219        2.58%       0.203        0.318     8.18
ff, 85 C, 1.71 V   2.178        1.23%       0.074        0.086     3.17
ff, 85 C, 1.89 V   2.891        1.38%       0.131        0.060     1.50
=================  ===========  ==========  ===========  ========  =============

The weaker side of the CMFB is 20.5 uA at the worst of 30 mismatch samples at
ss, -40 C, 1.89 V (row cmfb_headroom_crossing holds the nominal sample).

Hot and fast the constant-gm bias raises the core current to 26.8 uA at
1.71 V and 33.7 uA at 1.89 V, and the tail to about 890 and 1180 uA. The pair
then runs at gm/Id of 3.2 and 2.6 (schematic operating points), and the
injectors carry 235 and 338 uA a side, whose output resistance takes part of
the gain. The gain of 3.11 at ff, 85 C, 1.71 V is the lowest of these cases,
4% above the specification's 3.0. At 1.71 V there the CMFB has 25 dB of DC
gain, and the output common mode sits 8.9 mV above vcmo (34 mV at the worst of
30 samples). In the schematic the amplifier and bias
draw 1.25 mA at ff, 85 C, 1.71 V and 1.65 mA at 1.89 V. The schematic figures
are operating points of a scratch copy of the ra_gain testbench with the
device currents printed (`signoff sim --schematic --corner ff_cold --at
temp=85 --at vdd=1.71,1.89`).

ra_psrr runs its 30 samples at each locked corner, on the extracted core: the
worst samples give 56.05 dB at tt, 53.15 dB at ss_hot, 47.82 dB at ss_cold and
48.79 dB at ff_cold on this revision.
