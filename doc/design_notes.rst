Design notes
============

Failures met while the converter was built and closed over its corners, with their cause
and fix. Each was found by a simulation of this project, named in the note.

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
   trtol 3, at which the same decision is right, with KLU, a 5 ns step limit and xmu=0.4
   (profile of a conversion, below).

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

   A later deck of convert_dc at tt, run alone on one thread, took 4 min 25 s (249 s of
   transient analysis, 15 s of subcircuit expansion), or 28 s a conversion against the 15 s
   of the plan. An idle clock half-period costs 17 time points, four through the 100 ps
   edge and thirteen while the step grows back from 3 ps after the edge's breakpoint. A
   clock without breakpoints (a tanh-shaped edge of the same slope through the same 50 ohm)
   took the time points of a four-conversion run from 7,733 to 6,401, but the Newton
   iterations only from 27,696 to 26,717 and the run time not at all, so the pulse source
   stays. The run time is set by the comparator decisions and DAC moves, and the target
   of 4 minutes a corner is not met.

   convert_ramp dropped its two start-up conversions as well (33 conversions in 13.45 us,
   every one judged), and CI runs the two sign-off configurations side by side, because
   the ramp holds one core for most of the cahow run while the others stand idle. That run
   took 27 minutes, of which convert_ramp took 18.7 from 7.7 minutes in, and the planted
   faults only start once every bench has ended, so the model bench and its fault would
   have pushed CI past 30 minutes. convert_ramp is therefore two runs from reset, side by
   side on one thread each: the nine levels of convert_dc and the 24-conversion ramp,
   judged together. The other configuration runs at a lower priority.

Device bypass
   ``.option bypass=1`` skips a transistor whose terminal voltages moved less than the
   tolerances, and took convert_dc at tt from 3 min 40 s to 2 min 48 s of CPU, run side by
   side. The codes were identical at tt, ss_cold and ss_hot, but at ff_hot code 257 came
   out as 256 (stage-2 code 16 for 17), and the first conversion after reset in
   convert_offset was 1 LSB off in four of six runs. Both were exact without bypass, which
   is therefore not used.

Profile of a conversion
   A deck of the convert_dc harness cut to its first four conversions (1.85 us at tt, on
   commit 57e0367) took 7,113 accepted and 1,871 rejected time points and 32,390 Newton
   iterations. By ngspice's rusage, 76 % of its analysis time went to device evaluation,
   10 % to factoring, 2.5 % to solving and 3 % to the truncation-error check. A perf profile
   of the same deck put 90 % of the process in ngspice itself, 6 % in libm, 2.7 % in libc
   and 0.2 % in the bridges, d_cosim and Icarus together, so the logic co-simulation
   leaves nothing to cut.

   A conversion takes about 1,530 accepted time points. A half period in which only the
   clock moves takes 16 or 17, the others 50 to 100. Of all points, 27 % fall within 1 ns
   after a clock edge, where the step drops to a few picoseconds at the edge's breakpoints
   and doubles back towards the 5 ns limit, and 48 % fall 1 to 3 ns after it, where the pads
   switch, the comparators regenerate, the arrays move and the references ring. The pads
   switch 1.08 ns after the clock edge. The logic's outputs leave Icarus 1 ps after the
   edge, and d_cosim adds its default output delay of 1 ns.

   Each option below was tried alone, first on that deck and then on a deck of the first
   conversion of convert_dc at ff_cold, whose code 3 (stage-2 code 19) was the first to
   move. The counts repeat exactly from run to run, while the CPU time of one deck varied by
   a factor of two with the load on the machine, so the counts are the measure.

   ================  ==================  ==================  ============================
   Option            Iterations, four    Iterations, first   Codes
                     conversions at tt   at ff_cold
   ================  ==================  ==================  ============================
   none              32,390              13,124
   xtrtol=4          28,506              12,058              ff_cold conversion 0 is 2
   xtrtol=5          27,442              not run             unchanged at tt
   method=gear       40,691              not run             unchanged at tt
   xmu=0.45          31,463              13,121              unchanged
   xmu=0.4           31,630              12,508              unchanged
   xmu=0.3           31,387              12,978              ff_cold conversion 0 is 2
   abstol=1e-11      not run             13,065              unchanged
   vntol=1e-5        not run             13,074              unchanged
   ================  ==================  ==================  ============================

   ngspice reads xtrtol as an integer, so 3.5 runs as 3. An xmu below 0.5 damps the
   trapezoidal rule towards backward Euler. xtrtol=4 and xmu=0.4 were each run on every
   convert bench (convert_dc at all five corners, convert_offset at tt with c1skew at -0.77
   and +0.77, and convert_ramp), and each conversion line (code, stage codes and valid) was
   compared with that of the same commit without the option. With xtrtol=4 the first
   conversion of convert_dc at ff_cold came out as code 2 with stage-2 code 18 for 3 and 19,
   and every other line matched, so xtrtol stays at 3. With xmu=0.4 every line matched.

   convert_dc at tt was then run whole without and with xmu=0.4, both side by side on one
   thread each with nothing else on the machine, twice over. Without xmu it took 212.0 and
   208.1 s of user time (23.6 and 23.1 s a conversion, 66,874 Newton iterations, 14,708
   accepted and 3,894 rejected time points), and with xmu=0.4 it took 199.8 and 197.9 s
   (22.2 and 22.0 s a conversion, 64,959 iterations, 14,505 and 3,716 points). The power
   bench keeps the undamped rule at trtol 3 (Decisions lost to the step control, under
   Logic on transistors).

   Once the converter harness drove the analog core through the routed netlist's driver
   cells and converted a warm-up conversion in front, xmu=0.4 was checked again on every
   convert bench (convert_dc at the five corners, convert_offset at tt and ss_cold with both
   signs, convert_ramp), against the same commit without it. The first conversion at
   ff_cold, the warm-up whose valid is low, came out as code 2 with stage-2 code 18 for 3
   and 19, so the harness runs without xmu, and no option of the profile is kept.

   A clock from a d_osc code model, which has no analog edge, was tried to take the clock's
   time points out. d_cosim then ran the logic across analog steps longer than its 1 ns output
   delay, and the Icarus shim reported time reversals, so that run was void.

   Device bypass (bypass=1), which reuses a device's last evaluation while its terminal
   voltages stay within the tolerances, took about a fifth off the user time of a
   three-conversion convert_dc deck at tt and of the power deck cut to 0.3 us. It was run
   on convert_dc at the five corners and convert_offset at tt and ss_cold with both signs,
   against the same commit without it (signoff sim, 2026-12-21). At tt the level at code
   545.5 came out as 544 with stage-2 code 16 for 545 and 17, at ff_cold three levels moved
   by one code, and five valid lines of convert_offset moved, so bypass is not used.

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

