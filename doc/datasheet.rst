alncolumntrim datasheet
=======================

alncolumntrim is one column of the readout of a double-junction colour image sensor on IHP
SG13G2. It reads both stacked junctions of the selected pixel, the n-well/p-substrate junction
and the p+/n-well junction above it, through one switched-capacitor CDS amplifier that the two
junctions share in time. At every enable it trims its own output offset with a 6-bit charge DAC
in a successive-approximation loop while the pixels are held in reset, and raises ready within
25 us. A chip can therefore power the readout down between frames and still remove vertical
fixed-pattern noise on chip, without a frame store.

The IP is the analog column (circuit/column.spice, with the drawn core cds_core) and its
calibration logic (rtl/column_logic.sv, on sg13g2_stdcell cells on a switched 1.2 V rail). The
photodiode, pixel and row driver belong to the pixel array; the benches carry a model of them.

Block diagram
-------------

.. code-block:: text

    pixel array                                column
   +--------------+ col_n  +-----------+  +------------- cds_core (drawn) ----------------+
   | pixel_dj     +------->|column_load|->| Cs_n +        +-- Cf --+                      |
   | n-well: PMOS |        | sink      |  |      +- sum --+  OTA   +--> vout --> 1 pF (ADC)|
   | rst, NMOS SF | col_p  | source    |->| Cs_p +   ^    +--------+    |                 |
   | p+: NMOS rst,+------->|  (iref)   |  |  trim_dac+ <-- level_shift <-+-- code, win      |
   | PMOS SF      |        +-----------+  +------------------------------+-----------------+
   +--------------+                                    comparator <------+ vs vcmp
     ^ rst, sel (row driver)                            | cmp (1.2 V)
     +------------ rst_req, cal <-- column_logic (SV) <-+  clk 10 MHz, en, rst_n, row_start

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 60

   * - Port
     - Dir
     - Domain
     - Function
   * - vdd, vddl, vss
     - supply
     -
     - 3.3 V analog supply (3.0 to 3.6 V), 1.2 V logic supply (1.08 to 1.32 V), ground
   * - col_n, col_p
     - in
     - 3.3 V
     - column lines of the pixel's n-well (NMOS) and p+ (PMOS) source followers
   * - iref
     - in
     - 3.3 V
     - 2 uA bias reference from the chip; may be off while en is low
   * - vref
     - in
     - 3.3 V
     - output reference, 1.4 V
   * - vcm
     - in
     - 3.3 V
     - OTA input level, 1.0 V
   * - vcmp
     - in
     - 3.3 V
     - comparator reference; tied to vref on chip, moved by a test bench in monitor mode
   * - clk
     - in
     - 1.2 V
     - 10 MHz clock; may keep running while en is low
   * - en
     - in
     - 1.2 V
     - enable; low powers the column down, and each rising edge starts a new calibration
   * - rst_n
     - in
     - 1.2 V
     - reset of the logic, active low
   * - row_start
     - in
     - 1.2 V
     - starts a row read of both junctions; sampled on a rising clock edge once ready is high
   * - test
     - in
     - 1.2 V
     - comparator monitor mode after ready
   * - vout
     - out
     - 3.3 V
     - CDS output around vref, into the next ADC's 1 pF. For a 1 V node swing the n-well read
       falls to 0.553 V (fast_hot) and the p+ read rises to 2.381 V (slow_cold), from the
       linearity bench at the four corners with the core extracted, commit a5d7d47
   * - sample_n, sample_p
     - out
     - 1.2 V
     - strobes for the next ADC: vout holds the n-well or the p+ read
   * - ready
     - out
     - 1.2 V
     - calibration done; stays high until en falls
   * - cmp
     - out
     - 1.2 V
     - comparator decision (1 when vout is above vcmp)
   * - code[5:0]
     - out
     - 1.2 V
     - trim code, offset binary (100000 adds no charge)
   * - rst_req
     - out
     - 1.2 V
     - to the row driver: reset the selected row
   * - cal
     - out
     - 1.2 V
     - to the row driver: hold every row in reset with one selected

The row driver turns rst_req and cal into 3.3 V gate levels, resets the n-well to vrst_n =
2.6 V and p+ to vrst_p = 0.5 V, and holds every row in reset while cal is high or en is low.

Operation
---------

Power-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

When en rises, pd falls and every bias turns on, the logic rail is switched on and the gated
clock starts. The logic leaves reset on the second gated clock edge and waits 40 clocks (4 us)
for the biases to settle. For the first 20 of them, boost feeds at twice the DAC's bias
current drive its unit gate lines near their own level, and the rest settles before the first
DAC window. The DAC is a sign-magnitude current-steering DAC: codes 33 to 63 steer c[4:0]
PMOS units of about 2.4 nA into the summing node for the window's one clock, codes 0 to 31
steer 32 - c[4:0] NMOS units out of it, and code 32 steers no unit, so the untrimmed point
carries only the window switches' charge. Every unit runs all the time and is only steered.

Calibration then runs seven CDS cycles of 26 clocks with every pixel in reset (cal high). Each
cycle is the n-well half of a row read: six sampling clocks with the OTA in unity gain, then a
20-clock transfer in which the DAC steers its charge into the summing node for exactly one
clock (transfer clock 8). The comparator, auto-zeroed against vcmp during sampling, is
released at transfer clock 10, takes vout at clock 11 and latches at clock 18. The first six
cycles decide the code bits MSB first, and the seventh shows the finished code. ready rises
about 22.3 us after en.

Row read
~~~~~~~~

