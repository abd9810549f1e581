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

With neither up nor dn a group's bottom plates sit at vcm. Group 7 is the
64-unit group and group 0 the half step.

The top-plate strays (wiring, switch junctions, comparator input) reduce the
range to a fraction of Vref that the sar_range testbench measures at every
corner (0.932 at tt, run `signoff sim signoff/pipeline_adc.toml sar_range
--corner tt`). The residue fit of the chain and beta1 refer to the SAR code,
so they carry this fraction.

Design failures
---------------

At ss_cold the 1.14 V output common mode of the residue amplifier leaves the
NMOS of the sampling gate off and a PMOS of 8 um at about 4 kOhm, so the array
tracked with 1.6 time constants in phi2. The PMOS is now 40 um wide, with its
own x4 driver, which gives 6.9 time constants from an ideal 3.2 kOhm source at
ss_cold (scratch run).
