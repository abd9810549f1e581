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

Every figure below is from the schematic (no block is drawn yet) and names the `signoff sim` run that made it: `signoff sim signoff/pipeline_adc.toml BENCH --corner CORNER`. The model, the calibration logic and the drawn core are not built yet, so the rows that rest on them stand in signoff/pending.

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs the whole chain at the typical corner, printing its figures |
| `make check` | `make test` (the unit tests, the sequencer's self-checking bench and a d_cosim smoke deck), then `signoff run` whole on each configuration in signoff/ |

CI runs `.ci/run`, which installs the Debian packages it needs and calls `make check`.

The project needs these tools of the machine image: `signoff` (the sign-off command), ngspice 45 with d_cosim and its Icarus library ivlng, Icarus Verilog, and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level pipeline_adc.spice that the testbenches include |
| rtl/ | sequencer and PN generator in SystemVerilog |
| benches/ | ngspice testbenches, their Tcl post-processing, and the d_cosim wrapper of the logic |
| scripts/ | Tcl measurements: polynomial fits, SNDR, phase margin, start-up time, offset search, reconstruction |
| tests/ | unit tests of the scripts, the sequencer's Icarus bench, the d_cosim smoke deck |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | the design review and the notes on each block, with the design failures met |