comp2 offset against its budget
   The first fixed-seed run of comp2 on its array (comp2_offset, 30 seeds at tt, make
   mismatch on commit 59c4522) gave an offset sigma of 6.67 mV at the stage-2 input against
   the 5.3 mV that the redundancy budget leaves it (2 mV at 3 sigma after the gain of 8).
   The 8/0.15 um input pair was too small for matching. At 16/0.3 um it gave 3.71 mV over
   12 seeds and 2.97 mV over 30, with a decision at 1 mV of 0.72 ns at ss_cold, because the
   larger gm/Id at the same current speeds up the first phase. A 24/0.15 um pair gave
   5.03 mV over 12 seeds.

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

Input noise with the top-plate nodes
   The estimate took both arrays as bare capacitors. Measured in the noise bench between
   the real stages, the stage-1 top-plate node holds 1.036 times its array and the stage-2
   node 1.065 times (ff, 125 C), which puts the estimate of the 1.8 pF design at about
   180.5 uV against 180 uV. Of the amplifier term, half is flicker and thermal noise of the
   input pair, whose area trades against the summing-node capacitance of the reset term,
   and a quarter is the sinks, so buying it back meant more current, area and a new
   compensation. The stage-1 kT/C term was cheaper: the half unit of stage 1 and of CF went
   from 2.645 to 3.27 um (15.6 to 23.4 fF, C1 from 1.0 to 1.5 pF a side), which takes that
   term from 117 to 95 uV and the reset term from 57 to 42 uV for about 0.0025 mm2 of
   array and 1.5 times the reference charge. The reference switches grew with the unit and
   the sampling switches kept their width, so the boosted-gate load is unchanged and the
   tracking time constant grew by 1.5. The estimate is 158.0 uV at ff, 125 C (noise,
   schematic, commit 8957b4d).

OTA output common mode at 125 C
   The output common mode read 0.815 V at ff_hot at the first valid conversion against
   0.85 to 0.95 V. With the 1/0.15 um power-down switch on ctrl removed, startup read
   0.878 V, the same as with a 0.42/2 um switch, so its subthreshold leakage into the
   floating ctrl node was the cause, and the switch is now 0.42/2 um. The remaining error,
   about -11 mV at tt and -12 mV at ff_cold, is the load's gate voltage against the vbl
   replica, since the switched-capacitor loop sets ctrl - vbl equal to the output's
   distance from vcm. xla and xlb went from 25 to 27 um to centre it, which gives 0.884 to
   0.909 V over the five corners (startup, schematic).

Common mode after a power-up
   The switched-capacitor common-mode loop is refreshed only in amplify, and the reset
   warm-up lets the second sample after the release be valid. The startup bench's supply
   ramp, with conversions from 400 ns as after a reset released there, read the output
   common mode at the end of each amplify phase: 0.814 to 0.828 V at the first and 0.861 to
   0.867 V at the second over the five corners, 0.877 to 0.883 V at the third (startup with
   resamp and bias extracted, commit 57e0367). The second is the amplify phase of the first
   valid sample, so the reset warm-up stays at 2 conversions and the row ota_cm_power_up
   holds that figure to 0.85 to 0.95 V. After a power-down the loop starts from ctrl parked
   at avdd and reads 0.03, 0.50 and 0.75 V at the first three (tt), which the 8-conversion
   warm-up covers. A reset within the stretch of a power-down ends it with the reset's
   warm-up, so its first valid code is taken near 0.5 V (tt).

Residue settling after extraction
   With resamp extracted, residue read 2.44 mV at ss_hot against 0.61 mV on the schematic,
   and 4.45 mV at ff, 125 C with high-resistance poly and high capacitance, a crossing of
   the specification's ranges (residue, extracted resamp with the bias schematic). The
   wiring lowers the loop's unity-gain frequency by about 15 %, and at fast process with
   high-resistance poly the constant-gm reference gives its least current, so the step is
   slew-limited for longer. The bias resistor went from 17 to 14.5 um, which raises every
   current of the amplifier by about 40 % and its transconductances by about 17 %: 1.12 mV
   at ss_hot and 1.93 mV at that crossing, and 0.83 mW of amplifier power at tt
   (ota_gain).

Offset stand-in against mismatch
   The residue bench gives the amplifier a 3-sigma input offset as a current of 0.39 times
   the reference into one folding node. Against 20 fixed seeds of the kit's mismatch on
   every device at tt and ss_cold (make mismatch, commit 59c4522), its output offset of
   +33.7 mV at tt lies beyond every seed but one (-42.5 mV, of which about -14 mV was the
   systematic offset of that layout), but its settling error does not cover the worst seed:
   0.210 mV at tt and 0.935 mV at ss_cold against 0.336 and 1.598 mV (residue on the same
   commit). The settling of a seed depends on the mismatch of the Miller capacitors, the
   folding sources and the feedback units as much as on its offset, which one current
   cannot stand for. Every seed holds the 3 mV row with 1.4 mV to spare, so the stand-in is
   kept for the offset and the mismatch sweep covers the settling.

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

Amplifier layout
----------------

