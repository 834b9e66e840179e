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
 +--------------+ col_n  +-----------+  +---------------------- cds_core ---------------+
 | pixel_dj     +------->|column_load|->| Cs_n +        +-- Cf --+                      |
 | n-well: PMOS |        | sink      |  |      +- sum --+  OTA   +--> vout --> 1 pF (ADC)|
 | rst, NMOS SF | col_p  | source    |->| Cs_p +   ^    +--------+    |                 |
 | p+: NMOS rst,+------->|  (iref)   |  |  trim_dac+ <-- level_shift <-+-- code, win      |
 | PMOS SF      |        +-----------+  +------------------------------+-----------------+
 +--------------+                                    comparator <------+ vs vcmp
   ^ rst, sel (row driver)                            | cmp (1.2 V)
   +------------ rst_req, cal <-- column_logic (SV) <-+  clk 10 MHz, en, rst_n, row_start
```

## Results

Figures of the whole column come from transistor-level schematics in ngspice (no layout is
drawn yet), with the logic in Icarus through d_cosim, or as synthesised sg13g2_stdcell cells
in the power benches. `signoff run signoff/alncolumntrim.toml` prints them all.

All figures are from the CI run of commit 7e90d40 (`.ci/run` on a clean clone, 8 cores),
which ended SIGNOFF OPEN. "Worst" is the worst value over the corners and mismatch samples
that the row names. Every figure comes from the schematic.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| function_typical | at least 0.7 V/V | 0.843 V/V | tt | column |
| function_corners | at least 0.7 V/V | 0.823 V/V | slow_hot | column |
| ready_time | at most 25 us | 22.32 us | every corner | column |
| calibration_loop | at most 1.5 LSB | 0.971 LSB | slow_cold, sample 2 of 2 | column |
| active_power | at most 250 uW | not measured | tt | power (pending) |
| cds_settling | at most 1 mV | 0.0133 mV | slow_hot | settling |
| nonlinearity_n | at most 1 % | 0.197 % | slow_hot | linearity |
| nonlinearity_p | at most 1 % | 0.271 % | slow_hot | linearity |
| powerdown_current | at most 200 nA | 196.6 nA | fast_hot | powerdown |
| noise (stretch, estimate) | at most 600 uV | 463 uV | slow_hot | noise |
| loop_stability | at least 60 deg | 85.3 deg | fast_hot | loop |
| logic_reset | 0 unknown outputs | 0 | Icarus | logic |

The power bench, with the synthesised logic on transistors, did not finish in its 30 minutes.
Without the logic, the column bench reads 107.5 uW from both supplies over the row read at tt
(read_uw), 119.9 uW at fast_hot. The residual offset rows and the model's agreement wait for
the model, and the logic's bench and slack rows for the logic's flow.

Rows that are not met, and every part not built yet, stand in signoff/pending with their
reason.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, and ngspice 45, Icarus
Verilog, Yosys with read_slang and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` judges
every row of the specification over the corners and mismatch seeds; its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine with the tools above:

| Command | What it does |
|---|---|
| `make column` | builds the logic and runs the whole column at tt: enable, calibration, ready, a row read of both junctions and the comparator monitor, and prints its figures |
| `make test` | what CI runs: builds everything from source, runs the measurement tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make sim BENCH=loop CORNER=slow_hot` runs one bench at one corner.

## Run times

One whole-column run at tt (`make column`) takes about 21 minutes of CPU time. CI, with twelve
whole-column runs, the power bench's 30 minutes and the short benches, took 52 minutes on
8 cores and 287 CPU minutes in all, so about 2 hours 25 minutes are expected on 2 cores.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: pixel_dj, column_load, column_bias, ota_fc, cds_amp, trim_dac, level_shifter, cds_core, comparator, logic_power, column |
| rtl/column_logic.sv | start-up wait, calibration, row read and comparator monitor sequencer with the SAR register |
| flow/synth.tcl | Yosys synthesis to sg13g2_stdcell and the SPICE netlist of the logic |
| bench/ | ngspice decks: column, power, powerdown, settling, linearity, noise, loop, and block benches |
| measure/ | Tcl post scripts that take figures from the waveforms |
| tests/ | tests of the measurements, the logic reset test and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
