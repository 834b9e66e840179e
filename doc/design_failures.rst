Design failures
===============

Each note gives what failed on the way to the first working column, its cause and the fix
that the sources now carry. Block failures were seen in each block's own bench at tt, and
column failures in the whole-column bench.

Comparator decisions with memory
--------------------------------

The first comparator resolved the StrongARM outputs with a NAND set-reset latch, and its
decisions near the threshold followed the previous decision, as hysteresis. The latch now
takes the StrongARM outputs through inverters into a NOR set-reset latch, and the comparator
bench shows no dependence on the previous decision.

DAC replicas off over temperature
---------------------------------

The start-up replicas that drive the DAC gate lines used wider fingers than the units, so
the replica's gate voltage tracked the units poorly away from 27 C and the first window
started off the settled current. The replicas are now built from 0.3 um fingers like the
units.

DAC gate lines too slow
-----------------------

With short sink fingers the nA-level gate lines settled over several microseconds after
enable. The sink fingers are now 20 um long and the unit gate line has a 64-finger diode
bank, so the replica drive brings both within 0.14 % of their currents by the first window.

DAC feed mirrors out of saturation
----------------------------------

Single feed devices for the gate lines sat with too little drain voltage. Each feed is now
a three-high stack off nb.

OTA fold nodes too low
----------------------

The NMOS cascode bias left the folding sinks in the linear region at slow_cold. The cascode
bias diode is now a 1/12 device, which lifts the fold nodes.

Noise bench aborted
-------------------

The first .noise run had no AC source at the input and stopped. It now has one, and a
floating Cs_p plate in the transfer state is held by the simulator's rshunt option so the
matrix is not singular.

Loop bench operating point
--------------------------

The open-loop bench had no DC path at the OTA input. A 1 GOhm resistor now sets it without
loading the loop at the crossover frequency.

Column operating point not found
--------------------------------

With en low every CDS switch was open, so the summing node and the capacitor plates floated
and the operating point was not a number. The output clamps of az, cn and cp now hold those
lines high in power-down, which closes the switches and gives every node a DC path. They
were sg13g2_nand2b_1 cells at first and are now one hv device each.

Logic reset every clock
-----------------------

In the first whole-column bench the pixel's reset gate net shared the name rstn_g with the
column's synchronised reset, so the row driver reset the logic on every clock. The pixel's
bench nets are now named pix_rstn, pix_rstp, pix_seln and pix_selp.

Two clock edges a period in Icarus
----------------------------------

The bridges into the logic had separate low and high thresholds. Between them the bridge
passes an unknown state, and Icarus counts 0 to x and x to 1 as two rising edges, so the
sequencer ran at twice the clock. The bridge now has one threshold at vddl/2.

Whole-column run stalled with a loose truncation tolerance
---------------------------------------------------------

ngspice sets the truncation tolerance to 1 whenever an XSPICE device is present. Setting it
back to 7 (xtrtol) cut the first 6 us at tt from 139 s to 97 s and moved the settled output of
the first calibration transfer by 0.06 mV, but the run then stopped with "timestep too small"
at clock edges, first at slow_cold and, after the route estimates below, in a mismatch sample
at slow_cold. The whole-column bench now keeps ngspice's own setting.

Simulation stopped at clock edges
---------------------------------

With trtol at 7, ngspice stopped with "timestep too small" about 0.6 ns into a clock edge,
in the whole-column bench at slow_cold and in the power bench at tt, where the synthesised
logic is placed as transistors. The stalled nodes had only gate capacitance: the clock input of the column and
the nets of the logic. The benches now carry estimated routes, 20 fF on each control line
from the chip, 5 fF on each line between the logic and the column and 2 fF on each internal
net of the synthesised logic, after which the nominal whole column ran at every corner. The power
bench with the logic on transistors still stopped later in the run (next section).

Logic ground footer shorted by the substrate
--------------------------------------------

The first power switch was an NMOS footer under the logic's ground. The kit cells tie their
NMOS bodies to their VSS rail, whose taps reach the common substrate at vss, so on silicon
the footer would be shorted. The switch is now an sg13_hv NMOS header between vddl and the
logic rail vddl_sw, and the logic ground stays on vss.

Layout of the core: via landings and tap rings
----------------------------------------------

The first level shifter drawn by layout/cds_core.tcl had 590 errors in Magic's rules: the
via landings on the channel tracks and spines had no metal beyond the via in either
direction (M2.c1, M3.c1, V3.c1), the tap rings were drawn as contact only with no diffusion
around it, and the n-well overlapped the HV n-tap by less than 0.62 um (NW.e1). Every via
now lands on its own pad that reaches 0.06 um past it, the rings are diffusion and Metal1
with the contact inside, and the n-well reaches 0.7 um past the ring.

