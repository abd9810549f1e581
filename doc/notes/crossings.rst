Crossings
==

Residue amplifier and bias
--------------------------

These short testbenches were run with signoff's `--at` on the locked corners,
which keeps each corner's passives and changes only the supply and the
temperature:

=================  =====================================================
case               options of `signoff sim signoff/pipeline_adc.toml`
=================  =====================================================
ss, -40 C, 1.89 V  `BENCH --corner ss_cold --at vdd=1.89`
ff, 85 C, 1.71 V   `BENCH --corner ff_cold --at temp=85 --at vdd=1.71`
ff, 85 C, 1.89 V   `BENCH --corner ff_cold --at temp=85`
=================  =====================================================

ra_gain and cmfb_loop:

=================  =====  =====  ==========  ========  ========  =====  ======  ========
case               gain   gm/Id  I_tail·R_L  settling  injector  sink   margin  CM error
                                 (V)         (tc)      (uA)      (uA)   (deg)   (mV)
=================  =====  =====  ==========  ========  ========  =====  ======  ========
ss, -40 C, 1.89 V  4.100  6.92   1.287       7.06      36.4      50.8   69.0    1.2
ff, 85 C, 1.71 V   3.094  3.23   2.165       8.45      231.2     29.0   86.3    34.9
ff, 85 C, 1.89 V   3.292  2.68   2.882       11.54     330.4     36.9   76.9    8.7
=================  =====  =====  ==========  ========  ========  =====  ======  ========

ra_dc over 30 mismatch samples, and bias_startup:

=================  ===========  ==========  ===========  ========  =============
case               I_tail·R_L   tail sigma  inverse      start-up  vcmi left
                   worst (V)    over mean   residual     (us)      after 100 ns
                                            worst (LSB)            (%)
=================  ===========  ==========  ===========  ========  =============
ss, -40 C, 1.89 V  1.221        2.56%       0.283        0.313     7.92
ff, 85 C, 1.71 V   2.135        0.76%       0.067        0.090     3.09
ff, 85 C, 1.89 V   2.827        0.93%       0.170        0.058     1.46
=================  ===========  ==========  ===========  ========  =============

The weaker side of the CMFB is 27.0 uA at the worst of 30 mismatch samples at
ss, -40 C, 1.89 V (row cmfb_headroom_crossing holds the nominal sample).

Hot and fast the constant-gm bias raises the core current to 26.8 uA at
1.71 V and 33.7 uA at 1.89 V, and the tail to 890 and 1180 uA. The pair then
runs at gm/Id of 3.2 and 2.7, and the injectors carry 231 and 330 uA a side,
whose output resistance takes part of the gain. The gain of 3.09 at ff, 85 C,
1.71 V is the lowest of all cases, 3% above the specification's 3.0. At
1.71 V there the CMFB has 26 dB of DC gain, and the output common mode sits
35 mV above vcmo, which is 1.085 V there (56 mV at the worst of 30 samples). The amplifier and bias
draw 1.26 mA at ff, 85 C, 1.71 V and 1.66 mA at 1.89 V.

ra_psrr runs its 30 samples at each locked corner: the worst samples give
51.95 dB at tt, 50.74 dB at ss_hot, 44.51 dB at ss_cold and 47.77 dB at
ff_cold.
