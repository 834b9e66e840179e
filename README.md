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
drawn by layout/cds_core.tcl on the kit's device generators in Magic: 171,500 um2, about
266 um by 644 um, DRC clean in the kit's KLayout deck and matched by LVS. Its sampling and
feedback capacitors are unit cap_cmim cells in one common-centroid block inside a ring of
dummies, and the OTA input pair is interdigitated ABBA with dummies. The DAC's devices take
their sizes and nets from circuit/trim_dac.spice, and its PMOS and NMOS unit arrays are each a
common-centroid array of their bits inside a ring of dummies, and the DAC's window switches
stand beside its steering switches, so the nodes they join to the summing node carry little
wiring. Every bench that uses the core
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
of commit 9baed8f on a clean clone with an empty HOME (8 cores), whose alncolumntrim run
ended SIGNOFF OPEN with every row met but active_power, which is not run in CI, and its three
planted faults caught, and whose cds_core run ended SIGNOFF PASS. "Worst" is the worst value
over the corners and mismatch samples of the row.

| Row | Limit | Worst | Where | Source | Bench |
|---|---|---|---|---|---|
| function_typical | at least 0.7 V/V | 0.831 V/V | tt | extracted | column |
| function_corners | at least 0.7 V/V | 0.812 V/V | slow_hot | extracted | column |
| ready_time | at most 25 us | 22.32 us | every corner | extracted | column |
| calibration_loop | at most 1.5 LSB | 1.297 LSB | fast_hot, sample 2 | extracted | column |
| residual_offset_n | at most 3 mV sigma | 0.649 mV | slow_cold | model fed by extracted | offset_model |
| residual_offset_p | at most 3 mV sigma | 0.661 mV | slow_cold | model fed by extracted | offset_model |
| untrimmed_offset_n / _p (printed) | none | 0.165 / 0.178 mV sigma at tt; 0.186 / 0.210 at fast_hot | | model fed by extracted | offset_model |
| own offset, n-well / p+ (printed) | none | 0.089 / 0.126 mV sigma | fast_hot | extracted | offset_model |
| comparator threshold cmp_mv (printed) | none | 0.063 mV sigma | fast_hot | schematic | offset_model |
| cds_settling | at most 1 mV | 0.029 mV | slow_hot | extracted | settling |
| nonlinearity_n | at most 1 % | 0.194 % | slow_hot | extracted | linearity |
| nonlinearity_p | at most 1 % | 0.270 % | slow_hot | extracted | linearity |
| powerdown_current | at most 200 nA | 82.7 nA | fast_hot | extracted | powerdown |
| noise (stretch, estimate) | at most 600 uV | 546.5 uV | slow_hot | schematic | noise |
| loop_stability | at least 60 deg | 86.2 deg | fast_hot | extracted | loop |
| model_gain | at most 1 % | 0.449 % | slow_hot | model against extracted | gain_model |
| logic_bench / logic_reset | 0 | 0 / 0 | Icarus | RTL and model | logic |
| logic_setup_slack / hold | at least 0 ns | 77.0 / 0.207 ns | slow and fast, 5 % derate | routed | flow |
| logic_route | 0 violations | 0 | | routed | flow |
| dark_offset_p (own row) | at most 5 mV | 0.602 mV | fast_hot | extracted | column |
| latch_input_max (own row) | at most 1.32 V | 0.889 V | slow_hot | extracted | column |
| switch_order (own row) | 0 violations | 0 | Icarus | RTL | sequence |
| p_floor_swing (own row) | at least 0.25 V | 0.258 V | fast_hot | schematic | pixel |
| dac_dnl_lsb (own row) | at most 0.5 LSB | 0.276 LSB | tt, sample 2 | extracted | dac |
| dac_history_lsb (own row) | at most 0.1 LSB | 0.029 LSB | slow_hot, sample 1 | extracted | dac |
| dac_zero_lsb (own row) | at most 0.5 LSB sigma | 0.142 LSB (0.131 mV) | fast_hot | extracted | offset_model |
| reference_move (own row) | at most 0.1 LSB | 0.038 LSB | slow_cold, sample 11 | extracted | offset_model |
| cmp_offset_mv (own row) | at most 0.27 mV sigma | 0.033 mV | slow_hot | schematic | threshold |
| core_settling (drawn core) | at most 1 mV | 0.058 mV | slow_hot | extracted | settling |
| active_power | at most 250 uW | not run in CI (130.4 uW from the power bench at commit a876ebe, before the present DAC and comparator) | tt | extracted | power |

The planted faults were all caught: the p+ strobe a clock early by logic_bench (4 errors),
the OTA tail at its diode's size by cds_settling (218 mV), the DAC's sourcing dump switch on
the window line by residual_offset_n_typical (12.7 mV sigma over six seeds at tt), and a
second bit-0 finger in the drawn DAC by LVS.

The trim is judged against what it trims. Over the 30 seeds of each corner, the column's own
transfer offset (the n-well transfer less its code-32 window) spreads 0.053 to 0.089 mV sigma
around a common -1.6 to -1.9 mV, the DAC's zero step 0.085 to 0.131 mV, and the untrimmed
offset 0.124 to 0.186 mV. After calibration the common offset is gone (0.37 to 0.48 mV mean
for the n-well read) but the spread is 0.59 to 0.66 mV sigma: each column's code carries the
read noise of its last decisions (0.583 mV in the model) and the quantisation of a 0.68 to
0.91 mV LSB, while the comparator's threshold spreads only 0.03 to 0.06 mV. The trimmed
spread meets the specification's 3 mV and its 1.5 mV stretch, but it is wider than the
untrimmed one; doc/fpn.rst has the same for 184 columns.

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

Four `.ci/run`s of the same circuits and benches on a clean clone with an empty HOME, on this
machine with nothing else running, printed the same figures and took (user and system time
from `time bash .ci/run`, 8 cores):

| Commit | Wall time | CPU time |
|---|---|---|
| 9baed8f | 23.5 min | 161.5 min |
| 1393520 (docs only) | 26.4 min | 182.1 min |
| 427c79e (docs only) | 30.2 min | 208.5 min |
| 9cf9d65 (docs only) | 51.6 min | 359.0 min |

The host's speed thus moved the time by more than a factor of two: an offset seed's two decks
took 56 CPU s together in the run of 9cf9d65, against about 24 in the run of 9baed8f. About 85
to 180 minutes are expected on 2 cores, so a slow host takes CI past its 120, and every run
was over the 150 CPU minutes planned. In the run of 9baed8f most of it was the twelve
whole-column runs (about 6 to 7 CPU minutes each), the 120 offset seeds (about 24 CPU s each
for the core's and the comparator's decks together, against the 10 s a deck planned) and the
DAC bench's eight runs (about 2.5 CPU minutes each). doc/run_time.rst records what was tried
on each. The power bench, outside CI, takes about 70 CPU minutes, `make fpn` about 71 and
`make crossings` about 15.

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
