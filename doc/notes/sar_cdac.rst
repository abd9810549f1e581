SAR array
=========

The SAR array samples the residue amplifier output on its top plates and
converts it with Vcm-based switching. Each side has 128 unit MIM capacitors of
2 x 2 um (9.2 fF), instantiated one by one so that each draws its own mismatch.
They form groups of 64, 32, 16, 8, 4, 2 and 1 units that switch both sides,
and one more unit that switches the p side alone, so its step is half that of
the 1-unit group and nine comparisons come out of 128 units.

=====================  =========  ============================================
port                   direction  function
=====================  =========  ============================================
vdda, vssa             supply     1.8 V analog supply
inp, inn               input      residue amplifier outputs
vrefp, vrefn, vcm      input      1.3 V, 0.5 V and 0.9 V
sample                 input      top plates track inp and inn while high
rst                    input      top plates shorted together while high
up0 .. up7             input      group k: p bottom to vrefp, n bottom to vrefn
dn0 .. dn7             input      group k: p bottom to vrefn, n bottom to vrefp
topp, topn             output     top plates, to the SAR comparator
=====================  =========  ============================================

Group 7 is the 64-unit group and group 0 the half step. Groups 7 to 2 are
split into halves that rest at vrefp and vrefn, which holds the charge of a
group at vcm, so only the half step needs a switch to vcm (Mid-rail switches
gives the details, with the bootstrapped sampling switches).

The top-plate strays (wiring, switch junctions, comparator input) reduce the
range to a fraction of Vref that the sar_range testbench measures at every
corner (0.939 at tt, 0.949 at ss_hot and ss_cold, 0.928 at ff_cold, runs
`signoff sim signoff/pipeline_adc.toml sar_range --corner CORNER`). The residue fit of the chain and beta1 refer to the SAR code,
so they carry this fraction.

Design failures
---------------

At ss_cold the 1.14 V output common mode of the residue amplifier leaves the
NMOS of the sampling gate off and a PMOS of 8 um at about 4 kOhm, so the array
tracked with 1.6 time constants in phi2. A 40 um PMOS was the first fix. The
sampling switch is now a bootstrapped NMOS (Mid-rail switches).

The chain's ramp error at ss_cold was 2.3 LSB (run `signoff sim
signoff/pipeline_adc.toml chain --corner ss_cold`), with SAR codes out of step
by up to five. The PMOS legs to vrefp of group 7 gave 3.2 kOhm at ss_cold, a
0.7 ns time constant against the 2.5 ns between a switch and the next
comparison. The legs are four times wider (12 um for a half of group 7), with
x4 drivers.
