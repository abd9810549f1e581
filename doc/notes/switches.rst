Mid-rail switches
=================

At ss_cold and 1.71 V a transmission gate of nfet_01v8 and pfet_01v8 does not
conduct near mid-rail. With 0.9 V of source-body voltage the NMOS threshold
exceeds its gate drive of 0.81 V, and so does the PMOS threshold, so a gate of
2 um and 4 um measures 131 kOhm at 0.9 V (4.2 kOhm at tt). Every switch of the
sub-DAC and the SAR array that carries a level between about 0.5 and 1.5 V is
therefore an NMOS whose gate is bootstrapped to its source plus about 0.85 vdda
while it is on. One booster drives every switch that shares a source node, so
the sub-DAC has five boosters and the SAR array three. Groups 7 to 2 of the SAR
array need no switch to vcm at all, as described below.

Booster
-------

The booster (dac_boot in the sub-DAC, sar_boot in the SAR array) is a MIM
capacitor and a set of MOSFETs that hold it. While its clock is low, the
capacitor bottom is held at vssa, the top is charged to vdda through a PMOS,
and the switch gate is pulled to vssa through a cascoded NMOS pair. When the
clock rises, a PMOS connects the top to the switch gate, and an NMOS driven by
that gate connects the bottom to the source node of the switches, so the gate
settles at the source plus the capacitor voltage, less the share taken by the
gate load. The PMOS wells ride on the capacitor top. The gate of the top-to-gate
PMOS (hold) follows the capacitor bottom, so no gate oxide sees more than the
vdda held on the capacitor in steady state.

The capacitor is five to six times the gate load, which gives a gate-source
voltage of about 1.5 V at ss_cold and 1.55 V at ff_cold. The capacitor is
charged only while the clock is low, so a booster whose clock is high from
power-up does not boost until its clock has been low once. Each
booster-driven path that must work at power-up has a PMOS or a plain
transmission gate in parallel, which carries it until then.

Both boosters add three things for their edges, because the switches' sources
reach the rails or, in the SAR array, sit at an amplifier output of up to 1.7 V:

- A copy of onb delayed by about 0.4 ns at ff_cold (onb_late, a minimum
  inverter into a 4 x 4 um MIM and a second inverter) keeps the capacitor
  bottom at vssa through xbl after the clock rises, until the gate has taken
  its charge and the bottom-to-source NMOS conducts.
- The cascode source (mid) is held at vdda by xgp while the clock is high and
  for that delay after it falls, and the pull-down xg0 is a quarter of the
  main devices in the sub-DAC and minimum in the SAR array. At turn-off the
  capacitor bottom falls first, so the gate drops with it through the
  capacitor to about vdda plus a threshold before the cascode pulls it. The
  cascode therefore never holds the boosted gate over a pulled-down source.
- Small MIMs hold mid (6 x 6 um) and, in the sub-DAC, hold (3 x 3 um) against
  the kicks of the clock and of the boosted gate.

==========  =================================  ===============================
device      size (wd = main device width)      function
==========  =================================  ===============================
xc          capw x capw um MIM                 boost capacitor
xchg        wd PMOS                            precharge of the capacitor top
xtg         wd PMOS                            capacitor top to the gate
xb0, xbl    wd and 2 wd NMOS                   capacitor bottom to vssa, xbl
                                               released late
xbi         wd NMOS                            capacitor bottom to the source
xgc, xg0    wd and wd/4 NMOS                   cascoded gate pull-down
xgp         wd PMOS                            cascode source held at vdda
xh1 .. xh3  0.42, 0.42 and wd/4                hold: vdda while off, the
                                               capacitor bottom while on
xd1 .. xd4  minimum, then wd/2 and wd          onb_late
==========  =================================  ===============================

In the SAR array (sar_boot) the main devices are 1 um, xtg and xbl 2 um, and
xg0, xh1 to xh3 and xd1 to xd4 minimum. While xbl holds the bottom, xbi draws
on the amplifier output, so the delay is kept short, and hold carries no MIM,
so that xtg charges the gate within it.

Sub-DAC
-------

============  ===========  ============================  ===============================================
booster       source node  on while                      switches (capw, wd)
============  ===========  ============================  ===============================================
xbma, xbmb    vinn, vinp   phi1, normal mode             input mux to busa and busb, 72 um (19, 9)
xbsa, xbsb    busa, busb   phi1                          sampling gates of the nine bottom plates of a
                                                         side, 72 um in all (19, 9)
