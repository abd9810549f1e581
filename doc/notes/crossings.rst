Crossings
=========

The locked corners pair slow transistors with low supply and resistors and
capacitors at their high end, and fast transistors with high supply, cold and
the passives low. Each block's shortest testbench is also run once, outside
CI, at the crossings that the specification's ranges allow:

=====================  =======  ======  ========  ===================
corner                 process  vdd V   temp C    res and cap
=====================  =======  ======  ========  ===================
ss_cold_high           ss       1.89    -40       high
ff_hot_low             ff       1.71    85        low
ff_hot_high            ff       1.89    85        low
ss_hot_passives_low    ss       1.71    85        low
ff_cold_passives_high  ff       1.89    -40       high
=====================  =======  ======  ========  ===================

The last two are the locked ss_hot and ff_cold corners with the passives
turned against the transistors. The corners are defined in
doc/crossings/crossings.toml, which includes the project's configuration and
so holds every bench and row of it. CI runs only the configurations in
signoff/, so these corners are never part of a sign-off. `make crossings` runs
the short testbenches below at the five crossings in one command::

    signoff sim doc/crossings/crossings.toml comparator_offset sub_adc_common_mode
        sar_decision sar_range kickback ra_memory --corner ss_cold_high,ff_hot_low,
        ff_hot_high,ss_hot_passives_low,ff_cold_passives_high --samples 0 -j 2

and exits non-zero while any row there is missed. It takes about 3 minutes
on two cores. Mismatch rows are left out (`--samples 0`). Figures are from the
schematic, and the output of the run quoted here is kept in
doc/crossings/crossings.log.

Sub-ADC
-------

============================  ============  ==========  ===========  ===================  =====================
figure                        ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
============================  ============  ==========  ===========  ===================  =====================
strobe delay ns (0.3 to 0.6)  0.456         0.420       0.384        0.488                0.390
t5 offset mV, no mismatch     2.75          -4.25       -4.25        -9.25                11.75
t3 offset mV, no mismatch     -4.25         -6.75       -6.25        -8.25                -1.75
cm_shift_mv (at most 50)      101.5         103.5       103.0        103.0                102.0
kickback LSB (at most 0.1)    0.019         0.018       0.016        0.013                0.025
============================  ============  ==========  ===========  ===================  =====================

Every row of the sub-ADC holds at the crossings except the common-mode row,
which misses by the same amount as at the locked corners and is pending for
the same reason. The largest offset without mismatch, 11.75 mV at t5 with fast
transistors and high passives, is 5 mV above the largest at a locked corner.
With the 3 sigma of 14 mV found at tt it stays within the 42 mV of the offset
row, but the mismatch rows were not run at the crossings.

SAR comparator and array
------------------------

=================================  ============  ==========  ===========  ===================  =====================
figure                             ss_cold_high  ff_hot_low  ff_hot_high  ss_hot_passives_low  ff_cold_passives_high
=================================  ============  ==========  ===========  ===================  =====================
decision ns (at most 1.5)          0.649         0.646       0.565        0.874                0.490
SAR range, of Vref (at least 0.9)  0.949         0.927       0.928        0.925                0.951
residue memory % (at most 0.05)    0.00047       0.00003     0.00021      0.0129               0.00028
=================================  ============  ==========  ===========  ===================  =====================

Every row holds. The slowest decision and the largest memory both come with
slow transistors at 85 C and the passives low, where the memory is 0.0129%
against 0.0001% at ss_hot (ra_memory, `--corner ss_hot`), a quarter of the
limit.

These figures were made with the 75 fF sub-DAC units and the amplifier and
bias as they stand. The sub-DAC and the amplifier are being redesigned, and
`make crossings` must be run again once they land.
