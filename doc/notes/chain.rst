Whole-chain testbench
=====================

The chain testbench runs every analog block at transistor level with the
sequencer and the PN generator in d_cosim (Icarus), through adc_bridge and
dac_bridge models with 100 ps output edges. The inputs are driven behind
50 ohm a side and the references behind 5 ohm. It converts, in this order:

=======================  ==========  =================================================
segment                  samples     purpose
=======================  ==========  =================================================
-0.7 V                   2           start-up, left out
ramp -0.7 V to +0.7 V    16          residue fit (beta0 to beta5), ramp error
sine, -1 dBFS, 3/32 fs   32 (tt)     SNDR after correction
six held inputs          1 each      in-range, overrange, in-range, twice (from
                                     -0.35 V and +1.05 Vref, then the other signs):
                                     end code, and recovery against a held reference
=======================  ==========  =================================================

The post-processing fits the residue transfer against
x = vin - d1 Vref/4 + pn Vref/16, fits its inverse as a fifth-order odd
polynomial with a constant, rebuilds the 10-bit output of the ramp and the sine
with that inverse, and judges the ramp against a straight line. It prints no
figure unless the fitted gain is within 5% of one and every d1 code met both
PN signs on the ramp. Samples whose SAR code sits at an end are left out of the
fits.

The PN seed of the testbench (0x1a4d5748) was chosen so that the 16 ramp
samples meet every d1 code with both PN signs, with every such sample at least
20 mV from a sub-ADC threshold. The sequencer's own default seed needed 28 ramp
samples.

Design failures
---------------

A digital oscillator (d_osc) as master clock saved breakpoints, but the logic
then ran ahead of analog steps that ngspice later rejected. d_cosim cannot take
Icarus back, printed 744 time-reversal errors that void the run, and the
recorded sampling instants were 2.4 ns off the analog ones, which showed as an
error in quadrature with the sine. The master clock is an analog pulse source
again, read through adc_bridge, which passes events only at accepted time
points.

With the overrange conversions ahead of the ramp, the first two ramp samples
erred by 2.1 and 2.4 mV and the ramp error was 1.08 LSB at tt, with a CMFB
loop that crossed over at 1.7 MHz. The overrange conversions now come after
the ramp and the sine, each followed by an in-range conversion that is compared
with the same input converted after an in-range one (overload_error_lsb). The
residue amplifier note gives the figures and the reason for the held reference.

The adc_bridge models first had separate low and high thresholds. A clock edge
read at a time point between them passed through the unknown state, which
Verilog counts as a second rising edge, so frames lost a cycle and the sine
samples were no longer evenly spaced. The bridges now have one threshold, and
the post-processing fails a sine record whose samples are not one period
apart.

The run time is set by the SAR conversion, about 80 time points in each 5 ns
cycle while the comparator regenerates and the array switches. Device bypass
(option bypass) cuts the time per point by about a fifth, and absolute
tolerances of 10 uV, 100 pA and 0.1 fC remove a third of the time points, with
SAR codes that moved by at most one step. The chain takes 15 minutes at tt and
6 to 7 minutes at the other corners.
