# alncolumntrim

alncolumntrim is one column of the readout of a double-junction colour image sensor, as analog
IP on IHP SG13G2. A time-shared switched-capacitor CDS amplifier reads both junctions of the
selected pixel, the n-well/p-substrate junction and the p+/n-well junction above it. At every
enable a 6-bit charge DAC, set by a successive-approximation loop while the pixels are held in
reset, trims the column's own output offset, and the column raises ready within 25 us. The
column can therefore sleep between frames and still remove vertical fixed-pattern noise
without a frame store.

```
 bench: photodiode + pixel                 column (this IP)
 +--------------+ col_n  +-----------+  +------------- cds_core (drawn, extracted) -----+
 | pixel_dj     +------->|column_load|->| Cs_n +        +-- Cf --+                      |
 | n-well: PMOS |        | sink      |  |      +- sum --+  OTA   +--> vout --> 1 pF (ADC)|
 | rst, NMOS SF | col_p  | source    |->| Cs_p +   ^    +--------+    |                 |
 | p+: NMOS rst,+------->|  (iref)   |  |  trim_dac+ <-- level_shift <-+-- code, win      |
 | PMOS SF      |        +-----------+  +------------------------------+-----------------+
 +--------------+                                    comparator <------+ vs vcmp
   ^ rst, sel (row driver)                            | cmp (1.2 V)
   +------------ rst_req, cal <-- column_logic (SV) <-+  clk 10 MHz, en, rst_n, row_start
```

The core (the CDS amplifier with its OTA, the trim DAC and the twelve level shifters) is
drawn by layout/cds_core.tcl on the kit's device generators in Magic: 169,800 um2, about
266 um by 637 um, DRC clean in the kit's KLayout deck and matched by LVS. Its sampling and
feedback capacitors are unit cap_cmim cells in one common-centroid block inside a ring of
dummies, and the OTA input pair is interdigitated ABBA with dummies. The DAC's devices take
their sizes and nets from circuit/trim_dac.spice, and its PMOS and NMOS unit arrays are each a
common-centroid array of their bits inside a ring of dummies. Every bench that uses the core
simulates its extraction (capacitance only). The picture is doc/cds_core_layout.png.

The trim DAC is a sign-magnitude current-steering DAC. Codes 33 to 63 steer c[4:0] cascoded
PMOS units of about 2.4 nA into the summing node for one clock, codes 0 to 31 steer 32 - c[4:0]
cascoded NMOS units out of it, and code 32 steers no unit at all, so the untrimmed point
carries only window-switch charge. Every unit runs all the time and is only steered between
its polarity's node and a dump at vcm. The comparator has two offset-stored gain stages ahead
of its sg13_lv StrongARM latch, so its threshold spreads about 0.04 mV sigma.

## Results

Figures of the whole column come from ngspice with the core extracted from its layout and
every other block as a transistor-level schematic, with the logic in Icarus through d_cosim.
`signoff run signoff/alncolumntrim.toml` prints them all, and `signoff run
signoff/cds_core.toml` checks the drawn core alone. Every figure below is from the `.ci/run`
of commit f80e4a0 on a clean clone with an empty HOME (8 cores), whose alncolumntrim run ended
SIGNOFF FAIL: one offset deck and one monitor search stopped, the DAC's history and zero rows
were missed and the planted model fault gave no value. The next commit moved the offset
comparator deck to ideal supplies and listed the rest in signoff/pending; its run is not
recorded here. "Worst" is the worst value over the corners and mismatch samples of the row.

| Row | Limit | Worst | Where | Source | Bench |
|---|---|---|---|---|---|
| function_typical | at least 0.7 V/V | 0.830 V/V | tt | extracted | column |
| function_corners | at least 0.7 V/V | 0.811 V/V | slow_hot | extracted | column |
| ready_time | at most 25 us | 22.32 us | every corner | extracted | column |
| calibration_loop | at most 1.5 LSB | 0.760 LSB in 7 of 8 runs; slow_hot sample 2 stopped in the monitor search (pending) | | extracted | column |
| residual_offset_n | at most 3 mV sigma | 0.559 mV (119 of 120 decks) | slow_hot | model fed by extracted | offset_model |
| residual_offset_p | at most 3 mV sigma | 0.566 mV (119 of 120 decks) | slow_hot | model fed by extracted | offset_model |
| untrimmed_offset_n / _p (printed) | none | 0.501 / 0.503 mV sigma | fast_hot | model fed by extracted | offset_model |
| own offset, n-well (printed) | none | 0.061 mV sigma | fast_hot | extracted | offset_model |
| comparator threshold cmp_mv (printed) | none | 0.063 mV sigma | fast_hot | schematic | offset_model |
| cds_settling | at most 1 mV | 0.096 mV | slow_hot | extracted | settling |
| nonlinearity_n | at most 1 % | 0.194 % | slow_hot | extracted | linearity |
| nonlinearity_p | at most 1 % | 0.270 % | slow_hot | extracted | linearity |
| powerdown_current | at most 200 nA | 82.7 nA | fast_hot | extracted | powerdown |
| noise (stretch, estimate) | at most 600 uV | 546.5 uV | slow_hot | schematic | noise |
| loop_stability | at least 60 deg | 86.2 deg | fast_hot | extracted | loop |
| model_gain | at most 1 % | 0.452 % | slow_hot | model against extracted | gain_model |
| logic_bench / logic_reset | 0 | 0 / 0 | Icarus | RTL and model | logic |
| logic_setup_slack / hold | at least 0 ns | 77.0 / 0.207 ns | slow and fast, 5 % derate | routed | flow |
| logic_route | 0 violations | 0 | | routed | flow |
| dark_offset_p (own row) | at most 5 mV | 0.670 mV | fast_hot | extracted | column |
| latch_input_max (own row) | at most 1.32 V | 0.884 V | slow_hot | extracted | column |
| switch_order (own row) | 0 violations | 0 | Icarus | RTL | sequence |
| p_floor_swing (own row) | at least 0.25 V | 0.258 V | fast_hot | schematic | pixel |
| dac_dnl_lsb (own row) | at most 0.5 LSB | 0.355 LSB | slow_cold | extracted | dac |
| dac_history_lsb (own row) | at most 0.1 LSB | 0.209 LSB, missed (pending) | slow_hot | extracted | dac |
| dac_zero_lsb (own row) | at most 0.5 LSB sigma | 0.541 LSB, missed (pending) | fast_hot | extracted | offset_model |
| cmp_offset_mv (own row) | at most 0.27 mV sigma | 0.033 mV | slow_hot | schematic | threshold |
| active_power | at most 250 uW | not run in CI (130.4 uW from the power bench at commit a876ebe) | tt | extracted | power |