xbz           vcm          phi2, and phi1 in test mode   zero units to vcm (6 um), buses to vcm (8 um)
                                                         (12, 4)
============  ===========  ============================  ===============================================

The buses rest at vcm in phi2, while no bottom plate is connected to them, and
a 2 um NMOS driven by muxb holds them at vcm from the end of phi1. In test mode
the input mux stays open and the buses and zero units stay at vcm in phi1 as
well, so every bottom plate samples vcm. The booster clocks come from a NOR, a
NAND pair and two inverters, four times the minimum, each output with a 4 x 4
um MIM. The sampling gates and the input mux keep a PMOS for the first phi1
after power-up. Its charge lands on the bottom plates, which are not sampled,
because the top plate opens first.

The top-plate switch carries vcmi, which is 1.12 V at ss_cold and 1.36 V at
ss_hot. It is a 160 um PMOS alone (330 ohm at ss_cold), so the top plates
return to vcmi within phi1e to 0.1% of the previous residue, and its injected
charge does not depend on the input. Its gate (seb) is driven by a three-stage
driver. The last stage's 32 um PMOS opens the reset 0.27 ns after phi1e falls
at ss_cold and 0.16 ns at ff_cold (seb through half the supply), before the
sub-ADC strobe. Its 4 um NMOS closes the reset 0.26 ns and 0.19 ns after phi1
rises, once the sampling boosters drive their gates. The first stage's NMOS is
twice its PMOS, so that a phi1e held mid-rail at the operating point turns the
reset on.

The steering gates of each element (dac_steer) are NANDs twice the minimum and
NORs four times the minimum. Each has a tie on its stack node: an NMOS from the
NAND's stack node to vssa, driven by the complement of the output-side input,
and a PMOS from the NOR's stack node to vdda, driven by the complement of its
output-side input. The node is therefore tied to a rail or, through the
conducting output-side device, to the output at every input state.

SAR array
---------

Each top plate tracks the residue amplifier output through a bootstrapped
4 um NMOS (sar_sample_switch), whose injected charge does not depend on the
residue. A PMOS of 8 um in parallel is driven by sampleb. It carries the array
when sample is held high from power-up, as in a .op or .ac, where the booster
has never been precharged (1.3 kOhm at tt and 1.15 V, 3.3 kOhm at ss_cold).

Groups 7 to 2 are split on each side into two halves of equal size. One half
rests at vrefp and the other at vrefn, which holds the same charge as the whole
group at vcm when vcm is midway between the references. Up moves the p-side
half at vrefn to vrefp and the n-side half at vrefp to vrefn. Dn does the
reverse. The differential step equals that of a group switched from vcm, and
the common mode does not move. Each half is driven by one leg, a PMOS to vrefp
and an NMOS to vrefn on one gate, so the group needs no NOR and no switch to
vcm.

Group 1 has one unit a side and cannot be split. Both units rest at vrefp, and
up or dn moves one of them to vrefn. The difference is the same as from vcm,
and the common mode moves by 3 mV.

The half step (group 0) switches one p-side unit from vcm and is the only
bottom plate that needs a vcm switch. Its booster is clocked by
NOR(up0, dn0, rst), so it is precharged in cycle 9 of every conversion. A
transmission gate of 2 um and 4 um in parallel holds the unit when rst never
toggles. The n-side unit of the half step is wired to vcm.

The top-plate short is a transmission gate with a 16 um PMOS, which gives
about 1 ns on the 0.6 pF between the top plates at ss_cold.

The array has 146 MOSFETs and 265 MIMs (256 units and 9 in the boosters). The sub-DAC has 340 MOSFETs and 63 MIMs (32 units and 31 in the boosters and gates), against 277 MOSFETs and 37 MIMs in the first cut with 75 fF units.

Testbenches that hold the clocks
--------------------------------

A testbench that holds sample high from power-up sees the array only through
the sampleb PMOS, and one that never raises rst leaves the half-step booster
unprecharged. Transient testbenches should start with sample low and rst high
for a few ns. In .op and .ac the array hangs on the amplifier outputs through
the PMOS alone, which puts the array pole lower than in operation.