Gate contacts of short fingered devices
   The kit's MOS generator puts the gate contacts of a 0.15 um device with several fingers
   alternately above and below the channel, even with bottom contacts turned off. The
   first cut of the three reset shorts used four fingers, and the gate strap and the
   supply rail of the row then covered the lower contacts, which joined rst and rstb to the
   supplies (LVS of ota with netgen). The shorts are now four single-finger devices in
   parallel.

Via landings next to a MIM capacitor
   Via3 landings 0.8 um above the bottom plate of the sense and reset capacitors broke
   capm.11 in Magic's full rules. The landings are now 1.8 um above the plate.

Residue amplifier top cell
--------------------------

Via4 on a feedback unit
   A via4 landed on the top plate of a feedback unit overlapped the capacitor contact of
   the kit's cell, which Magic's full rules refuse between a cell and its parent. The top
   plate is now carried on a metal4 tab 0.5 um past the capacitor's edge, where the via4
   lands, and the row pitch of the block grew to 8.6 um to keep the metal5 lines apart.

Gate landings of wide devices
   The via1 landing on a generator's bottom gate contact reached 0.12 um from the source
   and drain strips of the 2 um and wider devices (met1.2). The landing now grows away from
   the channel only.

Via stacks at the block's collectors
   A via2 and via3 stacked on a bare 0.4 um metal3 square broke the metal3 minimum area.
   Each stack now has a 0.5 um square of metal3.

Offset from wiring that was not mirrored
   The first extracted resamp gave the converter a systematic offset of about one LSB, so
   every level of convert_offset converted one code high, and startup read vop - von of
   -14.1 mV at tt and -16.8 mV at ff_hot with zero input.
   The devices were mirrored but much of the wiring was not. Every control net joined its
   channels through a metal4 column on the left of the axis, and its tracks ran from there
   to their last terminal, so phb, rstb and the logic nets passed the sump wiring more
   than the sumn wiring. Each phb edge then put about 2.3 fC more on sump than on sumn.
   Inside the ota the control tracks from the pin column on the left ran under the
   a-side Miller capacitor only, and each paired track (fa and fb, o1a and o1b, sa and
   sb, outp and outn) kept one level across its band, so one net of each pair lay next to
   the tail or a gate strap and the other did not.

   Every control net with more than one channel now has a second column mirrored on the
   right, and each of its tracks spans the axis evenly and ends midway between two
   columns. The summing nodes take the top track of their channels with avss below them.
   Pairs keep to the edge of a channel that the stubs of the logic rows, which are not
   mirrored, do not cross. In the ota the tracks from the pin column run on as far right
   of the axis, and every pair crosses over at the axis. The left half of one net shares a
   level with the right half of its mate, all four halves span the same reach, and a
   metal4 jumper joins the two halves of each net. The crossover adds about 16 fF to each
   output and 7 fF to each folding node.

   ==========================================  ===============  ===============
   Extracted resamp, tt                        Before           After
   ==========================================  ===============  ===============
   sump, sumn total (fF)                       87.5, 82.2       91.9, 90.9
   cfp, cfn total (fF)                         95.3, 88.2       92.5, 92.5
   loadp, loadn total (fF)                     44.0, 40.1       44.9, 44.6
   outp, outn total (fF)                       37.8, 35.4       53.6, 53.8
   o1a, o1b total (fF)                         130.9, 127.4     137.0, 136.9
   fa, fb total (fF)                           47.1, 40.6       54.1, 53.6
   za, zb total (fF)                           120.2, 99.6      120.2, 120.0
   sump-phb, sumn-phb (fF)                     6.47, 5.19       2.53, 2.54
   sump-s2top, sumn-s2top (fF)                 0.50, 0.00       0.01, 0.00
   sump-cfp, sumn-cfn (fF)                     10.20, 10.34     10.60, 10.55
   vop - von at tt, startup (mV)               -14.1            +0.2
   vop - von at ff_hot, startup (mV)           -16.8            +0.3
   max_error_lsb at tt, convert_offset         1                0
   ==========================================  ===============  ===============

   The capacitances are sums of the C elements of the extracted netlist. The last three rows
   come from startup and convert_offset with resamp and the bias extracted and every other
   block on its schematic. After the change every coupling of sump and of sumn to a
   switching net agrees within 0.02 fF, and the totals of every pair within 1.1 %.

Bias reference layout
---------------------

Links beside the mirror-gate capacitor
   The first cut ran the metal3 link of n2 down onto the bottom plate of the 16 um
   capacitor, where its via2 landings sat under the top plate (capm.8 in Magic's full
   rules). Moved 0.7 um out of the plate, the link still lay within 1.34 um of the top plate
   (capm.11). The capacitor is now mirrored so that the kit's metal4 strap on its bottom
   plate faces the rows, and the link ends 1 um left of the plate, joined to that strap by a
   via3 and a metal4 stub.

Bias current ripple through the output wiring
   On the first extracted layout, startup at ff_hot never settled (5.5 us against 2 us)
   because the output current moved by up to 1.45 % each conversion, against 0.45 % on
   the schematic. With the wiring capacitance of ibias taken out of the extracted netlist
   the ripple fell to 0.5 %, so the cause was the current that the OTA's kicks on ibias
   drive through about 9 fF of wiring and the four separate drains of the output mirror.
   A shield between ibias and n2 only traded one capacitance for another. The output
   mirror is now one device of four fingers beside the matched pair, with two shared
   drains, and the ibias track keeps a free level below it, which leaves 3.1 fF of wiring
   and gave 0.68 % and 0.80 us at ff_hot with the 17 um resistor (startup, extracted bias,
   schematic resamp). With the 14.5 um resistor and both cells extracted, startup reads at
   most 0.33 us, at ss_hot.

Drawn bias current below the schematic's
   With the 14.5 um resistor the extracted bias gave 12.69 uA at tt against 14.03 uA on the
   schematic, 4.8 to 13.9 % less over the corners. A copy of the schematic with the drawn
   units (xn2 as four 2/2 um devices, xp1 and xp2 as two 2.5/2 um, xpo as four) gave the
   extracted currents, so the narrow units' own model, not the wiring, sets the difference.
   The resistor is now 13.8 um in both views, which gives 13.76 uA at tt, 21.36 uA at ff_hot
   and 9.46 uA at ss_cold (startup, bias and resamp extracted).

