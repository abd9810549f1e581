Sub-DAC
=======

The sub-DAC is the first stage's sampling network and residue generator. Each
side has 16 units of 6 x 6 um MIM (about 75 fF), instantiated one by one. Six
thermometer elements of two units follow t0 to t5, one unit carries the PN,
and three units go to vcm in phi2. The input is sampled on the bottom plates
while the top plates sit at vcmi, and the top plates open first (phi1e), so the
sample is fixed when they open and does not depend on the later opening of the
bottom-plate switches.

Array a (top plate resp) samples vinn and array b (top plate resn) samples
vinp. In phi2 an element of array b goes to vrefp when its t is high and to
vrefn otherwise, array a the other way round, and the PN unit of array b goes
to vrefn when pn is high. The top plates then carry

    resp - resn = alpha (vin - d1 Vref/4 + pn Vref/16)

with alpha = C_array / (C_array + C_top) near 0.92 and d1 = t0 + ... + t5 - 3,
so resp drives the amplifier's inp.

=============  =========  ================================================
port           direction  function
=============  =========  ================================================
vdda, vssa     supply     1.8 V analog supply
vinp, vinn     input      stage input, common mode vcm
vrefp, vrefn   input      1.3 V and 0.5 V
vcm            input      0.9 V, for the zero units and test mode
vcmi           input      top-plate level, the amplifier's input common mode
phi1           input      bottom plates track the input while high
phi1e          input      top plates at vcmi while high; falls 2.5 ns before phi1
phi2           input      bottom plates to the references while high
t0 .. t5       input      sub-ADC thermometer code
pn             input      PN bit, high for +1
test           input      bottom plates sample vcm instead of the input
resp, resn     output     residue on the top plates, to the amplifier
=============  =========  ================================================

A two-unit step matches to 0.08% sigma at 75 fF a unit. Calibration scales the
stage by the PN unit's error, so the unit size sets the step error at each
sub-range boundary (0.3 LSB at 3 sigma).

Design failures
---------------

The residue testbench at ss_cold gave an inverse-fit error of 23.8 LSB (run
`signoff sim signoff/pipeline_adc.toml residue --corner ss_cold`), against 0.28
at tt. At ss, -40 C and 1.71 V a transmission gate does not conduct near
mid-rail (131 kOhm at 0.9 V for 2 um and 4 um), so the bottom plates did not
track the input. At tt the same gates (4.2 kOhm at 0.9 V, 1.6 kOhm at 1.3 V)
delayed the sample by about 2 ns with a delay that moved with the input, which
held the chain's SNDR at 52.4 dB. The fix is in Mid-rail switches.
