# SKY130 pipelined ADC, 10 bits at 10 MS/s

This IP is a 10-bit, 10 MS/s pipelined analog-to-digital converter for the receive path of a SKY130 radio SoC. A 2.5-bit first stage samples the input on the bottom plates of a capacitor sub-DAC, which also injects a ±Vref/16 pseudorandom (PN) sequence. An open-loop resistor-loaded pair amplifies the residue by about 4 into a 9-bit SAR backend. Background calibration corrects the amplifier's nonlinearity with a fifth-order odd inverse polynomial (a1, a3, a5) adapted from the correlation of the PN with the digitised residue. The headline figure is SNDR after calibration.

```
 vinp/vinn ──┬──────────────► sub_adc (6 StrongARM, ladder) ──t[5:0]──┐
             │                                                        ▼
             └──► sub_dac (16 units a side, bottom-plate) ◄── pn ── sequencer ◄── clk 200 MHz
                    │ top plates (resp/resn)                  ▲    │
                    ▼                                         │    ▼
                 residue_amp (gain 4, CMFB) ──► sar_cdac + sar_comparator
                    ▲                                │ decision
                 bias (beta multiplier) ─────────────┘
 digital: d1, pn, code ──► correction a1 a3 a5 ──► dout[9:0]
```

## Results

All figures come from one run of `make check` on a clean clone of this revision (the `signoff run` of signoff/pipeline_adc.toml, verdict SIGNOFF OPEN), and all are from the schematic with estimated wire loads: no block is drawn or extracted yet, and the model does not exist yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| chain SNDR after correction, 32 samples, -1 dBFS at 0.94 MHz | at least 56 dB | 58.6 dB | | | |
| chain SFDR after correction (printed, no row) | | 64.2 dB | | | |
| chain ramp error, 16 samples | at most 1 LSB | 0.84 | 0.92 | 0.86 | 0.87 |
| analog power while converting | at most 2.5 mW | 1.46 mW | 1.35 | 0.83 | 1.48 |
| stage gain beta1 fitted on the chain ramp | | 3.81 | 3.65 | 4.04 | 3.98 |
| residue amplifier gain at zero input | 3.0 to 5.0 | 4.04 | 3.88 | 4.25 | 4.19 |
| fifth-order inverse fit residual of the stage | at most 0.5 LSB | 0.142 | 0.143 | 0.152 | 0.187 |
| amplifier supply rejection at 10 MHz, worst of 30 samples | at least 40 dB | 58.6 dB | | | |
| CMFB phase margin | at least 60 deg | 84.5 | 83.8 | 87.1 | 86.5 |
| bias start-up | at most 5 us | 0.063 | 0.061 | 0.068 | 0.047 |
| sub-ADC comparator offset sigma, 30 samples | at most 10 mV | 4.79 mV | | | |
| sub-ADC offset mean and 3 sigma, 30 samples | within ±42 mV | -16.7 to 12.0 mV | | | |
| sub-ADC strobe delay after phi1e | 0.3 to 0.6 ns | 0.436 | 0.538 | 0.532 | 0.349 |
| SAR comparator decision, 1.5 mV input | at most 1.5 ns | 0.659 | 0.873 | 0.785 | 0.490 |
| SAR range with strays, fraction of Vref | at least 0.9 | 0.939 | 0.950 | 0.949 | 0.928 |
| largest ramp residue, fraction of the SAR range | at most 0.95 | 0.729 | 0.690 | 0.744 | 0.760 |
| previous residue left on the SAR top plates | at most 0.05% | 0.0088% | 0.0001% | 0.0020% | 0.00003% |
| kickback in the sampled top plates | at most 0.1 LSB | 0.010 | 0.012 | 0.013 | 0.017 |
| largest d1 in test mode with 0.3 V at the input | 0 | 0 | 0 | 0 | 0 |
| overrange conversions not at the end code | 0 | 0 | 0 | 0 | 0 |

Rows with a single figure are held at the typical corner. The ramp's beta3 and beta5 are printed by the chain testbench too, but 16 ramp samples quantised by the 9-bit SAR leave them poorly determined (beta3 of 0.05 at tt and -6.6 at ff_cold), so the correction uses a fifth-order odd inverse fitted directly. The rows of the model, the calibration logic, its test mode and the logic flow are not built yet and stand in signoff/pending with the other open items.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs the whole chain at the typical corner, printing its figures |
| `make check` | `make test` (the unit tests, the sequencer's self-checking bench and a d_cosim smoke deck), `make layout`, then `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws the residue amplifier core with Magic into build/layout/residue_amp.gds |
| `make layout-png` | renders that layout to doc/residue_amp_layout.png with KLayout's Python module |
| `make crossings` | runs the short testbenches of every block at the five crossings of the supply, temperature and passive ranges, outside CI (configuration doc/crossings/crossings.toml, results in the crossings note) |

CI runs `.ci/run`, which installs the Debian packages it needs and calls `make check`.

The project needs these tools of the machine image: `signoff` (the sign-off command), ngspice 45 with d_cosim and its Icarus library ivlng, Icarus Verilog, Magic and Netgen (layout, extraction and LVS), KLayout with its Python module in `$PYTHON_EXE` (DRC and the layout picture), and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level pipeline_adc.spice that the testbenches include |
| rtl/ | sequencer and PN generator in SystemVerilog |
| benches/ | ngspice testbenches, their Tcl post-processing, and the d_cosim wrapper of the logic |
| scripts/ | Tcl measurements: polynomial fits, SNDR, phase margin, start-up time, offset search, reconstruction, device stress |
| tests/ | unit tests of the scripts, the sequencer's Icarus bench, the d_cosim smoke deck, and the planted faults (tests/faults) |
| layout/ | the Magic Tcl script that draws the residue amplifier core, and the script of its picture |
| signoff/ | the sign-off configurations (the converter, and the drawn residue amplifier), the copy of the locked limits, and the pending list |
| doc/ | the design review, the notes on each block with the design failures met, the noise estimates and the crossing runs |