Logic
-----

Warm-up after reset
   valid stayed low for 8 conversions after the release of rst_n as well as after pd,
   where the plan asks for 2 after a reset. The logic bench gave 24 failures on that RTL,
   each a valid low at P7 of the third to the eighth conversion after a release of rst_n.
   The sequencer now keeps a flag, after_pd, which is cleared by rst_n
   and set on every rising edge with pd high. It selects 8 conversions of warm-up, and 2
   otherwise. A reset released while pd is still high therefore ends with the 8
   conversions of a power-down, which the power_down_in_reset case checks. The transistor
   benches print valid but do not judge it, so their codes do not change, and the power
   bench's netlist gains one register.

Timing one corner at a time
   The flow's own final report, with the slow and fast views loaded together, timed the
   launch of d1_bit through the slow view's clock buffers (0.30 ns each) and its capture
   at c1_clk through 0.10 ns buffers, the fast view's. A generated clock's latency mixes
   the corners in such a session, so scripts/flow.tcl reopens the routed database once
   for each corner, with that corner's Liberty and RC rules alone, and takes the slacks
   from there.

Budget of amp
   The first constraints asked amp to reach resamp within 2.5 ns of the rising edge. In
   the first flow run it arrived after 2.17 ns at the slow corner (1.12 ns of clock tree,
   0.80 ns from the register, 0.25 ns of port buffer), and with 1.5 ns of jitter and
   duty-cycle allowance that path had -1.17 ns. The requirement is only that the
   non-overlap chain in resamp ends amplify before smp rises on the falling edge, so amp
   is now constrained to leave 3 ns of the half period to that chain.

Power-down register in yosys-slang
   The first ``make synth`` of the registered pd stopped in elaboration with "multiple
   asynchronous loads unsupported": yosys-slang takes no register with both an asynchronous
   set (pd) and an asynchronous clear (rst_n with pd low). The Yosys synthesis of the power
   bench and the flow then read the RTL with Yosys's own Verilog reader, which maps the
   register to one sky130_fd_sc_hd__dfbbp_1. On the RTL before the change both readers gave the same
   logic, all 93 compare points proven by Yosys's equivalence passes with the asynchronous
   resets taken as synchronous. The new gate netlist, simulated with the kit's functional
   cell models at zero delay, passes the logic bench with 0 failures and the reset test
   with 0 unknown outputs.

Reset within a power-down
   In its first run the logic bench's reset_in_stretch case gave 2 failures, pd_analog high
   for 114 ns only, because rst_n with pd low clears the power-down register at once. The
   clear is needed for a known state after a reset with pd unknown, and a reset with pd low
   must not power the analog down, so the behaviour stays. The bench now expects it, the
   release is followed by the reset's 2 conversions of warm-up, and the datasheet states
   it.

Logic on transistors
--------------------

Unknown kit cells in synthesis
   ``check -assert`` in Yosys reported 47 undriven outputs because the kit cells were
   unknown modules. The typical Liberty is read with ``read_liberty -lib`` before
   elaboration.

Port order of the gate netlist
   Yosys listed test ahead of rst_n. The SPICE port order is an explicit list in
   scripts/logic_spice.tcl, checked against the netlist.

Power bench run time
   The first whole-converter power run hit the 30-minute limit with the default solver and a
   0.5 ns step. KLU, a 1 ns step and two warm-up conversions (chosen from a run whose analog
   power read 0.531, 0.652, 0.671, 0.670 and 0.669 mW in successive conversions) bring it
   to about 15 minutes.

Logic power without wiring
   The kit's cell SPICE has no junction areas and no wiring, so the logic's power reads
   0.068 mW. With each kit cell's layout extracted the logic alone read 0.152 mW; the power
   row keeps the plain netlist and has margin for the difference.

Decisions lost to the step control
   The power bench, until then the only whole-converter run on the logic's cell
   transistors, read 528, 520 and 522 for an input at the centre of code 524, while
   convert_dc with the logic in Icarus converted it exactly. In its waveforms at tt
   (conversion 1, the power deck of commit 57e0367 run to 1.05 us, schematic logic with
   resamp and bias extracted) comp2 decided low on a stage-2 input of +143 mV, with steps of 85 ps
   through its regeneration. The power deck holds no XSPICE device, so ngspice kept its
   default trtol of 7, where the converter benches run at 3. At trtol 3 and at trtol 1 the
   same deck, whose c2_clk rises in 300 to 320 ps (10 to 90 %), took all twelve stage-2
   decisions of conversions 1 and 2 as the run with the Icarus logic did, so neither comp2
   nor its clock drive was at fault. The power deck runs at trtol 3, and the row
   logic_conversion judges its valid codes. Checked in the same runs: the stage-2 top plates
   sat at 1.15 to 1.70 V in those first conversions, not at 0.94 to 1.11 V, because the
   benches start from the DC solution, where the OTA output common mode is 0.27 V at the
   end of the first amplify phase and 0.67 V at the second (tt); comp2 decides right there
   too.

Routed logic in the benches
   The power bench simulated a Yosys mapping of the logic in which flip-flops and
   sky130_fd_sc_hd__and2_0 gates drove the analog core, while the flow's routed netlist
   drives every analog control through an output buffer (buf_6, and clkdlybuf4s15_1 on
   c1_clk, c2_clk, amp and pd_analog). The power bench now simulates the routed netlist,
   which raised the logic's share of the power from 0.07 to 0.20 mW at tt, and the
   converter harness and comp_time pass each control from Icarus or the clock source
   through a copy of the cell that drives it there, so every converter bench sees the
   edges of the real cells at every corner. The routed power bench converted codes 524
   and 255 exactly, with valid low for the first sample only (signoff sim at tt on the
   change of commit 3f752fa, before its finger merge).