Layout of the core: narrow fingers
----------------------------------

The kit's generator draws no source and drain vias on fingers under 0.4 um wide, and on the
0.3 um by 0.45 um HV switches its gate contact lies 0.17 um from the diffusion contacts' metal
(M1.b, 0.18 um); the metal around those contacts is also under M1's minimum area. The
0.13 um input NMOS of the level shifter had its two vias 0.51 um apart (V1.b). The first whole
core had 2216 M1.d and 256 M1.b errors. The script now lands the vias of all narrow fingers
itself, staggered above the finger, and takes the gate poly of the narrow HV switches 0.45 um
further out to its own contact.

Layout of the core: stray capacitance across Cf
-----------------------------------------------

In the first drawn core the tracks and spines of the summing node ran beside those of vout
and cfo. The extraction held 22 fF from sum to cfo, in parallel with Cf, and the transfer gain
fell from 0.9994 (schematic) to 0.922 (extracted), slow_hot, in a temporary copy of the
settling bench that drives cds_core into 1 pF (23 December 2026). With the summing node
alone shielded the gain was 0.972, since Cs_n's plate, which joins the summing node in a
transfer, still had 16 fF to cfo. The window switches now sit in the summing node's switch
row, spines that do not pass the capacitor array stand over the rows near their drops, and
the summing node and both sampling plates run between Metal3 tracks and Metal4 spines on vss. The same run now gives 0.9921 at slow_hot and at slow_cold (schematic
0.9994 and 0.9995): 6.1 fF remain on the Cf side (sum to cfo, vout and vfb) against 3.7 fF on
the Cs_n side (col_n to its plate), which accounts for the 0.8 %.

Layout of the core: slow switch phases
--------------------------------------

The first drawn core had the level shifters at the far end of the DAC, so the phase lines
carried 70 to 106 fF of wiring against the 20 fF that the shifters' drivers were sized for.
The linearity bench on the extracted core (tt, a copy without the summing-node estimate,
23 December 2026) gave offset_n_mv -19.2 and offset_p_mv -118.0, against +4.6 and -39.7 on
the schematic, since the slower edges widen the skew between fb closing and cn opening
(finding 12 of the design review). The shifter rows now sit next to the switch rows, with the
phase shifters nearest the switches, and the phase lines carry 16 to 27 fF. The same run gives
offset_n_mv -3.0 and offset_p_mv -93.7, inl_n_pct 0.106 and inl_p_pct 0.229 (schematic
0.105 and 0.230); the p+ offset still follows that skew until the p+ phase breaks before it
makes.

Power bench stopped at clock edges
----------------------------------

With the synthesised logic on transistors, the power bench stopped with "timestep too small,
trouble with node vdd" at 0.62 us, the second gated clock edge after enable, where the
synchroniser releases the logic. KLU, 100 pF of supply decoupling, gmin, vntol, itl4,
maxord 2, reltol 1e-3 and method=trap each left it stopping between 0.52 us and 1.3 us, and
a looser abstol with trtol 3 only moved the stop to 5.87 us. With ngspice's debug output the
message turned out to follow a NaN in the solution: a step of 0.6 ns across the clock edge
let Newton run away in the master latches of seven dfrbpq flops (19 to 33 V on their inner
node), and PSP103 then returned NaN. The kit's PSP103 has no voltage limiting, so ngspice
cannot damp such a step. The bench placed breakpoints every 0.25 ns over each clock edge
with isolated pulse sources, so no step across an edge was longer than that, and kept
ngspice's default tolerances. A full run at tt then took 57 CPU minutes, about 90 % of it in
device evaluation. The breakpoint source now sits in the column fixture at 0.5 ns spacing,
with which the power bench also ran to its end.

Layout of the core: transfer gain at slow_hot
---------------------------------------------

On the extracted core the settling bench (slow_hot, 23 December 2026) gave settled gains of
1.001 up and 0.981 down (error_mv 7.27, outside the band of 0.99 to 1.01), against 1.003
and 0.995 on the schematic. Two causes add up.

The level before each step is taken 0.19 us after fb closes, while vout is still settling
from that edge (vout goes from about vcm to vref). With the column line held, vout rose a further
9.6 mV after that instant on the extracted core and 4.1 mV on the schematic (same bench
with col_n held at 1.6 V, slow_hot). The rest of that transient adds to the up step and is
taken off the down step, so the up and down gains part by 2.25 times the residual divided by 1 V.
The extracted loop was slower because the vss shields sat one track (0.5 um) from the
summing node and Cs_n's plate: 70 fF and 60 fF to vss, which lowered the feedback factor
from about 0.48 to 0.39.

