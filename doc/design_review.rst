Design review
=============

The plan of the column was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. A second set of cases, L1 to L3, came from a
later reading of the plan and the specification. Each finding below is a failing case that
was shown on the plan, with the fix that the design carries and the run that covers it. A
run named here that has not been made yet is marked as open, and its item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pixels were reset while the OTA was still in unity gain, so the n-well charge on
       Cs_n (about 240 fF x 0.8 V) left through the OTA output and the n-well read gain was
       near zero.
     - blocks function rows
     - The OTA leaves unity gain and Cf closes before the row driver resets the pixels.
       Calibration runs the n-well half of the read sequence exactly.
     - column bench, read_gain_n and read_gain_p at every corner; linearity bench
   * - 2
     - About 20 flops and 60 gates on vddl leak 150 to 300 nA at fast_hot, and a running
       clock into them costs about 0.3 uA a flop.
     - blocks powerdown_current
     - The logic rail is switched off in power-down (see case L1), the clock is gated by
       en in a plain AND, and reset is held until two gated clocks after en rises.
     - powerdown bench at fast_hot with clk running and the logic as kit cells
   * - 3
     - Each 3 nA DAC gate line takes 4 to 11 us to settle from power-down, and a 10 %
       difference between units and sink moves code 32 by 3 LSB.
     - blocks calibration_loop
     - Replica diodes carrying 2 uA drive both gate lines for the first 2 us after enable.
     - dac bench (unit and sink error at the first window); column bench, dac_unit_na and
       dac_sink_na over the first DAC window, run once at slow_cold (3.43 nA and 3.21 nA in the CI run of commit 7e90d40)
   * - 4
     - The p+ path clipped at 3.0 V: col_p reached 2.65 V and vout 2.48 V with vrst_p = 0.6 V.
     - blocks nonlinearity_p
     - vrst_p = 0.5 V, vref = 1.4 V, vout from 0.6 V to 2.4 V; the OTA is linear from
       0.55 V to 2.45 V at 3.0 V.
     - linearity bench at both slow corners
   * - 5
     - The DAC window shared its first edge with the OTA reset release, so about 0.3 fC of
       steering-switch overlap charge landed on Cf or not depending on level-shifter skew.
     - degrades calibration_loop
     - The window opens five clocks after the transfer step and stays one clock wide.
     - calibration_loop
   * - 6
     - The comparator followed vout through the read swing and the floating coupling plates
       carried the sg13_lv latch inputs to about 1.6 V.
     - device stress
     - Outside calibration decisions and the monitor mode the preamplifier input is parked at
       vcmp and the latch-side plates are clamped to vcm, also in power-down (see case 14).
     - column bench, latch_input_max_v from enable to the end of the run, a row of the
       project's configuration at every corner
   * - 7
     - A seed's comparator offset cannot be compared with its calibration across two decks,
       because mismatch draws follow the parse order.
     - makes calibration_loop meaningless
     - A separate comparator reference vcmp and a monitor mode: after ready the bench ramps
       vcmp and reads cmp in the same run.
     - column bench, cal_error_lsb
   * - 8
     - CI time was underestimated.
     - degrades the CI aim
     - Every item counted, the faults aimed at short benches.
     - README states the measured times
   * - 9
     - The comparator sees the column output noise (0.31 mV) as well as its own (0.20 mV).
     - minor
     - 0.37 mV in the offset budget; the model adds seeded decision noise.
     - offset_model (open, the model is not built)
   * - 10
     - Each steered DAC unit's drain node holds the summing-node error when the window
       closes, so a window early in a slewing transfer bends the p+ gain by 0.3 to 1.2 %.
     - can block nonlinearity_p
     - Same as case 5: the window waits until the summing node is back near vcm.
     - linearity bench at slow_hot
   * - 11
     - The column bench runs the logic in Icarus, which draws no vddl current.
     - makes active_power incomplete
     - active_power comes from a bench with the synthesised logic as kit cells, averaged over
       a row read.
     - power bench (open: the run with the logic on transistors does not finish, see
       signoff/pending); the column bench prints read_uw without the logic
   * - L1
     - A ground footer under the logic is shorted on silicon: the kit cells tie their NMOS
       bodies to their VSS rail, whose taps contact the common substrate at vss. In SPICE the
       switched ground floats and hides this.
     - blocks powerdown_current on silicon
     - An sg13_hv NMOS header between vddl and the logic rail vddl_sw, with its gate at 3.3 V
       from en; the logic ground stays on vss. Each logic output reaches the column through an
       hv NMOS gated by en at 3.3 V and is held by one hv device while en is low, so the
       unpowered logic cannot reach the column.
     - powerdown bench; the header is in logic_power
   * - L2
     - The p+ reset NMOS has its gate at 0 V. When the n-well pulls p+ below vrst_p, the
       device conducts: at ff, 85 C and W/L = 0.5/0.45 it passes 5 pA at p+ = 0 V and 2.6 nA at
       -0.2 V, against 0.6 pA of photocurrent in a 10 ms exposure. Microsecond benches cannot
       see it.
     - corrupts both junctions' signal
     - The reset's leakage reaches the p+ dark current of the cited fit (8.8 fA) at p+ =
       0.20 V (ff, 85 C). vrst_p stays 0.5 V, which the p+ path's headroom sets (case 4), and
       p+ starts at 0.43 V once the reset has released its charge. An exposure must end before
       p+ falls below 0.20 V. Light absorbed in the p+ junction raises p+, so the limit binds
       under light absorbed deep, in the n-well/p-substrate junction. Under such light alone
       p+ follows the n-well down at 0.90 V/V, and the n-well may swing 0.26 V before p+
       reaches the floor (ff, 85 C). When cold the dark current is aA and the leakage at the
       reset level already exceeds it, so the bench prints a swing of 0 V there.
     - pixel bench at fast_hot, nw_swing_floor_v, a row of the project's configuration
       (p_floor_swing, at least 0.25 V, so an exposure rule of 0.25 V of n-well swing under
       deep-absorbed light holds); pp_floor_v and pp_per_nw printed beside it
   * - L3
     - Nothing told the ADC when each junction's output is valid, and a transfer of 1.4 us
       ended before the 1.5 us of specified settling.
     - loses the pixel value
     - The logic gives two strobes, sample_n and sample_p, high from 1.5 us to 1.6 us after
       each transfer step, at least 0.1 us before the OTA resets. Transfers are 20 clocks.
     - column bench reads vout at the falling edge of each strobe

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms, from six whole-column runs outside CI
and a profile of the whole-column run. Findings 12 to 19 below are numbered as in that
reading. Figures are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The p+ read carried an offset of -40 mV (tt) to -57 mV (slow_cold) that the trim
       cannot reach. In the p+ phase fb closed on the clock edge that opened cn, so through
       the level shifters' skew Cs_n left the island after Cf's output plate had pulled the
       summing node down. The column bench took the p+ dark level as vref.
     - blocks residual_offset_p
     - Break before make in the p+ phase: cn opens while the amplifier is still in unity
       gain, az opens a clock later, fb closes a clock after that and cp one more clock
       later. The column bench makes a dark and a lit read and takes the p+ offset and gain
       from them: dark_offset_p_mv is 0.63 to 2.65 mV over the four corners and two seeds
       (tt, nominal: 1.58 mV), read_gain_p 0.968 at tt.
     - column bench, dark_offset_p_mv, a row of the project's configuration (at most 5 mV,
       every corner); linearity bench, offset_p_mv (+5.8 mV at tt untrimmed, schematic);
       tests/logic/sequence_tb.sv, order_violations in CI
   * - 13
     - The settling bench compared vout 1.5 us after the step with vout 5 us after it, so
       with the OTA powered down it reported 0.0545 mV (met) at a transfer gain of -1.2e-5.
     - makes cds_settling meaningless
     - The settling bench drives cds_core with its level shifters and DAC, phases at 1.2 V
       through 100 ohm, and takes each error against vout before the step minus g times the
       column step, where g is the settled gain held to the band 0.99 to 1.01. With the OTA
       alone powered down it read 991.3 mV at slow_hot and 990.6 mV at slow_cold (schematic
       core, missed). The planted ota_tail_width fault, drawn in the schematic and the layout
       alike, reads 217.2 mV and 189.5 mV on the extracted core.
     - settling bench at both slow corners in CI; the powered-down run was made once outside
       CI with a temporary copy
   * - 14
     - The sg13_lv latch-side plates passed 1.32 V outside the row read: 1.85 V at a
       calibration decision and 2.30 V at enable (tt), and latch_input_max_v covered only the
       read.
     - device stress
     - caz drives only the plate clamps and resets to clamped, so the plates are held
       through enable. In each decision the plates are released one clock before the input
       is selected and clamped again while the latch is still set, and the input is parked a
       clock after the latch resets. The plates rest at vcm (1.0 V), since vddl is 1.32 V at
       fast_hot, and the clamps are 2 um wide to hold the latch's reset kick. The highest
       latch input from enable on is 1.117 V (fast_hot, schematic).
     - column bench, latch_input_max_v, a row of the project's configuration (at most
       1.32 V, every corner); tests/logic/sequence_tb.sv
   * - 15
     - The bench photodiode had no junction, so with ten times the planned light the n-well
       integrated to -4.1 V and p+ to +5.2 V.
     - bench fidelity; the p+ floor could not be judged
     - Both junctions are the kit's dpantenna diode, 10.0 fF and 8.0 fF at the reset bias,
       with the cited dark-current fit kept. Under ten times the planned light the n-well
       stops at -0.70 V (-20 C) and -0.49 V (85 C), and p+ 0.72 V and 0.51 V above the
       n-well. The reset NMOS's leakage equals the p+ dark current (8.8 fA) at p+ = 0.20 V
       (ff, 85 C). The exposure rule that follows is in case L2.
     - pixel bench at fast_hot and at the crossings (doc/crossings.rst)
   * - 16
     - Active power left out the n-well column load, whose 3 uA flows through the pixel from
       the bench's own supply.
     - makes active_power incomplete
     - The pixel has its own supply source in the column fixture, and the power bench adds
       its power (pixel_load_uw) to active_uw.
     - power bench, `make power` (outside CI, see case 19)
   * - 17
     - The noise estimate left out the follower and load noise and the kT/C of the switch
       that returns Cf to vref (about 500 uV against 463 uV printed).
     - stretch row read low
     - The noise bench adds the pixel followers, column loads and bias in both phases, and
       the noise at Cf's output plate in the sampling phase. It reads 459 uV at tt and
       547 uV at slow_hot, still as an estimate.
     - noise bench at every corner
   * - 18
     - The loop bench was a hand copy of cds_amp's switches and capacitors, blind to a change
       in cds_amp or to the drawn core.
     - makes loop_stability blind to the layout
     - The core brings the OTA output (vout) and the feedback switch's far side (vfb) out as
       two ports, joined in the column. The loop bench holds cds_core in its transfer state
       through its 1.2 V phases and breaks the loop between them: 86.2 deg at fast_hot,
       87.1 deg at tt.
     - loop bench at every corner
   * - 19
     - CI used 287 CPU minutes, and the power bench with the logic on transistors did not
       finish.
     - blocks every later landing
     - The whole-column bench has 424 MOSFETs instead of 602 (one hv pass and one hold
       device per logic output in place of always-on cells, resistors in place of the 20
       boundary buffers), KLU, gear, and a record of 37.75 us that holds two reads. Its
       core is the extraction with parallel fingers merged. Breakpoints every 0.5 ns over
       each clock edge bound the steps there, since PSP103 has no Newton limiting, and with
       them xtrtol 30 takes out 30 % of the time points (doc/run_time.rst). The power
       bench on the same fixture no longer stops, but it needs 69 CPU minutes, and the
       tolerances that would shorten it stop it, so it runs outside CI.
     - CI log; README; `make power` for active_power

