Crossings of supply and temperature
===================================

The locked corners pair the slow process with 1.71 V and the fast one with
-40 C and 1.89 V. The crossings below take the other ends of the
specification's ranges with the same process corner, through signoff's `--at`,
which takes temp and vdd together.

Residue amplifier and bias
--------------------------

The short testbenches of the amplifier and the bias, with the extracted core
of the amplifier and the schematic of the bias block:

=================  =====================================================
case               options of `signoff sim signoff/pipeline_adc.toml`
=================  =====================================================
ss, -40 C, 1.89 V  `BENCH --corner ss_cold --at vdd=1.89`
ff, 85 C, 1.71 V   `BENCH --corner ff_cold --at temp=85 --at vdd=1.71`
ff, 85 C, 1.89 V   `BENCH --corner ff_cold --at temp=85`
=================  =====================================================

ra_gain and cmfb_loop:

=================  =====  ========  ========  =====  ======  ========
case               gain   settling  injector  sink   margin  CM error
                          (tc)      (uA)      (uA)   (deg)   (mV)
=================  =====  ========  ========  =====  ======  ========
ss, -40 C, 1.89 V  4.134  7.10      31.3      40.8   71.1    1.2
ff, 85 C, 1.71 V   3.116  8.05      235.0     28.0   89.3    27.4
ff, 85 C, 1.89 V   3.299  8.93      337.7     35.6   77.2    6.3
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
then runs at gm/Id of 3.2 and 2.7 (schematic operating points), and the
injectors carry 235 and 338 uA a side, whose output resistance takes part of
the gain. The gain of 3.12 at ff, 85 C, 1.71 V is the lowest of all cases, 4%
above the specification's 3.0. At 1.71 V there the CMFB has 19 dB of DC gain,
and the output common mode sits 27 mV above vcmo, which is 1.085 V there
(44 mV at the worst of 30 samples). In the schematic the amplifier and bias
draw 1.26 mA at ff, 85 C, 1.71 V and 1.66 mA at 1.89 V.

ra_psrr runs its 30 samples at each locked corner, on the extracted core: the
worst samples give 55.16 dB at tt, 53.88 dB at ss_hot, 41.83 dB at ss_cold and
52.76 dB at ff_cold.