With the settled level as reference, the extracted gain was 0.993 on both steps (schematic
1.000): the stray capacitance across Cf exceeded that across Cs_n by about 2.5 fF.

The layout now leaves one free track and one free spine place between the shielded nets and
their vss shields (sum to vss 44 fF, Cs_n plate to vss 34 fF). The DAC window switch no
longer sits beside the feedback switch (sum to vfb 0.81 fF to 0.31 fF). Cs units bring their
bottom plate down next to their top plate's via stack, and Cf units further from it, so the
strays across Cs and Cf are both about 5 fF. signoff run on the extracted core:

========== ========= ======= ========= ==============
corner     error_mv  gain up gain down rise after pre
========== ========= ======= ========= ==============
slow_cold  0.020     1.0019  0.9959    not run
slow_hot   0.0024    1.0064  0.9901    7.9 mV
========== ========= ======= ========= ==============

The rise after the pre-step instant is still 7.9 mV at slow_hot (bench with col_n held), so
the down gain sits 0.01 % inside the band's edge although, against the settled level, the
gains are 0.9987 up and 0.9999 down. The margin comes back only
if vout has settled from the fb edge before the step, that is with a longer wait between fb
closing and the transfer, or with a faster loop.

Column operating point lost with the extracted core
---------------------------------------------------

