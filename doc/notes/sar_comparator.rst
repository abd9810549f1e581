SAR comparator
==============

The SAR comparator is a StrongARM latch with an NMOS input pair, followed by
a NOR latch that holds its decision while the StrongARM is reset. The clock
from the logic drives two inverters, which drive the tail switch and the four
reset devices. The StrongARM outputs drive inverters of equal load, so the
held state does not load one side more than the other. Each NOR of the latch
ties its series PMOS stack node to vdda through a minimum PMOS, driven by the
latch's other output, while its output-side PMOS is off. Two inverters drive
outp and outn.

Ports
-----

============  =========  ====================================================
port          direction  function
============  =========  ====================================================
vdda, vssa    supply     1.8 V analog supply
inp, inn      input      SAR array top plates, common mode 1.0 to 1.3 V
clk           input      evaluate while high, reset while low
outp          output     high when inp is above inn, held while clk is low
outn          output     complement of outp
============  =========  ====================================================

Sizing
------

The input pair is 16 x 0.5 um and the latch devices are 2 x 0.3 um. The pair's
width is set by noise (below). The tail switch and the latch set the offset. The tail switch is 2 x 0.3 um. It limits the
current, so the pair integrates longer at a lower overdrive and its gain over
the latch offset rises. Each reset device is 1 um wide, enough to restore
every node in the 2.5 ns low phase.

Results
-------

Figures are from the schematic, by `signoff sim signoff/pipeline_adc.toml
sar_decision --corner CORNER`. The sar_decision testbench feeds two comparators from 1.2 pF MIM top plates
behind 1 kOhm, at 1.15 V common mode, one with +1.5 mV and one with -1.5 mV.
Each holding latch starts with the opposite decision, so the figure includes
the latch flipping. The clock has 100 ps edges behind 50 ohm and each output
is loaded by 10 fF. The figure is the later of the two delays from the clock
(50%) to the rising output (50%). It is printed only when both decisions hold
from 2 ns after the first edge through a reset and a second evaluation.
Figures are from the schematic.

========  ===========
corner    decision ns
========  ===========
tt        0.716
ss_hot    0.962
ss_cold   0.805
ff_cold   0.523
========  ===========

With the first pair of 8 x 0.5 um the decision took 0.94 ns at ss_hot and
1.0 V common mode, the slowest case found, and a bisection on the input over
30 mismatch samples at tt gave an offset sigma of 3.1 mV and a mean of 0.5 mV.
These two runs were outside the signoff benches and were not repeated with the
wider pair. Kickback moves the top plates by up
to 12 mV in common mode and under 1 mV differentially, and the charge returns
at reset. Clocked at 200 MHz without pause, one comparator draws 70 uW at tt.

The noise_sar_comparator testbench estimates the input-referred noise from
.noise, as described in the noise note: 300 uV at tt, 317 uV at ss_hot,
242 uV at ss_cold and 277 uV at ff_cold (schematic, `signoff sim
signoff/pipeline_adc.toml noise_sar_comparator sar_decision --corner
tt,ss_hot,ss_cold,ff_cold`, which also gave the decision times above). The
pair integrates for 293 ps at tt and 395 ps at ss_hot. The figure leaves out
the latch devices and is a lower estimate.

Design failures
---------------

The first sizing (input pair 8 x 0.2 um, latch at minimum length, tail switch
6 x 0.15 um) decided in 0.52 ns at ss_cold, but gave an offset sigma of 8.3 mV
in 12 samples. With the wide tail the pair reached a large overdrive at once,
so its gain was low and the latch offset came through. The longer input
devices, the 0.3 um latch and the narrow tail brought the sigma to 3.1 mV at
a decision time of 0.78 ns at ss_cold.

That pair of 8 x 0.5 um gave a noise estimate of 420 uV at tt and 434 uV at
ss_hot, over the budget of 370 uV at the SAR input. Doubling its width raises
gm at the same tail current and lengthens the integration, so the estimate fell
to 317 uV at ss_hot, and the decision time rose from 0.87 to 0.96 ns there.

The NOR latch first left its series PMOS stack nodes floating. The stage
stress testbench (Mid-rail switches note, Stage device stress) found them
kicked past vdda by the edges of set and reset, so the output-side PMOS held
2.03 V at tt and 2.13 V at ff_cold (`signoff sim signoff/pipeline_adc.toml
stage_stress --corner tt,ff_cold`, before the testbench used gear
integration). Each NOR now ties its stack node as the sub-ADC's do. With the
ties, the StrongARM output still high in reset is kicked past vdda as the
other rises, and its inverter holds 1.956 V at tt and 2.07 V at ff_cold at
any input (gear integration). A 1 um PMOS shorting the outputs in reset, as
in the sub-ADC, raised this to 1.986 V at tt, because the clock's rising edge
kicks both outputs through it, and was left out; the case stands on the open
list.
