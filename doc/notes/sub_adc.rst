Sub-ADC
=======

The sub-ADC contains six StrongARM comparators that share one clock, a
resistor ladder that gives their thresholds, and a holding latch per
comparator. Each comparator has a signal pair (vinp, vinn) and a threshold pair
(refp, refn) on one tail switch. The left branch carries vinp and refn, the
right branch vinn and refp, so the left branch wins when vinp - vinn is above
refp - refn. The ladder is 16 segments of res_high_po, 1.41 um wide and about
2 kOhm each, between vrefp and vrefn. It draws 25 uA, and every tap in use is
decoupled by a 1.8 pF MIM capacitor.

Ports
-----

===============  =========  ==================================================
port             direction  function
===============  =========  ==================================================
vdda, vssa       supply     1.8 V analog supply
vinp, vinn       input      stage input, common mode vcm (0.9 V)
vrefp, vrefn     input      1.3 V and 0.5 V, the ends of the ladder
strobe           input      phi1e, comparators reset while high
test             input      forces the D1 = 0 code while high
t0 .. t5         output     high when vinp - vinn is above threshold k
tb0 .. tb5       output     complement of tk
===============  =========  ==================================================

==========  ========  ========  ==================
comparator  refp tap  refn tap  threshold (V diff)
==========  ========  ========  ==================
t0          3         13        -0.5
t1          5         11        -0.3
t2          7         9         -0.1
t3          9         7         +0.1
t4          11        5         +0.3
t5          13        3         +0.5
==========  ========  ========  ==================

Taps are counted from vrefn in 50 mV steps.

Timing
------

The comparators are reset while strobe is high and evaluate after it falls.
Three inversions around an RC delay the comparator clock by 0.35 to 0.54 ns
from the fall of strobe, so the sub-DAC top plate is already open when the
tails turn on. The capacitor of the RC is the gate of an nfet_01v8 rather than
a MIM capacitor. Its charge below mid-rail falls at the slow corner while
res_high_po rises. A 5 kOhm res_high_po gives 0.13 to 0.17 ns over the four
corners on the gate, and 0.11 to 0.20 ns on a MIM capacitor.

Each tail switch is 2 x 0.5 um, so it limits the current. The pairs then
integrate for about 0.5 ns at a lower overdrive and kick the inputs less. A
decision reaches the holding latch about 1 ns after strobe falls, and within
2.5 ns for an input 0.25 mV from a threshold at ss_cold. The StrongARM outputs drive
inverters of equal load into a NOR latch, which holds the decision through
the next reset until the next evaluation.

Test mode
---------

While test is high, t0 to t2 are forced high and t3 to t5 low by the output
gates, whatever the comparators decide. The comparators keep running.

Results
-------

The comparator_offset testbench drives the inputs behind 50 ohm a side and the
references behind 5 ohm, loads each tk with 25 fF and each tbk with 20 fF, and
finds the threshold of t5 by an 8-step bisection over 500 mV +- 64 mV
(0.5 mV resolution). Figures are from the schematic, by `signoff sim
signoff/pipeline_adc.toml comparator_offset --corner CORNER` (and `--samples
30` at tt).

========  ===============  ===========================
corner    strobe delay ns  t5 offset, no mismatch (mV)
========  ===============  ===========================
tt        0.436            -1.25
ss_hot    0.538            -4.75
ss_cold   0.532            2.25
ff_cold   0.349            6.75
========  ===============  ===========================

The 30-sample mismatch run at tt gives a sigma of 4.79 mV and a range of the
mean +- 3 sigma from -16.7 to 12.0 mV. The block draws 46 uW at tt from vdda
and the references while converting at 10 MS/s.

Limits
------

Near an outer threshold one pair of each comparator sits at 0.65 V and carries
almost no current, so the pair at 1.15 V sets both the gain and the offset.
The outer thresholds therefore follow the input common mode. At tt the
threshold of t5 moves by -2.0 mV per mV of common mode (0.601 V at 0.85 V,
0.397 V at 0.95 V). The input common mode must stay close to vcm.

The kickback of the six comparators moves vinp by about 6 mV behind 50 ohm
during integration. It is part of the offset figures above.

Design failures
---------------

The first holding latch was a NAND pair driven straight from the StrongARM
outputs. The gate capacitance it presented depended on the held state, so the
comparator favoured its previous decision and the t5 threshold moved by
+49 mV when the latch started low. Inverters of equal load now drive a NOR
latch.

Input devices of 1 um2 gave an offset sigma of 9.6 mV in eight samples. Near
an outer threshold the mismatch of the strong pair is referred to the input at
twice its value, because half of the differential input reaches it. The input
devices are now 10 x 0.5 um.

With these devices and a 4 x 0.15 um tail switch, the tail node fell within
100 ps and the channel charge moved vinp by 50 mV during integration. The
threshold moved by +43 mV. Kickback-cancelling devices on the clock were tried
and released their charge too early. The tail switch is now 2 x 0.5 um, and
the offset without mismatch is within 7 mV at every corner.

An inverter chain with an RC on a MIM capacitor gave a strobe delay from
0.44 ns at ff_cold to 0.85 ns at ss_cold, because res_high_po and the MIM
capacitor both rise at the slow corners. The RC capacitor is now a gate.

With a 50 ps maximum step the bisection found a threshold 4 mV away from the
one at 5 ps. The testbench now uses 25 ps, within 0.5 mV of the finer step.

With strobe held high the testbench first printed strobe_delay_ns = 0, from
the initial value of the figure. The figure is now printed only when the
measurement has succeeded.