Run time of the driver cells
   With the driver cells a three-conversion convert_dc run at tt (the deck of the change of
   commit 3f752fa cut to 1.25 us, resamp and bias extracted) took 113 s of CPU against
   60 s without them, with 7 % more Newton iterations but twice the device evaluation time.
   The buffers' parallel fingers made up most of their 370 transistors, and the kit's
   pfet_01v8_hvt costs several times a pfet_01v8 to evaluate: with the fingers merged into
   devices with m the run took 103 s, and with the hvt devices swapped for pfet_01v8 in a
   trial only, 76 s. scripts/logic_spice.tcl writes the driver cells and the routed netlist
   with their fingers merged, under names of their own; the hvt devices stay as the kit
   draws them. To keep CI within its CPU budget with the dearer conversions, the ramp of
   convert_ramp was cut from 24 to 16 conversions at the same half-LSB step across the
   threshold at code 544, convert_offset converts six levels, the power bench averages one
   settled conversion in place of two, and the flow bench reports the flow run of
   ``make all``, whose routed netlist the benches simulate, in place of running the flow a
   second time.

Measurements
------------

Warm-up code judged
   code_error judged every conversion from the first after reset, whose valid the logic
   holds low, and the redundancy row's only miss was that conversion. It now checks that
   valid is low for the first sample after the release and high for every later one, judges
   the valid conversions only, and each converter deck converts its first level once more
   in front.

Redundancy at the ends of stage 2
   The redundancy row's levels sat 8.5 codes from the stage-1 thresholds, so stage 2 never
   worked near the ends of its range. The skew of comp1's input pair gives 23.0 mV of
   offset at tt, 19.0 mV at ss_cold, 21.5 mV at ff_cold and more than 24 mV at ss_hot and
   ff_hot (comp1_offset without mismatch), so levels 11.5 codes (18.0 mV) from a threshold
   lie just inside the shifted threshold at tt and ss_cold, and a moved decision leaves
   stage 2 at code 59 or 4. A first deck converted ten such levels, one either side of the
   threshold of each stage-1 decision. At tt all five levels on the side of each sign moved
   and stage 2 reached 59 and 4; at ss_cold four of five moved with c1skew = -0.77 and five
   with +0.77, stage 2 again reaching 59 and 4, and every valid code was exact (signoff sim
   on the change of commit 3f752fa, before its finger merge). The level that stayed was the
   one above code 768, taken by the second decision, whose offset from the skew falls short
   of 18 mV at ss_cold. To fit the CPU budget convert_offset keeps six of the levels, above
   the thresholds of decisions 1, 3 and 5 and below those of 2, 4 and 1; a first choice of
   1, 2 and 3 above left only two moved decisions at ss_cold with c1skew = -0.77, against
   the 3 that redundancy_exercised asks (signoff sim of commit 908cc60). The row runs at tt
   and ss_cold, and redundancy_upper_edge and redundancy_lower_edge hold the stage-2 codes
   reached.

Rounding through ngspice variables
   The residue and noise decks carried values through ``set``, which rounds to 6 digits,
   the size of the settling error at tt. The decks now print full-precision raw values and
   Tcl scripts beside them compute the figures.

Negative times and edge values
   startup could report a negative settling time when the current never left the 1 % band,
   comp_time accepted an output edge before the clock edge, and comp1_offset printed the edge
   of its search range when the switching point lay outside it. Each now fails or reports
   only a time after its reference.

Floating vrefn in the noise bench
   When the noise bench was moved onto the real stages, the arrays took their vrefn from a
   node that had no source, so the operating point put it where the leakage left it. At
   ff and 125 C with 1.71 V that was 0.22 V, the neutral weights sat between their
   drivers, and the top-plate nodes read 0.80 and 0.85 times their arrays (crossed-corner
   sweep on commit ab99a94), which the estimate refuses. vrefn now has its source, 10 ohm,
   1 nH and 20 pF like the other references, and both top-plate nodes are held at vrefp
   through 1 GH, as they are when their switches open.

Comparison in a let
   The generalised offset search first wrote ``let below = level > supply / 2``, which
   ngspice reads as a redirection of ``let below = level`` into a file named ``supply``,
   so every non-zero level counted as high and a low output slightly below ground moved the
   search the wrong way (comp1_offset test with a -20 mV low level). Comparisons in ``let``
   use ``gt``.

Benches without a row
   signoff runs only the benches that a row uses, so comp_time, switch_ron and sampling
   were skipped in the first sign-off run. They now carry rows of the project's own
   configuration.

Real-number model
-----------------

Probes into the extracted amplifier
   The model bench includes the noise deck in its own run, and its probes into resamp
   (xdut.xota.vbl and the 1 GH holds) named nets that the extracted, flat resamp does not
   have, so every step of the ctrl search failed. signoff renames such probes only in the
   decks that it runs itself. The bench now renames them the same way (xdut.xota_vbl) when
   the netlist's resamp holds no subcircuit instance.

Operating points of the noise deck at ss_hot
   The noise deck took 245 s at ss_hot inside the model bench against 60 s at tt. Each of
   its 31 operating points first spent the 500 iterations of itl1 on a direct solution that
   failed, then fell back to gmin stepping. With ``noopiter`` the same deck took 61 s at
   ss_hot and 58 s at tt, and every value agreed within 0.1 % (csum_f 405.98 against
   405.66 fF at ss_hot). The noise deck now sets ``noopiter`` itself, and at ff_cold, 125 C
   its estimate moved by 4 nV.

Run time of the residue run
   The first residue run of the model bench, four warm-up conversions, seven points and a
   1 us amplify with a 0.5 ns step limit, took 257 s at tt. It solves 3,992 equations, and
   a time point costs about 25 ms, three quarters of it in device evaluation. With one
   warm-up conversion, six points, a 400 ns long amplify and a 2 ns step limit it takes
   about 70 s, and the ends moved by at most 0.2 mV against the first run.

