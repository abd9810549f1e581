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
the next reset until the next evaluation. A PMOS between the two StrongARM
outputs shorts them in reset. Every NOR, in the latch and in the output gates,
ties its series PMOS stack node to vdda through a minimum PMOS while its
output-side PMOS is off; the tie's gate is the latch's other output, or testb.

Results
-------

The comparator_offset testbench drives the inputs behind 50 ohm a side and the
references behind 5 ohm, loads each tk with 25 fF and each tbk with 20 fF, and
finds two thresholds by 8-step bisections of 0.5 mV resolution: t5
(+5Vref/8) over 500 mV +- 64 mV and t3 (+Vref/8) over 100 mV +- 64 mV. A
threshold is printed only when its search saw both decisions, so a comparator
that never fires prints no offset and its rows fail as unmeasured. offset_mv is
t5 and offset_inner_mv is t3. Each has a sigma row (at most 10 mV) and a row on
the mean +- 3 sigma (within +-42 mV) over 30 samples at tt. Figures are from
the schematic, by `signoff sim signoff/pipeline_adc.toml comparator_offset
--corner tt,ss_hot,ss_cold,ff_cold --samples 0` and, for the mismatch rows,
`--corner tt --samples 30`.

========  ===============  =============  =============
corner    strobe delay ns  t5 offset mV   t3 offset mV
========  ===============  =============  =============
tt        0.438            -1.25          -5.25
ss_hot    0.541            -4.75          -5.75
ss_cold   0.535            1.75           -4.25
ff_cold   0.350            6.25           -4.25
========  ===============  =============  =============

The offsets in this table are without mismatch.

==================================  ========  ==================
30 fixed-seed samples               sigma mV  mean +- 3 sigma mV
==================================  ========  ==================
t5 at tt (rows)                     4.55      -13.3 to 14.0
t3 at tt (rows)                     3.48      -15.8 to 5.1
t5 at ss_cold (no row)              4.52      -10.1 to 17.0
t3 at ss_cold (no row)              3.67      -15.3 to 6.6
==================================  ========  ==================

The mismatch rows also hold at ss_hot and ff_cold (sigma 4.52 and 4.47 mV for
t5, 3.48 and 3.53 mV for t3, mean +- 3 sigma within -16.7 to 21.3 mV), from
`--corner tt,ss_hot,ss_cold,ff_cold --samples 30`.

t5 has the larger sigma at both corners, so it keeps the specification's row
comparator_offset_sigma. An inner comparator was expected to be worse, because
both of its pairs sit near 0.9 V and both pairs' mismatch adds. The run shows
the opposite. Near an outer threshold only the device at 1.15 V of each pair
carries gain, and since it receives half of the differential input, its
mismatch is referred to the input at twice its value. Near an inner threshold
all four devices conduct and both signal devices receive the input, which more
than makes up for the second pair. Each sample takes about 4 s of CPU (two
searches of 8 transients of 4 ns). The block draws 46 uW at tt from vdda and
the references while converting at 10 MS/s. The kickback of the six
comparators moves vinp by about 6 mV behind 50 ohm during integration, and it
is part of the offset figures above.

Input common mode
-----------------

Near an outer threshold one pair of each comparator sits at 0.65 V and carries
almost no current, so the decision compares vinp with the tap at 1.15 V alone.
The outer thresholds therefore move by -2 mV for each mV of input common mode.
The sub_adc_common_mode testbench finds the t5 and t0 thresholds by 9-step
bisections over +-128 mV at input common modes of 0.85, 0.9 and 0.95 V and
prints the largest move (cm_shift_mv). Its row allows 50 mV, which is the
redundancy of Vref/8 less the 42 mV of the offset row and the 8 mV of aperture.
It runs in about 13 s of CPU a corner.

========  ======================  ======================  ============
corner    t5 at 0.85 / 0.95 V mV  t0 at 0.85 / 0.95 V mV  cm_shift_mv
========  ======================  ======================  ============
tt        +101.0 / -102.5         -101.0 / +102.5          102.5
ss_hot    +101.5 / -102.5         -101.5 / +102.5          102.5
ss_cold   +100.5 / -101.0         -100.5 / +101.0          101.0
ff_cold   +101.0 / -102.0         -101.0 / +102.0          102.0
========  ======================  ======================  ============

Figures are from the schematic, by `signoff sim signoff/pipeline_adc.toml
sub_adc_common_mode --corner tt,ss_hot,ss_cold,ff_cold`. A common mode 50 mV
off vcm uses the whole redundancy, and the row is not met. It stands in the
pending list. The input common mode must stay within about 20 mV of vcm.

A square-law pair whose devices both conduct moves by only d/(Vgs - Vt) for each
mV of common mode at a differential input d, but at d = 0.5 V that still needs
0.5 V of overdrive at 0.9 V common mode, which nfet_01v8 cannot give. The fix
is a change of topology in which the comparator pair sees both inputs near the
same voltage whatever the common mode. One such change was simulated and is
described under design failures.

Test mode
---------

While test is high, t0 to t2 are forced high and t3 to t5 low by the output
gates, whatever the comparators decide. The comparators keep running.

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

