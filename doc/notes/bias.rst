Bias
====

The bias block is a beta multiplier with K = 4 on a 7.5 kOhm res_high_po. The
reference device (1.2 x 1 um) carries the core current and gives nbias, and
four separate units of the same size form the K device. A 40 x 2 um PMOS
mirror closes the loop and gives pbias. The PMOS threshold is near 1 V in
this kit, so the mirror is wide enough to leave the NMOS drains in saturation
at 1.71 V. The core runs at a current density that puts the reference device
at gm/Id of 4.8 at tt and 8.0 at ss_cold, and the residue amplifier copies
that density.

Ports
-----

===========  =========  ======================================================
port         direction  function
===========  =========  ======================================================
vdda, vssa   supply     1.8 V analog supply
nbias        output     gate of the NMOS reference device, 0.93 to 1.03 V
pbias        output     gate of the PMOS mirror, one core current per 40 x 2 um
vcmi         output     residue amplifier input common mode, 1.12 to 1.36 V
vcmo         output     common-mode target of the residue amplifier, 1.11 to
                        1.17 V
===========  =========  ======================================================

vcmi comes from a copy of the core current through a diode at the pair's
density, whose source sits on an 11 kOhm resistor. Its source voltage is the
headroom left to the residue amplifier's tail (0.26 V at tt, 0.19 V at
ss_cold), and the raised source gives the diode the same body effect as the
pair. Its output resistance is 19 to 26 kOhm, and the top level decouples it
with 10 pF. vcmo is a divider of 80 and 33 kOhm from vdda onto a diode at
8 uA, which varies less over the corners than a diode and resistor fed by the
core current. Its output resistance is 25 to 36 kOhm and it drives one gate.

Start-up
--------

A long PMOS (0.42 x 20 um) pulls a start node up while the core is off, and
an NMOS on that node pulls pbias down until current flows. Once nbias rises,
an NMOS from nbias holds the start node at 3 to 4 mV, and the injector then
carries under 2 pA. The pull-up draws 0.4 to 0.8 uA for good.

In simulation the core also starts from the supply ramp alone, so the
bias_startup testbench has a third run. nbias is held at ground through a
fast ramp and released at 1.1 us, and only the start-up circuit can then turn
the core on. Without the injector the core stays at 60 pA.

Results
-------

Figures are from the schematic, by `signoff sim signoff/pipeline_adc.toml
bias_startup --corner CORNER`, with the residue amplifier, 10 pF on vcmi and
1.6 pF on each amplifier output as load. The start-up time runs from the end
of the ramp (or the release) until the core current is within 10% of the
design current in the table and the injector carries under 1% of it, held to
the end of the record. The slow ramp lasts 10 us, the fast ramp 10 ns. A
current already within 10% at the end of the ramp counts as 0.

========  ===========  =====  =====  =====  =========  =========  =========
corner    design core  vcmi   vcmo   drawn  slow ramp  fast ramp  release
          current uA   V      V      uA     us         us         us
========  ===========  =====  =====  =====  =========  =========  =========
tt        22.09        1.281  1.141  75     0          0.063      0.050
ss_hot    21.90        1.364  1.112  73     0          0.061      0.055
ss_cold   13.15        1.119  1.135  47     0          0.068      0.065
ff_cold   20.99        1.174  1.172  74     0          0.047      0.049
========  ===========  =====  =====  =====  =========  =========  =========

The design currents are the DC operating points at each corner, so the
testbench fails at any other corner. At ff, 85 C and 1.71 V the core settles
at 34 uA with the injector at 5 pA, and at ss with 1.89 V at both
temperatures it starts within 0.08 us.

Design failures
---------------

The second transient of bias_startup, after reset, wrote a constant core
current, because reset clears the list of saved device currents. The save is
now repeated after each reset.

The supply ramps started the core in every case even with the injector tied
off, so the two ramps alone could not show that the start-up circuit works.
The release run was added.

The first pull-up, 0.42 x 8 um, drew 1.4 uA at tt and 2 uA at ff_cold, which
is more than the start node needs. It is now 20 um long.