The trim is judged against what it trims. The column's own transfer offset (the n-well
transfer less its code-32 window) spreads 0.037 to 0.061 mV sigma over 30 seeds, and the
untrimmed offset 0.33 to 0.50 mV, most of it the DAC zero's window charge on the drawn core.
After calibration the residual spreads 0.42 to 0.57 mV sigma; it is set by the LSB of about
0.75 mV (quantisation) and the decision noise, while the comparator's threshold spreads only
0.03 to 0.06 mV. The mean offset of about 3 to 5 mV, common to all columns, is removed.

The pixel's p+ node must not fall below the level where its reset's leakage reaches the p+
dark current, 0.20 V at ff and 85 C. Light absorbed in the p+ junction raises p+, but light
absorbed deep pulls p+ down with the n-well, at 0.90 V/V, so under such light alone an
exposure must end within 0.25 V of n-well swing (row p_floor_swing, and case L2 of
doc/design_review.rst). vrst_p stays 0.5 V, which the p+ path's headroom sets.

Rows that are not met, and every part not built yet, stand in signoff/pending with their
reason.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, and ngspice 45, Icarus
Verilog, Yosys with read_slang, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` installs
matplotlib from PyPI into a virtual environment under build/.
`signoff run` judges every row of the specification over the corners and mismatch seeds; its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the tools above:

| Command | What it does |
|---|---|
| `make column` | builds the logic and the core's layout and runs the whole column at tt: enable, calibration, the comparator monitor, a dark and a lit row read of both junctions, and prints its figures |
| `make test` | what CI runs: builds everything from source, runs the measurement tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=loop CORNER=slow_hot` | one bench at one corner |
| `make layout` | the core's GDS from its script, its extraction and the extraction with parallel fingers merged |
| `make power` | active power with the synthesised logic on transistors at tt (about 70 CPU minutes, outside CI) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.rst (outside CI) |
| `make flow` | the logic through the stock OpenROAD flow into build/flow, with its slack at the slow and fast corners |
| `make fpn` | the model's vertical fixed-pattern noise of 184 columns before and after calibration, into build/fpn (outside CI) |
| `make plots` | the datasheet's plots from one whole-column and one linearity run at tt (outside CI) |

## Run times

The `.ci/run` of commit f80e4a0 took 30.2 minutes on 8 cores and 203.7 CPU minutes (user
12,166 s and system 57 s, from `time bash .ci/run`), so about 105 minutes are expected on 2
cores, close to CI's 120. That is over the 150 CPU minutes planned for it. Most of it is the
twelve whole-column runs (about 7 CPU minutes each), the 120 offset seeds (32 to 38 CPU s
each for the core's and the comparator's decks together) and the DAC bench's eight runs on
the extracted core (about 6 CPU minutes each, against under 3 on the schematic). The power
bench, outside CI, takes about 70 CPU minutes.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: pixel_dj, column_load, column_bias, ota_fc, cds_amp, trim_dac, level_shifter, cds_core, comparator, logic_power, column |
| layout/ | the Magic script that draws cds_core, and the script of its picture |
| rtl/column_logic.sv | start-up wait, calibration, row read and comparator monitor sequencer with the SAR register |
| model/ | the real-number SystemVerilog model of the column around the real logic, its parameter reader and its run top |
| flow/ | the logic through the stock OpenROAD flow, Yosys synthesis of the logic to sg13g2_stdcell cells for the power benches, and the merge of the core's extracted fingers |
| xschem/ | symbols of the column and the pixel, and a top schematic that wires them as the benches do |
| bench/ | ngspice decks: column, power, powerdown, settling, linearity, noise, loop, and block benches |
| measure/ | Tcl post scripts that take figures from the waveforms, and the offset model's runner |
| tests/ | tests of the measurements and the model, the logic's reset, switch-order and self-checking benches, and the planted faults |
| signoff/ | the sign-off configurations (the column, the drawn core), the locked limits and the pending list |
| long/, crossings/ | configurations of the power run and the crossings, which CI does not run |
| doc/ | the datasheet, the design review, the design failures, the run times, the crossings, the 184-column FPN, and the plots with their script |
