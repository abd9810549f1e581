Noise estimates
===============

Every noise figure of the converter is an estimate from ngspice's ``.noise``
at an operating point. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the sampling and clocked blocks are analysed in
the steady state that each one holds just before it samples or decides. The
figures are referred to the input of the block named below, in uV rms, and are
from the schematic. Each testbench prints its figure as ``name = number`` for
the model of the chain.

===========================  ====================  ===========  =====================
figure                       testbench             referred to  budget (uV rms)
===========================  ====================  ===========  =====================
``sampling_ktc_uv``          noise_sampling        stage input  23
``ra_noise_uv``              noise_residue_amp     RA input     55
``sar_comparator_noise_uv``  noise_sar_comparator  SAR input    370 with the SAR kT/C
===========================  ====================  ===========  =====================

The budgets are those of the plan, section Budgets, and each figure is held
to its budget by a row (noise_sampling_budget, noise_residue_amp_budget and
noise_sar_comparator_budget), so that CI runs the three testbenches at every
corner. The amplifier row is not met and stands on the pending list with its
figures. The SAR line there is
100 uV at the stage input for the SAR comparator and the SAR kT/C together,
which is 370 uV at the SAR input for beta1 = 3.7.

Methods
-------

noise_sampling holds the sub-DAC in track mode (phi1 and phi1e high) with the
bias block, the residue amplifier on its top plates and the input at vcm behind
silent 50 ohm resistors. The charge frozen on a top plate when phi1e opens is
the capacitance of its units times the top-plate voltage less the unit-weighted
mean of their bottom plates. A behavioural probe forms that difference for each
side, and ``.noise`` integrates it from 1 kHz to 100 GHz. The figure is
differential and, being a charge over the array's capacitance, already
referred to the stage input. The testbench also prints the capacitance a side
that kT/C would give for the same noise (``sampling_equivalent_pf``), a check
that follows the array as it is resized. Its unit weights (six elements of two
units, the PN unit and three units at vcm) are written into the probe. The gate
boosters keep their charge on capacitors, which an operating point leaves
undefined, so their gates are set to vcm + 0.85 vdda through silent 1 GOhm
resistors. Without them the bottom plates reach the input through the PMOS
alone and the estimate doubles.

noise_residue_amp runs the amplifier with its loads, CMFB and bias block into
the SAR array tracking through its sampling switches. The output is the SAR top
plates, which is what the SAR samples, integrated from 1 kHz to 10 GHz and
divided by the differential gain at 10 kHz. The four sampling switch devices
are taken out of the sum, because their noise is the SAR kT/C. It is printed
as ``ra_noise_switches_uv`` (at the SAR input). The booster of the SAR
sampling switch is not precharged at the operating point, so the PMOS carries
the array. This gives a 28 MHz corner at tt, the same as the settling in the
ra_gain transient.

noise_sar_comparator cannot use the latch's own operating point. With the clock
high and the inputs balanced the latch sits at its metastable point, where the
input pair is in triode and the gain to the latch outputs is 0.005, and the
input-referred density comes out at 3.9 uV/sqrt(Hz). The estimate instead takes
the input-referred density at 100 MHz of a copy of the cell's input pair and
tail switch (8 x 0.5 um and 2 x 0.3 um) at the start of evaluation, with the
drains held at the supply through silent resistors. It multiplies this by the
square root of 1/(2 t), the noise bandwidth of an integrator over the
comparator's own integration time t. t runs from the clock edge to the point
where the mean of the latch outputs has fallen 0.5 V, where the latch PMOS take
over, in a transient of the cell at 1.15 V common mode. The latch devices' own
noise is left out, so the figure is a lower estimate. The copy's sizes must
follow the cell.

Each of the three testbenches takes 1 to 2 s of CPU a corner.

Results
-------

Figures from ``signoff sim signoff/pipeline_adc.toml noise_sampling
noise_residue_amp noise_sar_comparator --corner tt,ss_hot,ss_cold,ff_cold``,
schematic, with the sub-DAC of 16 units of 24 x 24 um a side and the
extracted residue amplifier core with its push-pull CMFB, whose two lines
were rerun after its layout was drawn.