String case in Icarus
   The parameter reader first matched names in a ``case`` on a string, which Icarus 13
   compiled but failed at run time (``%cmp/u operand width mismatch``), so every name was
   accepted and ignored. The reader now compares names in an if chain, and an unknown name
   stops the run.

Ringing of the floating top plates
   The first weight run used the trapezoidal rule, and each floating top plate alternated by
   up to 0.3 mV from one time point to the next after every step, as much as 2.5 % of the
   smallest stage-1 step. The same run with Gear integration settled flat within 1 uV, and
   each step and its return then agreed to 1 uV. The weight run uses Gear integration.

Top-plate coupling to vrefp
   With the dummy taken as what the reference steps leave of the array, the stage-1 dummy
   came out at 27.9 fF on the p side instead of 23.4 fF (tt, resamp extracted). The vrefp
   step also moves the top plate through about 4 fF of coupling from nets held at vrefp,
   which never sample the input. Taken as array capacitance it would have set the DAC steps
   0.26 % off the input's gain, up to 0.7 LSB at the input. The weight run now samples a
   second input 20 mV apart, and the dummy is what that sampling gives less the switched
   halves (23.47 and 23.38 fF).

Stage-2 steps seen on both sides
   A stage-2 step lifts one side, and 0.18 % of it (0.33 mV of 186 mV for weight 16) reaches
   the other top plate through comp2's input pair. Taken from the difference of the two
   sides while the array came from the common vrefn step, every stage-2 weight stood 0.36 %
   low against the array, and the tester's gain on the model came out 0.38 % from the
   model's own DC transfer at tt. Each half is now the sum of its step on both sides, in
   the same way as the array, and the gain error fell to 0.025 %.

Stage-2 steps at the hot corners
   In the CI run of commit aa87dd8, tester_gain came out at 0.58 % at ss_hot and 0.40 % at
   ff_hot, against at most 0.10 % at the other corners, over the specification's 0.5 %.
   The mean stage-2 unit of the weight run, the switched halves read from their 0.8 V lifts
   over 31, stood 0.70 % and 0.45 % below a 64th of the array read from the 20 mV step of
   vrefn there, against 0.02 to 0.05 % at tt, ss_cold and ff_cold, so the stage-2 step
   that the tester takes as 12.5 mV at the residue was 12.41 mV in the model at ss_hot.
   The weight run had let the amplifier give stage 2 its input, once, from power-up, where
   its common mode takes eight conversions to settle, so stage 2 sampled about 0.3 V, and
   its top plates stood at 1.53 V and rose to 1.72 V with weight 16, far above the 0.93 V
   of a conversion. The weight run now holds both stage-2 inputs at vcm through switches
   while stage 2 samples. The unit then stands within 0.01 % of a 64th at ss_hot and
   0.02 % at tt (the deck run alone with the corners' headers of that CI run), and in the CI
   run of commit 2a50388 tester_gain was 0.089 to 0.129 % over the five corners (worst
   ff_cold).

Icarus and formatted names
   The first parameter reader built each capacitor name with $sformatf from string slices,
   which compiled in Icarus 13 but crashed the simulator with a segmentation fault when a
   name matched inside the nested loops. The reader now takes the side, weight and half
   from single characters of the name.

Codes of the transfer deck
   The first transfer deck included benches/conversions.inc, which the harness
   benches/converter.spice already includes, so every conversion was printed twice. It also
   stopped 2,210 ns into the run, before the code of its last conversion was registered at
   2,240 ns, and ngspice kept the failed measures' previous values, so that conversion read
   code 511 where its decisions made 512. The deck now leaves the reading to the harness and
   runs 200 ns past the start of its last conversion's successor, and the reader fails on a
   conversion or residue printed twice.

Stage-2 inputs far from the threshold
   In the first transfer run at tt (deck run alone on the parameters of the model bench at
   commit c684d9e) every stage-2 input of the transistors lay closer to the threshold than
   the model's by 1.2 to 2.5 % of its distance, more at each step of the search (0.10 LSB
   at 8 LSB, 0.064 LSB at 3.8 LSB, 0.020 LSB at 0.8 LSB), while the four decisions nearest
   their thresholds agreed within 0.006 LSB. The model holds the top-plate parasitic as a
   fixed capacitance from the noise deck, while comp2's input capacitance grows with the
   common mode that the monotonic search raises, so the input is scaled and no transition
   moves. model_code_error_lsb counts the inputs by value only within 1 LSB of the
   threshold, where the scale changes them by less than 0.03 LSB.

comp1's threshold after the first decision
   A transfer run at tt on the centres of codes 255, 256, 543 and 544 (deck run alone on
   the model bench's tt parameters of commit c684d9e) took stage-1 code 7 at code 256.5,
   where the model took 8. Before comp1's second decision its top plates stood 0.77 mV
   (0.57 LSB at the input) above the DAC level of weight 16 decided low, but its kickback
   at the clock edge turned that into -1 to -4 mV before the latch resolved. The codes
   agreed only through the redundancy, and near a stage-1 threshold the two paths differ by
   the gap that the inter-stage gain leaves (0.22 LSB at code 256), the size of the
   difference between the model and whole-converter DC levels there. On comp1's own array
   the switching point of the second decision lay 2.72 mV above the DAC level with weight
   16 low and 2.72 mV below it with weight 16 high, against -0.09 mV at the first decision;
   with weights 16 low and 8 high it lay at 1.22 mV at the third decision, with both low
   at 4.59 mV, and without a first decision at 3.47 mV. The kit's driver cells on the clock
   and the array inputs left it at 2.72 mV, resamp in reset on the top plates moved it to
   2.53 mV, and the converter switched between 0.9 and 2.3 mV. The model now moves comp1's
   threshold by comp1_kickback_v for each weight decided, in proportion to its capacitance
   and with the sign of its decision, from two bisections on comp1's array with resamp. The
   linear form misses 0.6 mV with weights 16 and 8 both low. The mechanism of the
   kickback's difference was not taken further than these runs.

comp1's threshold with the measured weights
   Once the model took its capacitors from the weight run, the model bench at tt
   (signoff sim on commit 21defc4) gave model_code_error_lsb = 0.112 against 0.087 on the
   counted weights. The largest difference is again comp1's second decision at the centre
   of code 257, where the transistors decided high 0.132 mV below the model's threshold
   and the model decided low 0.175 mV below it. The kickback term comes from comp1's array
   with resamp in reset, where the threshold moved by 2.58 mV, while in the converter it
   moved by 0.9 to 2.3 mV, so the linear term is not closer than about 0.2 mV there. With
   the kickback's search widened to 24 mV (commit 2a50388, whose coarser bisection gave
   2.53 mV at tt in place of 2.58 mV), the CI run of that commit gave 0.082 LSB at tt, at
   the same decision, and 0.225 LSB at ss_cold from the residue after the conversion before
   (below), so the row model_transfer stays listed in signoff/pending.