Results
-------

Switch resistance from 0.45 V to 1.35 V, from the cell subcircuits with a DC
load current of 100 uA and vcmi held at 1.12 V, in a scratch testbench that is
not part of the project. The sub-DAC rows are for the 24 x 24 um array.

=====================================  ==============  ==============  ==============  ==============
path                                   tt              ss_cold         ss_hot          ff_cold
=====================================  ==============  ==============  ==============  ==============
input pin to one element bottom plate  128-143 Ohm     128-152 Ohm     171-193 Ohm     71-78 Ohm
input mux alone                        13-17 Ohm       14-17 Ohm       19-22 Ohm       8-11 Ohm
zero unit to vcm                       243 Ohm         258 Ohm         325 Ohm         145 Ohm
top plate to vcmi (160 um PMOS)        83 Ohm          329 Ohm         75 Ohm          118 Ohm
=====================================  ==============  ==============  ==============  ==============

The time constant of the switch path (the mux on the 19.6 pF of a side plus
the sampling gate on its element) is 0.55 to 0.65 ns at ss_cold and 0.75 to
0.85 ns at ss_hot over that range, and 0.6 ns at tt. The SAR rows, measured
before the SAR reference legs were widened, were 187-249, 203-255, 238-340 and
131-159 Ohm from top plate to amplifier output, and 1.6, 1.6, 2.3 and 1.0 kOhm
for the half-step unit to vcm (tt, ss_cold, ss_hot, ff_cold). The
transmission gates the boosted switches replace measured up to 6.3 kOhm (input
path) and 1.2 kOhm (SAR) at tt, and 179 kOhm and 35 kOhm at ss_cold.

With the 24 x 24 um array, `signoff sim signoff/pipeline_adc.toml BENCH
--corner CORNER` on the schematic gives the figures below. The empty cells
were not run on this revision.

==============================  ======  =======  ======  =======
testbench figure                tt      ss_cold  ss_hot  ff_cold
==============================  ======  =======  ======  =======
residue.inverse_error_lsb       0.159   0.178    0.120   0.190
residue.test_d1_max             0       0        0       0
ra_memory.memory_pct            0.0088
kickback.kickback_lsb           0.020   0.036    0.010   0.019
dac_stress.max_device_v         1.865   1.791    1.860   1.949
==============================  ======  =======  ======  =======

With the 75 fF array the residue error was 0.142, 0.159, 0.140 and 0.187 LSB
and the kickback 0.010, 0.013, 0.012 and 0.017 LSB. Before the boosted
switches the residue error was 0.28, 23.8, 0.45 and 0.23 LSB, and ra_memory
gave 8.5% at ss_cold and 0.068% at ss_hot.

Stage device stress
-------------------

The stage_stress testbench holds the sub-ADC and the SAR array to the 1.95 V
rating in the stage as the top level connects it: pipeline_adc with the
references behind 5 ohm and the input behind 50 ohm a side, the sequencer in
d_cosim as in the chain, its outputs through sky130_fd_sc_hd__buf_2 cells, and
each sub-ADC decision and the SAR decision also loaded by a buf_2 input and
20 fF. After ten conversions at zero it converts groups of four (+a, -a, +a,
0) at differential levels a of 0.7 V (full scale), 0.84 V (1.05 Vref),
1.1 V, 1.45 V and 1.8 V (each side at a rail). It keeps every accepted time
point and lists, for each group, the worst MOSFETs of each block by their
largest drain-source, gate-source or gate-drain voltage, with MIM capacitors
by their voltage; poly resistors are left out. sub_adc_max_v and sar_max_v,
the figures of the rows sub_adc_stress and sar_stress, are the largest over
the first two groups. largest_input_v is the highest level up to which no
device of the stage passes 1.95 V, amplifier, bias and SAR comparator
included, or 0 when the full-scale group already does. The testbench
integrates with gear, because with the trapezoidal rule Icarus saw time go
back at ss_cold, which voids the run. A corner took 18 to 21 minutes in the
runs below, with eight other runs on the machine.

Figures from the stage_stress runs of the clean-clone CI run of commit
1c0b063 (`signoff run`, as `signoff sim signoff/pipeline_adc.toml stage_stress
--corner CORNER` runs it), with the extracted amplifier core and the other
blocks as schematics:

