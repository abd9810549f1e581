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
capacitor and nine MOSFETs, ten in the SAR array. While its clock is low, the
capacitor bottom is held at vssa, the top is charged to vdda through a PMOS,
and the switch gate is pulled to vssa through a cascoded NMOS pair. When the
clock rises, a PMOS connects the top to the switch gate, and an NMOS driven by
that gate connects the bottom to the source node of the switches, so the gate
settles at the source plus the capacitor voltage, less the share taken by the
gate load. The PMOS wells ride on the capacitor top. The gate of the top-to-gate
PMOS follows the capacitor bottom, so no gate oxide sees more than the vdda
held on the capacitor.

The capacitor is five to six times the gate load, which gives a gate-source
voltage of 1.47 to 1.50 V at ss_cold and ss_hot, 1.52 to 1.55 V at tt and 1.55
to 1.60 V at ff_cold over the input range. The gate rises about 0.2 ns after
the clock and falls 0.1 ns after it. The largest terminal voltage of any
booster or switch device in steady state is 1.91 V (ff_cold, sub-DAC input at
0.48 V and 1.32 V, normal and test mode), and 1.86 V in the SAR array with its
inputs at 0.59 V and 1.71 V at ss_cold. The SAR booster holds the source of its
cascode at vdda while on, because the amplifier output can reach 1.7 V in
overrange, and a floating cascode source then leaves 2.1 V across the cascode
at ss_cold.

The capacitor is charged only while the clock is low, so a booster whose clock
is high from power-up does not boost until its clock has been low once. Each
booster-driven path that must work at power-up has a PMOS or a plain
transmission gate in parallel, which carries it until then.

Sub-DAC
-------

============  ===========  ============================  ===============================================
booster       source node  on while                      switches
============  ===========  ============================  ===============================================
xbma, xbmb    vinn, vinp   phi1, normal mode             input mux to busa and busb (8 um)
xbsa, xbsb    busa, busb   phi1                          sampling gates of the nine bottom plates of a
                                                         side (8 um in all)
xbz           vcm          phi2, and phi1 in test mode   zero units to vcm (1.5 um), buses to vcm (4 um)
============  ===========  ============================  ===============================================

The buses rest at vcm in phi2, while no bottom plate is connected to them. In
test mode the input mux stays open and the buses and zero units stay at vcm in
phi1 as well, so every bottom plate samples vcm. The booster clocks come from
a NOR, a NAND pair and two inverters. The sampling gates and the input mux keep
a PMOS for the first phi1 after power-up. Its charge lands on the bottom
plates, which are not sampled, because the top plate opens first.

The top-plate switch carries vcmi, which is 1.12 V at ss_cold and 1.36 V at
ss_hot. Its PMOS is 24 um (1.8 kOhm at ss_cold, 0.25 to 0.5 kOhm elsewhere),
so the top plates return to vcmi within 45 ns to 0.1 LSB. It stays a static
transmission gate, because its injected charge does not depend on the input.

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

The array has 131 MOSFETs against 150 before, and the sub-DAC 277 against 220.

Testbenches that hold the clocks
--------------------------------

A testbench that holds sample high from power-up sees the array only through
the sampleb PMOS, and one that never raises rst leaves the half-step booster
unprecharged. Transient testbenches should start with sample low and rst high
for a few ns. In .op and .ac the array hangs on the amplifier outputs through
the PMOS alone, which puts the array pole lower than in operation.

Results
-------

Switch resistance from 0.42 V to 1.5 V, from the cell subcircuits with a DC
load current, in a scratch testbench that is not part of the project:

=====================================  ==============  ==============  ==============  ==============
path                                   tt              ss_cold         ss_hot          ff_cold
=====================================  ==============  ==============  ==============  ==============
input pin to one element bottom plate  1.04-1.16 kOhm  1.08-1.19 kOhm  1.45-1.68 kOhm  0.70-0.76 kOhm
SAR top plate to amplifier output      187-249 Ohm     203-255 Ohm     238-340 Ohm     131-159 Ohm
zero unit to vcm                       713 Ohm         708 Ohm         1.03 kOhm       474 Ohm
half-step unit to vcm                  1.6 kOhm        1.6 kOhm        2.3 kOhm        1.0 kOhm
=====================================  ==============  ==============  ==============  ==============

The transmission gates they replace measured up to 6.3 kOhm (input path) and
1.2 kOhm (SAR) at tt, and 179 kOhm and 35 kOhm at ss_cold.

The testbench figures below come from `signoff sim signoff/pipeline_adc.toml
BENCH --corner CORNER` on the schematic, before the SAR reference legs were
widened (SAR array). The clean-clone `make check` run of this revision gives
residue errors of 0.142, 0.152, 0.143 and 0.187 LSB and range fractions of
0.939, 0.950, 0.949 and 0.928 (tt, ss_cold, ss_hot, ff_cold).

==============================  ======  =======  ======  =======
testbench figure                tt      ss_cold  ss_hot  ff_cold
==============================  ======  =======  ======  =======
residue.inverse_error_lsb       0.142   0.159    0.140   0.187
residue.test_d1_max             0       0        0       0
sar_range.range_fraction        0.940   0.949    0.949   0.928
sar_range.half_step_ratio       0.504   0.492    0.497   0.504
ra_memory.memory_pct            0.0002  0.0093   0.0013  0.0000
kickback.kickback_lsb           0.010   0.013    0.012   0.017
==============================  ======  =======  ======  =======

Before this change the residue error was 0.28, 23.8, 0.45 and 0.23 LSB, and
ra_memory gave 8.5% at ss_cold and 0.068% at ss_hot.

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

The steering gates of the sub-DAC elements (dac_steer) leave stack nodes
floating between phase edges, and at ff_cold these reach 0.26 V below vssa or
0.15 V above vdda, so 9 of their devices hold up to 2.15 V across drain and
source between events. This is unchanged from the first cut.