Residue after the conversion before at ss_cold
   The transfer run of the model bench at ss_cold (signoff sim, commit 0236453) gave
   model_code_error_lsb = 0.195 at code 256.5, the first normal-mode conversion after the
   test-mode conversion at 62.5 mV. Its stage-1 top plates agreed with the model within
   0.004 LSB before comp1's second decision, but its residue came out 2.29 mV above the
   model's, while the next conversion, at code 257.5 with a residue of 218 mV against 206,
   was 0.49 mV above. The deck run alone on four other conversions (codes 264.5 and 256.5
   in normal mode, 62.5 mV in test mode at code 16, code 256.5 again) gave the residue of
   code 256.5 0.28 mV above the model's after code 264.5 (residue -93 mV before) and 2.63
   mV above after the test-mode conversion (residue +300 mV before). Both conversions
   before left stage 2 with the same lift of 17 half units to one side, so the difference
   follows the residue or the stage-1 code of the conversion before, inside resamp. At tt
   the same conversions differ by 0.11 mV or less. The model holds no such memory, and the
   cause is not found yet.

Production test
---------------

Run time of the tester's residue deck
   The model's residue was first to be compared with the transistors at all 64 points on
   which the tester centres its gain ramps, two a forced code. One conversion of stage 1,
   resamp and stage 2 takes 12 to 14 s of one thread at tt, so the 65 conversions with
   warm-up would have taken about 15 minutes against the 3.5 minutes that the model bench
   can give the deck. Twelve points took 165 to 185 s at tt, too close to the limit, and
   the deck now runs ten (forced codes 0, 8, 15, 16 and 31) after one warm-up conversion,
   which took 128 s at tt in a first run and 100 s in the model bench (commit 481dabd).
   Clocking comp1 as in the real sequence costs a third of the run time and moved one
   residue by 0.05 mV, and is kept. The first conversion from the operating point came out
   0.43 mV from its repeat and the second 0.06 mV, so one warm-up conversion is enough.

Model residue at the plan's gain
   With the model's nominal parameters, whose inter-stage gain is the plan's 8, the residue
   differed from the transistors by 2.37 mV at tt against 2 mV, because the transistors
   give 8.06 with resamp extracted. The model bench takes its gain from the residue block
   run at the corner (8.063 at tt), which brings the difference to 0.26 mV.

OTA gain of the model at ss_cold
   The model bench stopped at ss_cold with "OTA gain not positive: -308521.6" (signoff sim
   of the model bench on the merged branches). Its residue run took the OTA gain from the
   summing node's move between two points, which at 110 dB is about 2 uV over the whole
   output swing, below what that run's tolerances resolve. The gain now comes from a run
   of the ota_gain deck at its own tolerances with a 2 ns step limit: 110.2 dB at ss_cold
   against the ota_gain bench's 109.9 dB, and the bench then met every model row there.

No transition on a faulty part
   With one unit too many in a stage-1 weight (the planted model fault), the tester stopped
   with "no transition found" for forced codes 8 to 11 and 20 to 23, whose transitions had
   moved beyond the three retries of 2 mV. The model bench then exited with an error at
   every corner, which sign-off does not count as a catch. A ramp that misses now moves on
   by the stage-2 codes still between its end and the transition, with six retries. On
   the faulty part's parameters at tt the procedure then recovered a gain of 8.307 and a
   worst threshold margin of -0.49 mV, in 20,727 conversions.

Coarse levels of the tester's search on a faulty part
   The first cut of the transition search allowed three coarse levels in the gain step.
   On the tt parameters of the model bench with the planted weight fault (c1_units_w3 set
   to 9) it stopped with "stage-2 transition 8 of forced code 8 not found: stage-2 code
   0.00 after 3 levels", which would again have ended the model bench with an error on the
   faulty part. A clipped stage-2 code moves a coarse level by 7.5 codes at most, and forced
   codes 8 to 23 need four levels there, codes 8 and 23 five. Eight are now allowed, and the
   procedure recovers 8.306 and a worst margin of -0.50 mV on that part, as the ramps did.

Length of CI with the model
   The first CI run with the model bench took 37 minutes (commit aac479e). Every bench had
   ended after 25.5 minutes, but sign-off reruns a fault's row at each corner two at a
   time after the benches, and the model bench took about 4 minutes a corner on the
   faulty part. The model bench now runs its block decks and the tester's transistor
   deck, split in two, side by side at a lower priority (2 min 7 s at tt alone, in place
   of about 6 minutes), and the tests run beside sign-off.
   That CI run took 31 min 56 s (commit bc0a906): the benches had ended after 26.4
   minutes, with the flow on one core and convert_offset the last, and the model fault
   took 5.4 minutes more. Three changes that leave every figure as it was followed. The
   noise deck, which holds the whole converter, ran its comparator transient to 4 ns
   while the integration ends by 1.25 ns; it stops at 2 ns now (32.4 s against 44.9 s at
   tt, both run side by side on the deck of commit 4df9161, same values). The model bench runs its ten seeds side by side with the tester
   procedure in place of one after the other after it. The flow runs on 8 cores (1 min
   47 s alone, same figures). The next CI run (commit 38a1525) took 24 min 6 s, the
   benches 19.4 minutes and the faults 4.6, with the same figures. The length of a run
   varies from run to run: the same residue deck of the model bench at tt took 46 s in
   one run and 79 s in another on the same day.

   With the routed logic and its driver cells in the benches, CI took 33 minutes (1,978 s)
   and 206.7 CPU-minutes on commit 78b13e6, against 30 minutes and 200 CPU-minutes. The
   build with its flow run took about 2 minutes, sign-off's benches 1,614 s and its faults
   236 s. The power bench set the length: it started about 6 minutes into sign-off and ran
   21 minutes, where the convert_dc corners ran 6 to 8 minutes and convert_offset 3 to 4.