A threshold subtracted on coupling capacitors was tried against the common-mode
limit. Each comparator had one input pair whose gates were reset to the middle
tap (r8) while strobe was high, through 8 x 8 um MIM capacitors whose far
plates sat on the threshold taps, and the far plates moved to vinp and vinn
through transmission gates once strobe fell. The gates then stayed near 0.9 V
whatever the common mode, and the threshold moved by 2 to 13 mV over +-50 mV
of common mode at the four corners (sub_adc_common_mode). The floating gates
took the StrongARM's kickback, though. The tail node falls about 0.6 V at the
clock edge and pulled each gate down by about 0.1 V, and the far plates' path
to the inputs turned part of that into a differential error. The offset
without mismatch was 10 to 39 mV at t5, and at ss_cold the t3 threshold fell
outside the 64 mV search. Wider transmission gates and neutralising devices
on the drains moved these figures by corner but did not bring them within
the offset rows. A comparator of this kind needs a preamplifier between the
capacitors and the latch, and the preamplifier's bandwidth in the 0.3 ns
between the far plates' switching and the clock costs, by estimate, about 1 mW for the six
comparators. The cell was returned to the threshold pairs, and the common-mode
row stands in the pending list. These figures are from the schematic, by
`signoff sim signoff/pipeline_adc.toml comparator_offset sub_adc_common_mode
--corner tt,ss_hot,ss_cold,ff_cold --samples 0` on the trial cell, which is
not kept.

A second trial split each comparator into two pairs on separate tails. The
high pair compared the input and the tap near 1.15 V directly, and the low pair
compared the input and the tap near 0.65 V through matched PMOS source
followers meant to lift them by one Vsg, so that both pairs would conduct and
their gm would match. The pfet_01v8 follower (10 x 1 um, 36 kOhm load) has a
threshold of 1.05 V at that bias (operating point at tt), so it lifted 0.65 V
to 1.73 V, carried 2 uA and held its output only through the resistor. The
StrongARM's tail then pulled the low pair's gates down by 0.5 V as it
evaluated, and cm_shift_mv was still 93 mV at tt (`signoff sim
signoff/pipeline_adc.toml comparator_offset sub_adc_common_mode --corner tt
--samples 0` on the trial cell, which is not kept). A lift of this kind needs
a device with a lower threshold than the kit's 1.8 V PMOS.

A third trial lifted one input of each outer comparator on a capacitor. The
outer comparator compared one input directly with the other input raised by
r13 - r3 (0.5 V) on a 20 x 20 um MIM capacitor, whose gate side was held on
r13 and whose plate was held on r3 while strobe was high, and whose plate was
switched to the input by a 20 um NMOS when a separate lift driver rose 0.12 to
0.19 ns after strobe fell. Both pairs then sat near the same voltage, and
cm_shift_mv fell to 0.5, 1.5, 2.5 and 1.5 mV at tt, ss_hot, ss_cold and
ff_cold, with the offset rows (t5 sigma 2.3 mV, t3 sigma 4.4 mV over 30
samples), the strobe delay (0.36 to 0.55 ns) and kickback (at most 0.055 LSB)
still met (`signoff sim signoff/pipeline_adc.toml sub_adc_common_mode kickback
--corner tt,ss_hot,ss_cold,ff_cold --samples 0` and `comparator_offset
--samples 30`, schematic). In the whole chain, though, the ramp error at
ss_cold rose from 0.768 to 0.987 LSB, the overload error from 0.603 to 1.269
LSB and the largest residue from 0.764 to 0.826 of the SAR range (`signoff sim
signoff/pipeline_adc.toml chain --corner ss_cold,ff_cold`, extracted core; a
scratch clone with the earlier cell gave 0.768 and 0.603 again). At ss_cold the
sub-DAC's top-plate switch opens 0.27 ns after phi1e falls, later than lift
rises, so the charge that the lift plates draw from the inputs, which depends
on the input, reaches the sample. The lift would have to wait for the top plate
to open at every corner, which leaves the plates less time to settle before the
comparators' clock. A copy of the common-mode testbench that searches t4 and t1 showed that the
+-3Vref/8 thresholds, which that trial left as they are, move by 102.5 mV at tt
and 102 mV at ss_cold over +-50 mV of common mode too. No row holds them.
The cell was returned to the threshold pairs, and the row
stands on the pending list after these three attempts.

The stage stress testbench (Mid-rail switches note, Stage device stress) found
two overstresses in the sub-ADC, in runs made before it used gear
integration (`signoff sim signoff/pipeline_adc.toml stage_stress --corner
tt,ss_hot,ff_cold`, extracted amplifier core, other blocks schematic). The holding latch left the stack node of each NOR floating, and
the edge of set or reset kicked it 0.2 V past vdda, so the output-side PMOS
held 2.02 V at tt and 2.13 V at ff_cold. In reset, the StrongARM output that
was still high was kicked past vdda through the latch devices' gates as the
other output rose, and its inverter and reset device held 1.96 V at tt and
2.09 V at ff_cold. Each NOR now ties its stack node as the sub-DAC's gates do,
and a PMOS shorts the two outputs in reset. The offset, strobe delay and
kickback rows hold with both at every corner (figures above, and kickback
0.007 to 0.039 LSB from `signoff sim signoff/pipeline_adc.toml kickback
--corner tt,ss_hot,ss_cold,ff_cold`, extracted amplifier core).