With the core's extraction in the whole-column bench, the second mismatch sample at tt found
no operating point: gmin and source stepping failed, and ngspice's transient fallback
stopped with timestep too small (with KLU it also reported a singular matrix inside a level
shifter's pull-down). The same deck without KLU or with a larger gmin failed as well. The
column fixture now ramps every supply up from 0 V in 20 ns, whose operating point is trivial,
so each run starts with a power-up of the powered-down column before enable at 0.1 us.

Loop bench output off its level at fast_hot
-------------------------------------------

On the extracted core the loop bench at fast_hot found the output at 1.11 V where it should
sit at 2.4 V. The summing island leaks about 1.3 nA there, and the 1 GOhm return that sets
the island's DC level turned that into 1.3 V. The return is now 10 MOhm, whose corner with
300 fF (about 50 kHz) still lies two decades below the 4 MHz crossover.

Power bench stops with looser tolerances
----------------------------------------

To bring the power bench near 30 CPU minutes we loosened its tolerances one at a time. With
reltol 1e-3 it stopped at 23.30 us, where the row read begins, with timestep too small at the
p+/n-well junction of the bench photodiode, and with trtol 20 it stopped at the same instant
at node vdd. Both together stopped at 12 ns, at the same junction, and trapezoidal
integration stopped in the 20 ns supply ramp. The bench keeps gear,
reltol 1e-4 and trtol 7 and runs outside CI (doc/run_time.rst).

Offset deck stops at the fast corner
------------------------------------

In the CI run of commit 601df26, one of the 120 offset_model decks (fast_hot, sample 15)
stopped at 15.1 us with timestep too small at node vdd, so the residual offset rows got no
figure. The deck fed vdd through 1 ohm with only the devices' capacitance on it, the case
that the kit notes give for such stops, and a real supply has decoupling. The offset decks
now have 100 pF on vdd and on vddl, and that seed runs to its end.

Trim DAC: an LSB twice the plan
-------------------------------

The first cut of the sign-magnitude DAC took its unit gate line from a 3.2u/2u diode fed with
about 200 nA by a 0.4u/2u device off the 4u/2u nb diode. The DAC bench at tt (schematic)
gave an LSB of 1.54 mV instead of about 0.8 mV, because the narrow feed carried more than its
W/L ratio. The diode was widened, the LSB fell to 0.76 mV, and the next item followed.

Trim DAC: halves drifting apart with temperature
------------------------------------------------

With diodes of 3.2 um and 6 um fingers against units of 0.5 um and 0.4 um, the PMOS half of
the DAC was 0.85 of the mean LSB and the NMOS half 1.15 at slow_hot, and 1.12 and 0.88 at
slow_cold, so every step of one half erred by about 0.15 LSB before mismatch (DNL 0.27 at
fast_hot). A mirror's ratio between fingers of different widths follows their narrow-width
effects, which move with temperature. Every mirror of the DAC is now built of fingers as wide
as its reference's: the diodes of unit-wide fingers, the feeds of the nb and pb diodes' own
width at ten times their length. The halves now stay within 2.5 % of the mean LSB at tt,
slow_hot and fast_hot, and DNL without mismatch is 0.06 to 0.11 LSB.

DAC bench: false history after the amplifier's reset
----------------------------------------------------

The first DAC bench returned the amplifier to unity gain every 16 codes and placed the first
window 0.2 us after Cf closed. Codes 16, 32 and 48 then showed 0.57 to 0.66 LSB between their
two windows, all other codes under 0.03 LSB: vout was still settling from the reset while the
first window was read. The bench now closes Cf a microsecond before a group's first window,
and the history is under 0.05 LSB at every corner.

DAC bench: timestep too small at a window edge
----------------------------------------------

With 32-clock blocks the DAC bench stopped with timestep too small at node vdd on the rising
edge of a code's second window, at tt and at slow_cold, first without breakpoint sources and
then with breakpoint sources that started exactly at each edge. With each breakpoint source
starting 0.25 ns ahead of its edge, so that no step across an edge exceeds about 0.5 ns, every
run has finished.

DAC start-up node left floating
-------------------------------

The start-up boost diodes first sat with gate and drain on nodes of their own, switched onto
the unit lines during the boost, so that they would not load the lines afterwards. On the
extracted core those nodes floated after the boost and drifted for microseconds, and the
drawn core's coupling carried the drift onto the lines: the offset deck's repeated reference
window of code 15 moved by 0.29 to 0.32 LSB at slow_hot and 0.16 LSB at tt, where the limit
is 0.1 LSB. The diodes now keep their gates on the lines, and only their drains are switched.
The reference window then moved by 0.03 to 0.05 LSB at slow_cold, slow_hot and fast_hot.

Offset deck slower than planned
-------------------------------

A deck that holds the core, its DAC and the comparator took 50 to 60 CPU seconds with the
read's order and a window for every weight, against the 10 s planned. Its time goes with the
switching edges (each edge through a level shifter costs 60 to 70 time points at 7 to 10 ms),
not with the clocks in between, so a shorter code lead gains nothing. A looser reltol,
chgtol or trtol moved the comparator's threshold by 0.1 to 2.7 mV, and a longer maximum step
gained under 3 %. The comparator now runs in a deck of its own beside the core's (its
devices share nothing with the core's), and the two take about 35 CPU seconds a seed at
slow_hot.

Comparator: plates over the latch's voltage range
-------------------------------------------------

With the second gain stage feeding plates clamped at vcm, a 40 mV overdrive steered the
whole tail into one diode load, its output rose by about 0.33 V, and a latch plate reached
1.31 to 1.36 V at tt, over the 1.32 V that sg13_lv stands. The plates are now clamped to a
local level near the latch pair's threshold (about 0.56 V), and a diode limiter holds the
second stage's outputs together. The highest latch input is 1.00 V.

Comparator: latch level too low
-------------------------------

The first plate level came from a 1u/1u sg13_lv diode and sat at 0.31 V, so the latch took
7 ns to decide. A 0.3u/6u diode gives 0.53 to 0.64 V over the corners and decisions of 1.2
to 1.7 ns.

Comparator bench: a comparison that was a redirection
------------------------------------------------------

In ngspice's control language `let x = a > b` redirects output instead of comparing, so
every verdict of the first binary search came out 1 and the search ran to the end of its
range. The search now uses `gt`.

Offset comparator deck stops at a strobe
----------------------------------------

In the CI run of commit f80e4a0 the comparator's offset deck of slow_hot seed 8 stopped with
timestep too small at node vdd, behind 1 ohm and 100 pF, as the comparator bench had done
during its design. The deck now has ideal supplies, as the comparator bench has.

DAC on the extracted core: zero step and history
------------------------------------------------

On the drawn core the DAC's zero step spreads 0.43 to 0.54 LSB sigma over 30 seeds (the
schematic about 0.03 LSB), because the code-32 window joins the sourcing node ep, dumped at
vcm, to the summing node at vcm plus the OTA's own offset, and ep carries the wiring from the
window switch by the summing node to the steering switches. A code's first window after its
edge also differs from its window 14 clocks later by up to 0.21 LSB at slow_hot (0.008 to
0.045 LSB on the schematic). Three attempts did not bring the history under 0.1 LSB: the bias
lines at three and five times their current, the boost diodes' gates on the lines, and
reltol 1e-5, which changed nothing.