Step limits of the block benches
   Without a step limit ngspice takes the print step of .tran as the largest step, so
   ota_gain ran at 0.2 ns over 5.76 us, residue at 0.5 ns over 9.1 us and startup at 1 ns
   over 12 us, mostly through settled amplify phases. Each bench at tt took 285 s, 420 s
   and 169 s of user time, beside other runs on the 8 cores (signoff sim, 2026-12-21).
   Rerun on the same decks with a limit:

   ========  =====  =========  ===========================================================
   Bench     Limit  User time  Figures against the print-step limit
   ========  =====  =========  ===========================================================
   ota_gain  1 ns   64 s       summing-node error within 9 nV, gain 107.07 dB for 107.05
   ota_gain  2 ns   60 s       gain 106.97 dB, power and tail voltage within 0.01 %
   residue   1 ns   266 s      each residue within 12 uV, settle error 0.319 mV for 0.327
   residue   2 ns   164 s      each residue within 60 uV, settle error 0.356 mV
   startup   2 ns   136 s      common mode within 0.9 mV, settling 0.2708 us for 0.2707
   startup   5 ns   91 s       common mode within 0.5 mV, settling 0.2708 us
   ========  =====  =========  ===========================================================

   ota_gain and residue now run at 2 ns, the limit of the model bench's own runs of those
   decks, and startup at the converter decks' 5 ns. The power deck gained 4 % from a 5 ns
   limit (10,291 iterations against 10,775 over its first 0.45 us) and keeps the print
   step's 1 ns. ota_gain's two amplify windows were then cut from 2 us to 0.8 us, which moved
   the gain from 106.97 to 106.95 dB at tt and from 110.21 to 110.37 dB at ss_cold, for 37 s
   in place of 60 s at tt. The summing-node error of about 2 uV that the gain comes from
   lies below the 4 uV that reltol resolves on the output, so its last 0.2 dB is the
   solver's.

   In the CI run of commit c2b53cb (43.8 minutes and 302.3 CPU-minutes on the machine of
   2026-12-21, where a convert_dc conversion took 53 to 71 s of wall time against 36 to 50 s
   in the CI run of 78b13e6) two more items were long. The planted weight fault reran the
   sndr row, and so the whole model bench, at all five corners, though each of them alone
   catches it (28.1 dB against 57), so the fault is now caught through the project row
   sndr_typical, the same figure and limit at tt. convert_offset converted all six levels
   in each of its four runs, where only the three on the side of the offset's sign move a
   decision, and now converts those three after the warm-up (the same codes at tt with
   c1skew at -0.77 and +0.77, signoff sim).

   ota_loop took 215 s at ss_hot and 265 s at ff_hot in that run, against 14 s at tt,
   because every operating point of its search failed dynamic gmin stepping there before
   true gmin stepping found it. On the deck cut to a three-step search, gminsteps=0 (source
   stepping) found the same points at ff_hot in a third of the time and gminsteps=10 saved a
   quarter at ss_hot, but the whole deck with gminsteps=0 was still running at ss_hot after
   10 minutes, so the deck keeps ngspice's default.

Model bench time-out
   The CI run of commit 1a8ae81 ended SIGNOFF FAIL: at ff_cold the model bench had not
   finished after its 15 minutes, so sndr, tester_gain and model_residue had no value
   there. Its block runs, at nice 5 so that the whole-converter runs go first, had waited
   for cores while the load stood near 28: the noise deck took 889 s and the residue deck
   870 s of wall time, against 87 s and 103 s of user time at tt on an idle machine. The
   bench now has 30 minutes. That run took 35.2 minutes and 247.0 CPU-minutes.

   The CI run of commit 2d5b48f ended SIGNOFF PASS on both configurations in 34.3 minutes
   and 237.4 CPU-minutes. The power bench started 5 minutes into sign-off and ran 23.5
   minutes, the model bench took 9.5 to 14.2 minutes a corner, convert_dc 8.6 to 11.3,
   convert_ramp 16.8 and each convert_offset run about 4, and the faults 145 s in place of
   429 s.

Memory of the block runs
   The CI run of commit 905d32d ended SIGNOFF FAIL. The model bench then started all
   twelve of its block runs at once at each of the five corners, beside the whole-converter
   runs and the resamp configuration, about sixty ngspice processes, and each takes 0.6 to
   0.7 GB with the kit's models loaded. The machine's 24 GB ran out, and the kernel killed
   ngspice runs of the model, noise, power and convert_dc benches. The model bench now runs
   its block runs two at a time, longest first. The same run failed convert_ramp on its
   own: a shared helper for the co-simulation folders had taken over the copy of the logic,
   and the bench still read the path of the copy from a variable that was gone.

Length of the power bench
   The power bench ended at 1.45 us to register a second judged code (sample 2, at the
   centre of code 255) and averaged conversion 2. On the machine of 2026-12-21 its first
   0.45 us took 708 s of user time, so the whole run would have taken about 38 minutes,
   longer than CI may take. It now ends at 1.05 us, once sample 1 is registered, judges
   that one code at the centre of code 524, the level of the lost decisions, and averages
   conversion 1.
