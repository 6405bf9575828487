Design notes
============

Failures met while the first transistor-level cut was built, with their cause and fix.
Each was found by a simulation of this project, named in the note.

Arrays
------

Unit capacitor size
   A 2.8 um square cap_mim_m3_1 gives 17.4 fF, not the 15.6 fF half unit of the plan,
   because the kit adds 0.15 um to each side. The stage-1 half unit is drawn 2.645 um
   square, and every weight is built from equal half units, so the ratios do not depend on
   that edge term.

Run time of the arrays
   With a NAND and a NOR gate in front of every reference switch the two arrays held 600
   of the 900 transistors, and the whole converter ran at about 75 s of CPU a conversion
   (profile of convert_dc at tt). Each half now has a tri-state driver, two devices in
   series a leg with the blocking device next to the plate, driven from the weight's
   decoder, which leaves 350 transistors in the arrays. The gate swing of 0 to avdd
   against levels of 1.3 V and 0.5 V leaves a dead band in which neither leg conducts, so
   the driver cannot shoot through.

Logic co-simulation
-------------------

d_cosim stalls on wide ports
   ngspice stopped advancing as soon as the logic changed a bit above 32 in a 47-bit output
   vector (Icarus through d_cosim). The shim keeps each port's value in one 32-bit word, so
   the outputs are split into ``ctl`` (25 bits to the analog cells) and ``result`` (22 bits
   of code), which d_cosim still sees as one output list.

Same-instant output changes
   Outputs that changed in successive delta cycles of one instant (a gated clock and the
   register it clocks) are passed to ngspice together, one picosecond after the edge.

trtol
   Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, which doubled the
   run time. At trtol 7 comp2 decided a +15 mV input as negative in convert_dc at tt (steps
   of 60 ps through its regeneration), giving a code 2 LSB low. The converter benches use
   trtol 3, at which the same decision is right, with KLU and a 5 ns step limit.

Run time of the whole converter
   convert_dc took 6 minutes of one thread at tt on an idle machine, 8.5 to 10 minutes a
   corner in the first full sign-off run, and 4.6 to 6.9 minutes in the CI runs, against a
   target of 4 minutes. Under 7 % of it is set-up. By ngspice's rusage at tt, 73 % of the
   analysis is device evaluation (75,216 Newton iterations at 16,577 accepted and 3,943
   rejected time points for 11.6 conversions), 9 % is factoring and 3 % is solving. Each
   clock edge costs about 16 time points even where nothing else moves, so the 32 edges of
   a conversion take a third of its 1,430 points, and each comparator decision with its DAC
   move takes about 50 points a half period. Gear integration and a longer step limit did
   not help. With ``itl4=30`` the counts did not change at all, so no time point is
   rejected for want of Newton iterations, only for its truncation error.

   The two start-up conversions were dropped, and convert_dc now judges every conversion
   from the first one after reset (9 conversions in 3.85 us). The first conversion was
   exact at every corner, and the codes and stage codes of all nine levels were identical
   to those of the deck with start-up conversions at tt and ss_cold. This takes 17 % of the
   Newton iterations off (62,310 at tt). ``signoff sim`` of convert_dc at tt then took
   3 min 47 s, against 4 min 32 s for the deck before at a similar load. The estimate for
   CI is 3.8 to 5.7 minutes a corner, so the target is still not met.

Device bypass
   ``.option bypass=1`` skips a transistor whose terminal voltages moved less than the
   tolerances, and took convert_dc at tt from 3 min 40 s to 2 min 48 s of CPU, run side by
   side. The codes were identical at tt, ss_cold and ss_hot, but at ff_hot code 257 came
   out as 256 (stage-2 code 16 for 17), and the first conversion after reset in
   convert_offset was 1 LSB off in four of six runs. Both were exact without bypass, which
   is therefore not used.

Comparators and sampling switch
-------------------------------

comp2 always decided one way
   Its NAND latch sat directly on the StrongARM outputs, and the held state loaded one
   output with about 1 fF more, an offset above 1 mV. Identical buffers now separate the
   StrongARM outputs from the latch.

