Pipelined ADC, 10 bits at 10 MS/s, SKY130
==========================================

The IP is a 10-bit, 10 MS/s pipelined analog-to-digital converter for the
receive path of a SKY130 radio SoC. A 2.5-bit first stage samples the input on
the bottom plates of a capacitor sub-DAC, which also injects a pseudorandom
sequence (PN) of ±Vref/16. An open-loop resistor-loaded pair with common-mode
feedback amplifies the residue by about 4 into a 9-bit SAR backend. The logic
corrects the amplifier's nonlinearity with a fifth-order odd inverse
polynomial whose coefficients a1, a3 and a5 adapt in the background from the
correlation of the PN with the corrected residue. An offset register removes
the even-order error that an offset after the amplifier leaves. A test mode
measures a1 with the input shorted and shifts the coefficients out serially.

The analog part (pipeline_adc) holds five blocks on nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po. The logic (adc_digital) holds the sequencer and
the calibration engine and is clocked at 200 MHz, 20 cycles a conversion.

Block diagram
-------------

::

   vinp/vinn --+-------------> sub_adc (6 StrongARM, ladder) --t[5:0]--+
               |                                                       v
               +--> sub_dac (16 units a side, bottom-plate) <-- pn -- sequencer <-- clk 200 MHz
                      | top plates                              ^       |
                      v                                         |       v
                   residue_amp (gain 4, CMFB) --> sar_cdac + sar_comparator
                      ^                                 | decision
                   bias (beta multiplier) --------------+
   adc_digital: d1, pn, code --> offset, a1 a3 a5 --> dout[9:0]; adaptation;
                test mode; serial read-out

Pins
----

The analog top (pipeline_adc) and the logic (adc_digital) are placed side by
side. The SoC connects the pins below. The pins between the two halves (the
phases, the SAR controls, t[5:0] and the comparator decision) are wired inside
the IP and listed after them.

==============  =========  ===============================================
pin             direction  function
==============  =========  ===============================================
vdda, vssa      supply     analog supply, 1.8 V, and ground
vinp, vinn      in         differential input, common mode vcm
vrefp, vrefn    in         references, 1.3 V and 0.5 V
vcm             in         common-mode reference, 0.9 V
clk             in         200 MHz master clock
rst_n           in         asynchronous reset, active low
test_mode       in         test mode request, level
dout[9:0]       out        corrected output, two's complement
dout_valid      out        one-cycle pulse with each new dout
serial_data     out        test read-out of a1, a3 and a5
serial_valid    out        high while serial_data carries a read-out bit
test_done       out        high from the end of the read-out until test_mode falls
==============  =========  ===============================================

==========================  ==========================  ===========================================
signal                      from, to                    function
==========================  ==========================  ===========================================
phi1, phi1e, phi2           adc_digital, pipeline_adc   sampling, top-plate and amplifying phases
pn                          adc_digital, pipeline_adc   PN bit of the frame
test                        adc_digital, pipeline_adc   ties the sampled and sub-ADC inputs to vcm
sar_sample, sar_rst         adc_digital, pipeline_adc   SAR tracking and top-plate short
sar_clk                     adc_digital, pipeline_adc   SAR comparator clock
up[7:0], dn[7:0]            adc_digital, pipeline_adc   SAR group controls, Vcm-based switching
t[5:0]                      pipeline_adc, adc_digital   sub-ADC thermometer decision
decision                    pipeline_adc, adc_digital   SAR comparator output
==========================  ==========================  ===========================================

Operating conditions
--------------------

===========================  =====================================  =========
quantity                     condition                              unit
===========================  =====================================  =========
supply vdda                  1.71 to 1.89 (1.8 typical)             V
junction temperature         -40 to 85                              C
vrefp, vrefn, vcm            1.3, 0.5, 0.9, each behind 5 ohm       V
Vref = vrefp - vrefn         0.8                                    V
input full scale             ±0.7 differential (±7/8·Vref)          V
input within device rating   ±1.8 at ss_hot, ±1.45 at ss_cold;      V
                             none at tt and ff_cold (below)
input common mode            vcm                                    V
input source                 50 ohm a side                          ohm
master clock                 200, 20 cycles a conversion            MHz
conversion rate              10                                     MS/s
===========================  =====================================  =========

Inputs beyond full scale saturate the output at the end code of their sign.
The input within device rating is the largest differential input for which
every device of the stage stays within the kit's 1.95 V, as the stage_stress
testbench measures it in groups at 0.7, 0.84, 1.1, 1.45 and 1.8 V (each side
at a rail), on this revision. At ss_cold the residue amplifier passes 1.95 V
with the input at the rails. At tt and ff_cold no input keeps every device
within it: the SAR comparator's StrongARM outputs pass vdda in reset (1.956 V
at tt), and at ff_cold logic edges take the sub-ADC, the SAR array and the
SAR comparator to 2.00 to 2.07 V and the sub-DAC to 1.985 V. These stand on
the open list.
Process corners judged are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, passives
high), ss_cold (1.71 V, -40 C, passives high) and ff_cold (1.89 V, -40 C,
passives low).