========  =============  =========  ===============  ==============================
corner    sub_adc_max_v  sar_max_v  largest_input_v  worst device of the stage at
                                                     full scale
========  =============  =========  ===============  ==============================
tt        1.909          1.920      0                SAR comparator output
                                                     inverter, 1.956 V
ss_hot    1.821          1.846      1.8              half-step up inverter
                                                     (xg0.xiu), 1.846 V
ss_cold   1.851          1.896      1.45             xg0.xiu, 1.896 V; the
                                                     amplifier at the rails,
                                                     2.058 V
ff_cold   1.998          2.009      0                SAR comparator output
                                                     inverter, 2.066 V
========  =============  =========  ===============  ==============================

Both rows hold at tt, ss_hot and ss_cold and miss at ff_cold. There the logic
nodes of both blocks overshoot the 1.89 V rails by up to 0.12 V on the edges
of the buf_2 cells and of their own gates: the half-step NOR and inverter of
the SAR array reach 2.01 V and the sub-ADC's output gates and stack ties
2.00 V. The sub-DAC keeps within 1.95 V at ff_cold by MIMs on such nodes
(Design failures). The SAR comparator's StrongARM outputs are kicked past
vdda in reset, so at tt and ff_cold no level of the record keeps every device
within 1.95 V (SAR comparator note); at ss_cold the amplifier passes it with
the input at the rails. At ff_cold the sub-DAC's steering-NOR stack ties
reach 1.985 V in the stage, against the 1.9499 V of dac_stress on its own
stimulus. These stand on the open list. The testbench runs the nominal
circuit only: at about 20 minutes a corner, 30 mismatch samples were not run,
and that too stands on the open list.

On the circuit before the mend (Design failures) the testbench gave 2.019 V
for the sub-ADC and 2.259 V for the SAR array at tt, and 2.134 V and 2.243 V
at ff_cold. At ss_hot its trapezoidal first version gave 1.900 V and 2.222 V.
The runs at ss_cold, and with gear at ss_hot, were voided by a time reversal
in Icarus on that circuit; the present circuit runs clean at the four
corners, but a change to the stage can meet the reversal again.

Design failures
---------------

The residue testbench gave 23.8 LSB at ss_cold because the sub-DAC bottom
plates did not track the input through the transmission gates in phi1, and the
SAR array showed 8.5% residue memory at ss_cold because its sampling gate did
not pass a low amplifier output. The mid-rail switches became bootstrapped
NMOS switches.

The first SAR array cut drove the parallel PMOS from the gate of the booster's
top-to-gate PMOS, so that it would never conduct once the booster ran. In a
.op with sample high that node sits at the capacitor bottom, about 0.95 V, and
the array was disconnected (held difference 0.025 V instead of 0.2 V in
sar_range at ss_cold). The PMOS is now driven by sampleb.

With the boosters alone, the first phi1 after power-up left the bottom plates
at their operating-point values. The following charge sharing kicked vcmi by
up to 70 mV, and vcmi took about five conversions to recover, which raised the
residue error at ss_hot to 0.71 LSB. PMOS devices in parallel with the sampling
gates and the input mux carry the first phase, and the error fell to 0.14 LSB.

With rst held low, the half-step booster was never precharged and the unit
floated after the MSB step, so sar_range gave a half-step ratio of 0.28 at
ss_cold. The unit now has a transmission gate in parallel. A 2 um NMOS alone
gave 0.47, because its subthreshold current could not pull the kicked unit
back to vcm within 10 ns.

In test mode the NOR that clocks the input mux had s1b on the top of its PMOS
stack. The stack node floated and was pumped to 2.07 V. The inputs were
swapped, so the static test signal is on top.

The steering gates of the sub-DAC elements (dac_steer) left their stack nodes
floating between phase edges, and at ff_cold these reached 0.26 V below vssa or
0.15 V above vdda, so 9 of their devices held up to 2.15 V across drain and
source. Every NAND and NOR of the sub-DAC now has a tie on its stack node.

The device stress testbench (dac_stress: the inputs at +1.05 Vref, -1.05 Vref
and each rail, in normal and test mode, with the largest drain-source,
gate-source and gate-drain voltage of every sub-DAC MOSFET and MIM) gave
2.35 V on the sized 24 x 24 um cut at ff_cold (`signoff sim
signoff/pipeline_adc.toml dac_stress --corner ff_cold`, schematic). The causes
below were found and fixed one after another. Each figure is the largest the
testbench gave while that cause was the worst.

