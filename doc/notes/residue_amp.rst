Residue amplifier
=================

The residue amplifier is an NMOS differential pair with res_high_po loads and
no feedback around it. The pair runs at the current density of the reference
device in the bias block, which is a beta multiplier on the same resistor
type, so the pair's gm follows 1/R and the gain gm·R_L holds near 4 over the
corners. With the actual resistance at each corner, gm·R of the reference
device lies between 0.754 and 0.794, and gm·R_L of the pair between 4.41 and
4.58. The output resistances of the pair, injectors, sinks and sense
resistors bring the gain to 3.88 to 4.25.

The tail cannot take its gate from nbias directly, because the reference
device runs at about 0.3 V of overdrive and the tail has only 0.19 to 0.31 V
across it. Half the reference current is therefore copied through a PMOS
mirror into a wide diode, and the tail is 56 times that diode, at about
2.6 uA/um.

A common-mode feedback loop holds the output common mode at vcmo. Two 100 kOhm
res_high_po resistors sense it, a degenerated NMOS pair compares it with
vcmo, and the amplifier output drives the gates of two PMOS injectors, one at
each output. Two fixed NMOS sinks from nbias let the loop pull the outputs
down as well as up. The differential gain is set by the tail alone.

Ports
-----

===========  =========  ======================================================
port         direction  function
===========  =========  ======================================================
vdda, vssa   supply     1.8 V analog supply
inp, inn     input      sub-DAC top plates, common mode vcmi
outp, outn   output     to the SAR array, common mode vcmo; outp rises with inp
nbias        input      gate of the bias reference device
vcmo         input      common-mode target, 1.11 to 1.17 V
===========  =========  ======================================================

Sizing
------

The pair is 15.5 x 1 um, 13 times the reference width, and carries 291 uA a
side at tt. The loads are 3.2 kOhm. Two constraints set the current. The
full-steering output I_tail·R_L must stay at or above 1.1 V at ss_cold, where
the constant-gm bias gives the least current (0.56 times the tt value), and
R_L must stay near 3.2 kOhm for settling into 1.6 pF. Together they need
582 uA in the tail at tt, about 45% above the 400 uA of Architecture of the
pipelined ADC (Blocks), which would hold only with a tail current constant
over the corners. The channel length is
1 um in the pair, the reference and the sinks, because the output resistance
of 0.5 um devices took 7% more gain at ss_hot than at ss_cold.

The injectors are 100 x 1 um, wide enough to source 160 uA at ss_hot with
0.1 V of saturation margin at the highest output. Their gates, about 1.5 pF
in all, set the dominant pole of the common-mode loop. The cmfb amplifier
runs at about 2 uA with 100 kOhm of degeneration, so its gm is low and the
loop crosses unity near 1.7 MHz, well below the output pole at 24 to 41 MHz.
The
cmfb_loop testbench breaks the loop at the sense node cms, so the net keeps
that name in the schematic and must keep it as a label in the layout.

Results
-------

Figures are from the schematic, by `signoff sim signoff/pipeline_adc.toml
BENCH --corner CORNER` for ra_gain, cmfb_loop and ra_psrr (30 samples), with
the SAR array tracking as load (sample
high, reset and switch controls low), inputs at vcmi behind 50 ohm and the
references behind 5 ohm. Injector current is positive when sourcing.

========  =====  =====  ==========  =========  ========  ======  ========
corner    gain   gm/Id  I_tail·R_L  output CM  injector  margin  crossing
                        (V)         (V)        (uA)      (deg)   (MHz)
========  =====  =====  ==========  =========  ========  ======  ========
tt        4.036  4.81   1.861       1.141      84.8      84.5    1.71
ss_hot    3.878  4.19   2.109       1.109      121.2     83.8    1.66
ss_cold   4.250  8.01   1.145       1.136      -0.5      87.2    0.60
ff_cold   4.191  6.08   1.498       1.173      12.1      86.5    1.19
========  =====  =====  ==========  =========  ========  ======  ========

The differential input capacitance is 109 to 113 fF a side. The supply
rejection at 10 MHz over 30 mismatch samples at tt is 57.8 dB at the worst
sample and 104 dB without mismatch. The bias block and the amplifier draw
749 uA at tt (1.35 mW), of which 75 uA is the bias.