Review of the drawn core, the model and the logic flow
------------------------------------------------------

The landing with the drawn core, the model and the logic flow was read from the 120 offset
decks of a CI run, whole-column runs at further crossings and seeds, and the model and
benches. Findings 20 to 23 and 26 below are fixed in the trim chain, and finding 28 below is
open. Findings 24, 25 and 27 of that reading (power-down during a decision, active power in
CI and three lesser measurement gaps) are open too; active power stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The trim DAC made the offset that it trimmed. At code 32 its 32 units and its
       32-finger sink sat on two gate lines fed by two small devices, so their ratio carried
       the feeds' mismatch, and the code-32 window's step spread 3.9 to 5.1 mV sigma over 30
       seeds, against 0.05 to 0.08 mV for the column's own transfer offset.
     - the main figure worse with the trim chain than without it
     - A sign-magnitude DAC: codes 33 to 63 steer c[4:0] cascoded PMOS units into the
       summing node, codes 0 to 31 steer 32 - c[4:0] cascoded NMOS units out of it, and code
       32 steers no unit, so only window-switch charge is left at the zero. On the drawn
       core the window and dump switches stand beside the steering switches, so the nodes
       they join to the summing node carry little wiring. The offset model prints the
       column's own offset and the DAC's zero step beside the untrimmed and trimmed figures.
     - offset_model at every corner: own_offset_n_mv, own_offset_p_mv, dac_zero_mv,
       untrimmed and residual; row dac_zero_lsb (at most 0.5 LSB sigma over 30 seeds)
   * - 21
     - The comparator's threshold spread 1.07 mV sigma at tt (latch offset over a preamp
       gain near 9), more than the 0.8 mV LSB, so it set the residual.
     - stretch rows fail; the residual cannot approach the LSB
     - Two offset-stored gain stages ahead of the latch (a gain of 85 to 132 to the latch
       inputs), the latch plates clamped near the latch pair's threshold, longer
       cross-coupled latch devices. Decision noise is re-estimated from .noise at 0.15 to
       0.20 mV and the model's decision noise follows it.
     - threshold bench, row cmp_offset_mv (at most 0.27 mV sigma, every corner); offset_model
       cmp_mv over 30 seeds; residual rows
   * - 22
     - The DAC's weights were sub-binary (bit 5 at 23.7 units of bit 0 at tt, so code 31 to
       32 stepped backwards) and a code edge kicked the nA gate lines, which recovered over
       microseconds, so each weight needed its code 14 clocks ahead.
     - calibration margin; the model's figures at slow_hot; the deck's cost
     - Every unit runs all the time, cascoded, and is only steered between its polarity's
       node and the dump at vcm. The mirrors are built of fingers as wide as their
       references', so both halves keep one LSB over temperature, and the bias lines run at
       600 nA and 1 uA, so what the drawn core's coupling still brings in recovers quickly.
     - DAC bench of all 64 codes at every corner with two seeds: rows dac_dnl_lsb (at most
       0.5 LSB) and dac_history_lsb (at most 0.1 LSB between a code's first window after its
       edge and 14 clocks later); row reference_move (the offset deck's repeated reference
       window, at most 0.1 LSB over the 30 seeds at every corner)
   * - 23
     - The offset rows had no figure: one deck stopped with timestep too small at node vdd
       behind 1 ohm with no decoupling, and the model fault stayed outside CI.
     - blocks residual_offset_n and _p and fault_model
     - 100 pF on each supply of the offset decks, the decks in the order of a read, and the
       comparator in a deck of its own beside the core's, which together take about a third
       less CPU time than one deck holding both. The planted fault gates the sourcing node's
       dump switch with the window line, and is aimed at a six-seed part of
       residual_offset_n at tt, since a rerun of all 120 seeds would take CI past its time.
     - CI: residual_offset_n and _p at every corner; [[fault]] dac_source_dump_gate on
       residual_offset_n_typical
   * - 26
     - The monitor stepped vcmp through +-2 mV with a strobe every 0.5 us, so the
       comparator's threshold came in 0.5 mV steps, +-0.3 LSB on calibration_loop.
     - makes calibration_loop's margin uncertain
     - After ready the column bench finds the threshold by an eight-decision binary search of
       the output less vcmp in its control block, to a bracket of about 0.03 mV, and the run
       fails when the bracket is wider than 0.1 LSB. Each vcmp is set against the held
       output read just before the strobe, which leaks by about 0.1 mV over the search at
       slow_hot.
     - column bench, comparator_offset_mv and comparator_bracket_mv; tests/test_column.tcl
       with thresholds placed at +0.3 mV and -0.3 mV
   * - 28
     - Dark level moves with the time since reset release.
     - black-level shift
     - Open. Its cause in the benches: ngspice's default gmin across the bench pixel's
       junctions, which drains both nodes far faster than the cited dark current at every
       temperature.
     - open