A row read is signal-then-reset double sampling of both junctions. With the row selected,
both sampling capacitors take their signal levels at once. The n-well transfer follows: the
OTA leaves unity gain, Cf closes, the row driver resets both junctions (rst_req for two
clocks), and Cs_n pushes the n-well step onto Cf. Cs_n then leaves while the OTA is back in
unity gain, Cf closes again, and Cs_p is connected for the p+ transfer. The same trim code
acts in both transfers. The n-well output falls from vref with light and the p+ output rises.

The row driver selects the row before row_start and keeps it selected until the read is done
(clock 49). The figures hold for 500 fF on each column line, as in the benches. Towards light
each line moves on its 3 uA load alone, 1 V in 0.17 us on 500 fF but 0.67 us on 2 pF, so a row
selected only at row_start on longer lines has not settled when sampling ends and reads short.

.. list-table:: Row read, in clocks of 100 ns counted from the first clock of the read
   :header-rows: 1

   * - Clock
     - Event
   * - 0 to 5
     - both junctions sampled, OTA in unity gain
   * - 7
     - OTA leaves unity gain
   * - 8
     - Cf closes around the OTA
   * - 9, 10
     - rst_req: the row is reset, the n-well step moves to the output
   * - 14
     - DAC window
   * - 24
     - sample_n: vout holds the n-well read (1.5 us after the row reset)
   * - 28
     - Cs_n leaves
   * - 29, 30
     - OTA leaves unity gain, Cf closes
   * - 31
     - Cs_p connected: the p+ step moves to the output
   * - 36
     - DAC window
   * - 46
     - sample_p: vout holds the p+ read (1.5 us after the p+ step)
   * - 49
     - read done; the next row_start may follow

Comparator monitor
~~~~~~~~~~~~~~~~~~

With test high after ready, the column holds its last calibration transfer and strobes the
comparator every five clocks, its latch-side plates clamped around each strobe. A test bench
moves vcmp in a binary search between strobes and reads cmp to find the comparator's
threshold to a few tens of uV, which is how the whole-column bench compares a mismatch seed's
calibration with its own comparator.

Power-down
~~~~~~~~~~

The column is powered down whenever en is low, and clk may keep running. An sg13_hv NMOS
header cuts the logic's rail, a few always-on kit cells gate clk and hold the logic in reset,
and every output into the column and out of it is held by an hv device. pd, taken from en
through an always-on level shifter, turns every bias off and parks every switch. en may fall
at any time, in calibration or a read included; the next enable calibrates afresh.

Exposure limit of the p+ node
-----------------------------

The p+ node must not fall below the level where its NMOS reset's leakage reaches the p+ dark
current, 0.20 V at ff and 85 C. Light absorbed in the p+ junction raises p+, but light
absorbed deep pulls p+ down with the n-well, at about 0.90 V/V. Under deep-absorbed light
alone, an exposure must therefore end within 0.25 V of n-well swing (row p_floor_swing, 0.258 V
at fast_hot from the pixel bench on schematics). vrst_p stays 0.5 V, which the p+ path's
headroom sets.

Results
-------

The table of results is the README's, from the CI run named there, with the core extracted.
The model's rows come from the model fed by decks of the extracted core. Offsets from ``make
fpn`` (183 of 184 seeds at tt, commit ce773c0, doc/fpn.rst):

.. list-table::
   :header-rows: 1

   * - Junction
     - Own offset (no DAC)
     - Untrimmed
     - DAC zero step
     - Trimmed
   * - n-well/p-substrate
     - 0.067 mV sigma
     - 0.139 mV sigma, mean -1.792 mV
     - 0.105 mV sigma
     - 0.580 mV sigma, mean 0.429 mV
   * - p+/n-well
     - 0.089 mV sigma
     - 0.151 mV sigma, mean -2.329 mV
     - 0.106 mV sigma
     - 0.583 mV sigma, mean -0.108 mV

The trimmed spread meets the specification's 3 mV sigma. The calibration removes the
columns' common offset but widens their spread from about 0.14 to 0.58 mV sigma, since each
column's code carries the read noise of its last decisions (doc/fpn.rst).

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow beyond the locked corners: fast transistors at the lowest supplies and 85 C,
and either process with the other passives (doc/crossings.rst, ``make crossings`` at commit
ce773c0, core extracted). All 32 runs met every row, the trim DAC's among them (DNL at most
0.119 LSB and history at most 0.031 LSB without mismatch). The highest noise estimate there,
576.5 uV at slow, 85 C with fast passives, is above the locked corners' worst but within the
600 uV stretch limit.

Curves
------

Every plot below was made by doc/plots.py (``make plots``) or long/fpn.tcl (``make fpn``) from
the run named in its title.

.. image:: column_calibration.png
   :width: 560

Calibration from enable to ready: the whole column on transistors at tt with the core
extracted, commit 5c39b95. The code starts at 32, each decision clears or keeps its bit, and
ready rises at 22.32 us with code 28.

.. image:: column_row_read.png
   :width: 560

A dark and a lit row read of both junctions in the same run. The n-well output falls from
vref with light, and the p+ output rises.

.. image:: linearity.png
   :width: 560

Nonlinearity of each junction against its integrating-node swing, linearity bench at tt with
the core extracted, commit 5c39b95.

.. image:: fpn.png
   :width: 560

Offsets of 184 columns before and after calibration, from the model fed by one deck of the
extracted core a seed at tt (doc/fpn.rst).

.. image:: cds_core_layout.png
   :width: 560

The drawn core: CDS amplifier, OTA, trim DAC and level shifters, 266 um by 644 um.