The history was the bench's own error. It read each step 5 clocks after its window opened,
where vout at slow_hot still carries 0.07 to 0.12 mV of the OTA's settling tail, and the
100 ns time steps there are interpolated, so each step also followed the solver's steps
(trtol 3 against 7 moved single steps by 0.1 mV). Read again 9 clocks after each window from
the same saved waveform, the old run gave history 0.069 LSB and DNL 0.193 LSB, against 0.208
and 0.322. The bench now reads each window 9 clocks after it opens, in slots of 24 clocks, and
prints settle_uv, vout's largest move from a window's read to the next window (2 to 8 uV).
With it the eight runs of the CI's corners and samples gave history 0.059 to 0.079 LSB and DNL
0.20 to 0.34 LSB (`signoff sim signoff/alncolumntrim.toml dac --corner C --samples 2`,
extracted core of commit 02ae1d8).

The zero step's spread had its cause in the drawing. The window and dump switches (XMWP,
XMTP, XMWN, XMTN) now stand in the DAC's switch row between the NMOS and PMOS steering
switches, so ep carries 9.4 fF of wiring instead of 50.2 fF and en 17.8 fF instead of 46.5 fF,
and their coupling to the code lines fell from about 16 fF to under 0.07 fF; the long wire to
the amplifier is now the summing node's own, which sits at the summing node's potential in
every phase. The zero step then spread 0.136 LSB sigma at tt and 0.140 at fast_hot over 30
seeds (`signoff sim signoff/alncolumntrim.toml offset_model --corner C --samples 30`,
extracted core). A seed's draw is not comparable across layouts, because the mismatch draws
follow the extracted netlist's device order, so layouts were compared without mismatch.

Core redrawn: the Cf plate beside the summing node
--------------------------------------------------

With the window switches moved out of the amplifier's NMOS switch row, the Cf plate's switches
came to stand next to the summing node's: their coupling rose from 3.13 to 3.39 fF, the static
gain error at slow_hot from 1.016 to 1.085 % and core_settling from 0.131 to 0.684 mV. An 8 um
gap in that row between the summing node's switches and the plate's restores 3.13 fF, and
core_settling came to 0.058 mV at slow_hot.

Core redrawn: window-sign gates beside the DAC
----------------------------------------------

A trial layout drew the hv NAND and NOR gates that make the window's sign beside the DAC's
switch row as well. Without mismatch at slow_hot the step into code 48 came out 0.39 LSB
large, and with mismatch the DNL reached 0.30 to 0.70 LSB against 0.5, even with a 5 ns
maximum time step. Taking the wiring capacitance of ep, en and the PMOS steering drains out of
the netlist did not remove it, and 40 fF more on ep only brought it to 0.30 LSB, so the
mechanism was not found. The gates stay in their own rows beside the amplifier's switches,
where the DNL without mismatch is 0.09 LSB.

Model fault on the extracted core
---------------------------------

The planted fault that gates the sourcing node's dump switch with the window line raised the
residual's sigma to 8.46 mV over six seeds on the schematic. On the extracted core the
faulted DAC moves the offset deck's reference window by more than 0.1 LSB, so the deck's own
check stops every seed and the row has no value, which signoff does not count as caught.
The reference window's move is now a figure of its own, reference_move_lsb, held by the
project row reference_move (at most 0.1 LSB), so a moved reference still fails the run while
the residual rows keep their values. On a patched copy of the extracted core the fault then
gave residual_n_mv sigma 18.25 mV over six seeds at tt, against 3 mV, and moved the reference
by 0.117 to 0.165 LSB (`signoff sim signoff/alncolumntrim.toml offset_model --corner tt
--samples 6`).

Column monitor search at slow_hot
---------------------------------

In the CI run of commit f80e4a0 the column bench of slow_hot sample 2 stopped in its monitor
search, whose decisions left the comparator's threshold between 0.009 and 0.124 mV, over 0.1
LSB apart. The search stepped vcmp around vref, but the held output leaks upwards by about
0.1 mV over the 4 us of the search at slow_hot, so the later decisions no longer bracketed
the early ones. Setting vcmp against the output read at each pause did not help: the pause
comes 50 ns after a strobe, where the strobe and the clamps move the output by up to 0.1 mV.
The bench now reads the held output 30 ns before each strobe, sets the next vcmp against it,
and starts the search from the first decision's own difference. slow_hot, nominal and samples
1 and 2, then bracketed the threshold within 0.031 to 0.041 mV (`signoff sim
signoff/alncolumntrim.toml column --corner slow_hot --samples 2`, extracted core).

Offset comparator deck stops at node vcm
----------------------------------------

In ``make fpn`` at commit ce773c0 the comparator's offset deck of tt seed 153 stopped with
timestep too small at node vcm, behind 100 ohm and 10 pF, at a strobe, as it had stopped at
node vdd before its supplies became ideal. The deck now takes vcm from an ideal source too,
and seed 153 then ran to its end.