=======  ==============================================  ================================================
figure   cause                                           fix
=======  ==============================================  ================================================
2.35 V   the capacitor bottom floated while the top      xbl holds the bottom until the gate has its
         charged the gate at turn-on and fell to         charge, released by onb_late
         -0.45 V, so hold reached -0.46 V across xh1
         and xh2
2.30 V   at turn-off xg0 pulled the cascode source       xgp holds the source at vdda until onb_late,
         down while the gate still sat at the input      xg0 is a quarter width, and the gate falls
         plus 1.55 V                                     with the capacitor bottom first
2.37 V   the first onb_late was a long-channel           a minimum inverter into a 4 x 4 um MIM
         inverter, whose output was kicked 0.47 V past
         the rails through its own gate
2.15 V   the capacitor bottom still fell to -0.22 V at   xtg halved and xbl doubled
         turn-on, because xtg charged the gate in
         40 ps
2.08 V   in test mode the bus, yanked by the bottom      went below 1.95 V with the later fixes; the
         plates at the start of phi1, sat 2.08 V under   bus keeper holds it between phases
         the boosted gate of the bus-to-vcm switch
2.04 V   larger steering NORs kicked selb, driven by a   xi eight times the minimum, with a 4 x 4 um
         minimum inverter                                MIM on selb
1.99 V   the buses floated from the end of phi1 to       a 2 um keeper to vcm on muxb
         phi2 and were kicked to -0.1 V with an input
         at 0 V
1.98 V   mux, tp, zero and zerob were kicked 80 mV past  4 x 4 um MIM on each, clock NANDs and
         the rails through the gates' own overlap; the   inverters four times the minimum
         gate node and mid were kicked below vssa at     6 x 6 um MIM on mid, 3 x 3 um on hold
         turn-on
2.00 V   the top-plate NMOS at ss_hot, with a top plate  the top-plate reset is a PMOS alone
         lifted past vdda by the residue of a rail input
1.96 V   the reset, closed by a faster driver, moved     the reset's closing edge is slowed by a 4 um
         the top plates and with them the floating       NMOS in the driver's last stage
         bottom plates at the start of phi1, and these
         kicked the sampling booster gates below vssa
=======  ==============================================  ================================================

Three changes made it worse and were taken back: clock gates eight times the
minimum (2.01 V, their faster edges kicked zerob), NOR stack ties as wide as
the stack (2.01 V), and an 8 x 8 um MIM on mid, which the gate charges through
the cascode at turn-on and which let the capacitor bottom of xbz fall to
-0.14 V at tt. The figure is now 1.9487 V at ff_cold, 1.8647 V at tt, 1.8595 V
at ss_hot and 1.7913 V at ss_cold. What remains near 1.95 V at ff_cold is
the overshoot of logic nodes on fast edges, 50 to 60 mV past the rails (the
first stage of the top-plate driver, selb, the booster clocks and mid), so the
margin there is 1.3 mV.

The SAR sampling booster first had none of the sub-DAC booster's edge
protections. The stage stress testbench (Stage device stress, first runs,
with the trapezoidal rule) found its capacitor bottom at -0.37 V at turn-on,
which took hold with it, so xh1 held 2.14 V at tt and 2.25 V at ff_cold; at
turn-off xg0 pulled the cascode source down while the gate sat at the
amplifier output plus about 1.5 V, so xgc held 2.19 V at full scale at tt,
2.30 V at 1.05 Vref at ff_cold and 2.53 V there with an input at the rails. The
booster now has the sub-DAC's onb_late, xbl and xgp and the MIM on mid. Two
versions were left out. With the 3 x 3 um MIM on hold as well, xtg charged the
gate too slowly for the delay, and the bottom and hold still fell to -0.17 V
at tt. A 7 x 7 um delay MIM cured that, but xbi then drew on the amplifier
output for about 0.8 ns at the start of phi2, and ra_settling fell to 7.00
time constants at ss_hot (`signoff sim signoff/pipeline_adc.toml ra_gain
--corner tt,ss_hot,ss_cold,ff_cold`), against 7.38 before and 7.07 now.