comp1 wrong at ss_cold with 1 mV
   The latch tail was enabled one inverter after the preamplifier, whose outputs had fallen
   to ground within 150 ps. The latch tail is now driven from the first clock inverter and
   the preamplifier tail was cut from 8/0.15 to 1/0.5.

comp1 offset sigma 6.5 mV
   The preamplifier gain was low with a strong tail, so latch mismatch dominated (30 seeds
   at tt). The weaker tail doubles the gain and the latch devices went from 2/0.15 to 3 and
   4/0.3, which gave 2.9 mV on the array (comp1_offset, 30 seeds, before the array's
   drivers were reworked) and gives 3.4 mV in the CI runs.

Bootstrap gate below ground
   At the start of tracking the boosted gate went 37 mV below ground at ff_hot, so the
   discharge cascode saw 1.93 V. The discharge device is now released one inverter later.
   The excess is 3 mV at ff and 21 mV at ss_cold (sampling bench) and is still open.

Residue amplifier and bias
--------------------------

Input noise at ff
   The first cut, with 1.1 pF of Miller capacitance a side, gave 187.3 uV at ff and 125 C
   against 180 uV (noise bench, CI run), with the amplifier term at 123 uV against its budget
   of 60 uV. Noise, residue at ss_hot and ota_loop were then run with 1.6, 1.8 and 2.0 pF:
   179.7, 177.7 and 176.0 uV, with a residue error at ss_hot of 0.36, 0.81 and 1.57 mV.
   1.8 pF was kept, which leaves noise margin without giving away the settling margin that
   the extracted layout will need.

No bias current
   The OTA's bias diode sat on an internal node instead of the ibias port.

Common-mode loop gain floor
   The current-injection ratio of the loop-gain measurement had the wrong sign. It was
   checked against a passive break, where the product of both ratios must be 1.

Bias ripple
   startup read 4.8 us at tt because the bias current rippled by 1.5 % each conversion,
   kicked through the gate capacitances of the tail and output mirrors. 0.5 pF of MIM on
   the OTA's ibias node and on the bias mirror gate bring it to 0.56 us.

False operating points
   ota_loop found railed solutions at ss_hot and ss_cold with CF open at DC. The deck ties
   the first-stage outputs together through 1 GH, which leaves one symmetric solution.
   At ss_cold the bias settled at 0.26 uA, because its start-up tied the mirror gate to the
   diode node. The start-up now pulls the mirror gate to avss.

Logic on transistors
--------------------

Unknown kit cells in synthesis
   ``check -assert`` in Yosys reported 47 undriven outputs because the kit cells were
   unknown modules. The typical Liberty is read with ``read_liberty -lib`` before
   elaboration.

Port order of the gate netlist
   Yosys listed test ahead of rst_n. The SPICE port order is an explicit list in
   scripts/synth.tcl, checked against the netlist.

Power bench run time
   The first whole-converter power run hit the 30-minute limit with the default solver and a
   0.5 ns step. KLU, a 1 ns step and two warm-up conversions (chosen from a run whose analog
   power read 0.531, 0.652, 0.671, 0.670 and 0.669 mW in successive conversions) bring it
   to about 15 minutes.

Logic power without wiring
   The kit's cell SPICE has no junction areas and no wiring, so the logic's power reads
   0.068 mW. With each kit cell's layout extracted the logic alone read 0.152 mW; the power
   row keeps the plain netlist and has margin for the difference.

Measurements
------------

Rounding through ngspice variables
   The residue and noise decks carried values through ``set``, which rounds to 6 digits,
   the size of the settling error at tt. The decks now print full-precision raw values and
   Tcl scripts beside them compute the figures.

Negative times and edge values
   startup could report a negative settling time when the current never left the 1 % band,
   comp_time accepted an output edge before the clock edge, and comp1_offset printed the edge
   of its search range when the switching point lay outside it. Each now fails or reports
   only a time after its reference.

Benches without a row
   signoff runs only the benches that a row uses, so comp_time, switch_ron and sampling
   were skipped in the first sign-off run. They now carry rows of the project's own
   configuration.