=========================  ======  ======  =======  =======
figure (uV rms)            tt      ss_hot  ss_cold  ff_cold
=========================  ======  ======  =======  =======
sampling kT/C              14.7    16.1    14.3     13.5
equivalent pF a side       38.4    38.0    31.7     35.3
RA, at its input           90.7    99.2    73.8     82.9
SAR kT/C, at SAR input     56.0    61.3    49.2     51.7
SAR comparator, SAR input  300     317     242      277
=========================  ======  ======  =======  =======

The sampling figure is within its budget. The equivalent capacitance is about
twice the 19 pF of units a side, because the 50 ohm source is silent in the
testbench and takes part of the sampling network's bandwidth from the switch
and top-plate reset, whose noise alone is counted. The first array, 16 units
of 75 fF a side, gave 71.3 uV at tt.

The residue amplifier is about 1.8 times its budget at ss_hot. At tt on the
schematic core it gives 92.1 uV at its input (100.6 uV at ss_hot), and the
per-device totals of ``.noise`` (a scratch copy of the testbench with the
totals of the amplifier's devices printed, by `signoff sim --schematic
--corner tt,ss_hot`) are 208 uV at the SAR top plates from each side of the
input pair (four units), 72 uV from each injector and 44 uV from each sink
floor device, against 356 uV in all. The input pair is therefore about 68% of
the noise power, mostly flicker noise. Meeting 55 uV needs about four times
the pair's gate area, which loads the settling at ss_hot and redraws the core.

Three pairs of larger area were run on the schematic core at tt and ss_hot
(`signoff sim signoff/pipeline_adc.toml noise_residue_amp ra_gain --corner
tt,ss_hot --schematic` on a scratch edit of the cell, the same W/L at the same
tail current). These runs were made while the schematic still wrote the pair,
tail and injectors as single wide devices, which gained about 3% more than the
drawn fingers; their first row is that cell as it was.

==============  =====================  ======================  =========
input pair      noise tt / ss_hot, uV  settling ss_hot, tau    gain tt
==============  =====================  ======================  =========
15.4 x 1 um     92.3 / 99.8            9.00                    3.95
30.8 x 2 um     75.6 / 83.3            9.03                    4.00
46.2 x 3 um     70.5 / 78.4            10.7                    4.06
61.6 x 4 um     68.2 / 76.1            9.03                    4.08
==============  =====================  ======================  =========

The noise levels off near 65 uV at tt as the flicker term goes, because the
pair's thermal noise and the CMFB injectors and sinks remain. At the same tail
current the budget of 55 uV is therefore out of reach, and a larger tail costs
power that the converter does not have (2.39 mW at tt against 2.5 mW). The cell
keeps its drawn pair, and the row stands on the pending list with these
attempts. With the first
amplifier at tt the input pair gave 222 uV a device at the top plates, of
which 178 uV was flicker noise integrated from 1 kHz, and the CMFB injectors
and sinks a larger share than the plan expected. The push-pull CMFB left the
total about where it was.

The SAR comparator estimate was 434 uV at ss_hot against 370 uV with an input
pair of 8 x 0.5 um. With 16 x 0.5 um it is 317 uV, and 323 uV with the SAR
kT/C, or about 85 uV at the stage input against 100 uV (`signoff sim
signoff/pipeline_adc.toml noise_sar_comparator --corner tt,ss_hot,ss_cold,ff_cold`,
schematic). It is a lower estimate, because it leaves out the latch.

res_high_po makes noise in ``.noise``. The kit's subcircuit has two R elements
(rhead, rbody) whose models leave noise on, and the per-device summary of
noise_residue_amp at tt, in a run on the schematic core, listed
``r.xdut.xrlp.rbody`` with 43 uV of thermal noise
at the top plates and no flicker term. KLU is known to break ``.noise`` in
this ngspice, so every noise testbench sets ``.options sparse``. The effect of
KLU on these decks was not measured.