A DC sweep of the differential input to 0.153 V (0.17 V times the top-plate
attenuation of 0.9), with 1.6 pF of MIM on each output, was run outside the
signoff benches. The slope at the end of the range is 0.85 of the slope at
zero at ss_hot and ss_cold and 0.92 at tt and ff_cold. A fifth-order odd
inverse leaves at most 39 uV of input residual (0.03 LSB at 10 bits, at
ss_hot). The input devices keep 0.084 V of saturation margin and the
injectors 0.095 V at ss_hot, the tightest corner.

Settling
--------

ra_gain steps the input by 0.15 V and prints the settling of the SAR top
plates 43 ns later in time constants, ln(step / error). With the SAR array
the figures are 7.0 at tt, 4.3 at ss_hot, 1.6 at ss_cold and 10.1 at ff_cold.
With 1.6 pF of MIM in place of the array they are 8.0, 6.3, 7.1 and 10.2.
The difference comes from the array. At ss_cold its sampling switch conducts
through the PMOS alone, at about 4 kOhm, because the NMOS sees 0.57 V of gate
drive against a threshold of 0.95 V at a 1.14 V common mode, and the bottom
plates are held at vcm only weakly. The same weak hold lets the bottom plates
carry about 0.5 V of each volt of supply ripple at ss_cold, which brings the
worst of 30 mismatch samples down to 43 dB there. With MIM loads that sample
gives 71.5 dB.

Other supply and temperature crossings
--------------------------------------

These runs use the ra_gain and cmfb_loop testbenches with the temperature or
supply of a corner changed.

=====================  =====  ==========  =========  ========  ======
case                   gain   I_tail·R_L  output CM  injector  margin
                              (V)         (V)        (uA)      (deg)
=====================  =====  ==========  =========  ========  ======
ff, 85 C, 1.71 V       3.420  2.613       1.074      237.1     86.3
tt, 85 C, 1.71 V       3.697  2.330       1.092      165.6     84.7
ff, -40 C, 1.71 V      4.050  1.400       1.107      36.5      86.9
ss, 85 C, 1.89 V       4.013  2.244       1.181      110.4     83.1
tt, -40 C, 1.89 V      4.312  1.333       1.187      -11.8     87.6
ss, -40 C, 1.89 V      4.394  1.218       1.204      -21.9     94.9
=====================  =====  ==========  =========  ========  ======

Every case holds the specification's 3.0 to 5.0. Hot and fast at 1.71 V the
pair's output resistance (26 kOhm) and the injectors, which then source
237 uA, take 16% of the gain. At ss, -40 C and 1.89 V the sinks reach their
limit of 22 uA, and the output common mode rests 0.07 V above vcmo, which
leaves more headroom to the pair, not less.

Design failures
---------------

With 0.5 um devices in the pair and the reference, the gain ranged from 3.67
at ss_hot to 4.27 at ss_cold. The pair's output resistance was 32 kOhm at
ss_hot and 73 kOhm at ss_cold, and the injectors added a further 52 kOhm at
ss_hot. The pair, reference and injectors are now 1 um long.

vcmo first came from a diode and a resistor fed by the core current. It was
0.98 V at tt and 0.93 V at ff_cold, where the outputs would have needed more
than the sinks could take, and the output common mode stayed 0.18 V above it.
vcmo is now a divider onto a diode in the bias block.

At first R_B was 8 kOhm, and I_tail·R_L fell to 1.07 V at ss_cold. R_B is now
7.5 kOhm, and gm/Id at ss_cold is 8.0.

The tail headroom in vcmi grows with the core current and reached 0.36 V at
ss_hot, which left the input devices 0.036 V from triode at the end of the
input range. The vcmi resistor is now 11 kOhm, for 0.26 V at tt and 0.31 V
at ss_hot.

The first loop-gain testbench forced the gate of the cmfb amplifier, behind
a 10 kOhm resistor from the sense node. The resistor then loaded the sense
node to the injection source, and the loop showed 35 degrees of margin that
it did not have. The loop is now broken at the sense node itself, with the
return taken from the output common mode.

In ra_psrr a measure at a single AC frequency failed as out of interval. The
testbench now reads the value from the vector of the one-point sweep.

Plain ngspice runs outside signoff first gave 63.7 dB on a mismatch sample for
which signoff gave 43.1 dB. Signoff starts ngspice in HSPICE compatibility
mode, which draws mismatch for each instance. Scratch runs now use the same
start-up file.