Electrical characteristics
--------------------------

The tables below are generated from one sign-off run (named in the first line
of the included file). Each figure names where it comes from: ``model`` is the
real-number model with the calibration logic, on parameters that the model's
testbench simulates at that corner; ``schematic`` is the blocks' schematics
with estimated wire loads; ``extracted`` is the drawn residue amplifier core,
extracted for capacitance; ``extracted core`` is a testbench in which the
amplifier core is extracted and the other blocks are schematics; ``logic`` is
the RTL or the routed logic. Min and max span the four corners and, where a
row runs mismatch samples, every sample. Typ is the tt figure, or the mean of
its samples. A row with a single corner is held at tt only. Rows marked not met
stand on the project's open list with their reasons.

.. include:: datasheet_tables.rst

Noise figures are estimates from ngspice's ``.noise`` at the operating point
that each clocked block holds before it samples or decides, because ngspice
has no periodic noise analysis. The model draws its noise from these
estimates.

Timing
------

A conversion frame is 20 cycles of the 200 MHz master clock. Cycle k spans
5k to 5k + 5 ns.

==================  ===========================  ============================
signal              high                         edges in the frame (ns)
==================  ===========================  ============================
phi1                cycles 0 to 9.5              rises 0, falls 47.5
phi1e               cycles 0 to 8                rises 0, falls 45
phi2, sar_sample    cycles 10 to 18              rises 50, falls 95
sar_rst             cycle 9                      rises 45, falls 50
sar_clk             first half of cycles 0 to 8  rises 5k, falls 5k + 2.5
==================  ===========================  ============================

Sample n is taken when phi1e falls in frame n (45 ns). The sub-ADC strobes
0.3 to 0.6 ns later. The residue amplifier settles in phi2 into the SAR array,
which converts it in cycles 0 to 8 of frame n + 1. The engine receives the
conversion in cycle 9 of frame n + 1 and raises dout_valid with its corrected
output 28 cycles later, in cycle 17 of frame n + 2, which is 245 ns after the
sampling instant. dout holds until the next dout_valid.

Calibration
-----------

The engine corrects every conversion as u = Dres - offset,
Dd = a1 u + a3 u^3 + a5 u^5 and dout = floor(512 (D1/4 + Dd - pn/16) 8/7),
saturated to -512 to 511, where Dres = (2 code - 511)/512 and D1 runs from -3
to 3. After reset it starts from a1 = 0.25, a3 = a5 = 0 and offset = 0, with
mu = 1e-4, k = 1000 and momentum M = 0.85. A conversion with D1 = ±3 or with
an end code (0 or 511) is left out of the averages, so inputs beyond full
scale do not bias the coefficients. The offset register adapts only while
a3 > 0. The calibration note gives the fixed-point formats and the schedule
of the shared multiplier. Its convergence from the start values is shown in
the plots below and recorded in doc/records/.

Test mode
---------

Raising test_mode ties the sampled input and the sub-ADC input to vcm, so
D1 = 0 and the stage sees only ±Vref/16 of PN and its offsets. The engine
pulses a reseed of the PN generator (seed 3b9ac5d1), sets a1 to 0.5, holds a3,
a5 and the offset, skips 4 conversions and then adapts a1 over 16384
conversions in 32 batches of 512, with mu = 1 and no momentum. a1 converges to
the chord slope of the stage at ±Vref/16. The three coefficients are then
shifted out, one bit a frame with serial_valid high, and test_done rises after
the last bit. The sequence takes 16462 frames, 1.65 ms at 10 MS/s, from the
rising edge of test_mode to test_done. Lowering test_mode returns the engine
to background calibration with the coefficients as they are.

============  ===================  ===========================================
frames        bits                 content
============  ===================  ===========================================
1 to 24       a1, MSB first        floor(a1 2^20), 24-bit two's complement
25 to 48      a3, MSB first        the same for a3
49 to 72      a5, MSB first        the same for a5
============  ===================  ===========================================

A tester compares a1 with 1/beta1 of the stage, referred to the SAR range, and
a3 and a5 with their expected ranges. The test_mode_a1 row gives the model's
figure against beta1 of the schematic stage at each corner.

Plots
-----

The plots are drawn by scripts/datasheet_plots.tcl from the same sign-off run
as the tables.

.. figure:: datasheet/model_spectrum.png

   Output spectrum of the model at tt, the last 16384 conversions of the
   5e7-sample record of a -1 dBFS sine at 0.9991 MHz, with the calibrated
   coefficients and with the start values (model).

.. figure:: datasheet/model_convergence.png

   SNDR of the logged windows of 16384 conversions against the samples
   converted since reset, at the four corners (model, from the start values).

.. figure:: datasheet/residue_transfer.png

   Residue transfer of the stage at tt and the residual of its fifth-order odd
   inverse fit in 10-bit LSB (residue testbench, extracted amplifier core).

.. figure:: residue_amp_layout.png

   Layout of the residue amplifier core, 31,653 um2 (make layout).
