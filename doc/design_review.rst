Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. The findings, their fixes and the run of this project that
covers each are listed below. A second reading of the plan added cases 15 to 18, and a
reading of the first transistor-level cut with two short ngspice runs added cases 19 to 21,
and a review of the signed-off converter cases 22 to 32 (last section).
Runs
named "signoff" are benches of ``signoff/cahow.toml``, which ``signoff run`` executes at
every corner of the locked limits; their figures and the corners at which they were run
for this table are given in the Results section of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Switches passing 0.9 V are below threshold at ss_cold, so bottom plates at vcm,
       isolation and stage-2 tracking switches settle far too slowly.
     - high
     - Split-capacitor switching in stage 1, monotonic switching from vrefn in stage 2,
       top plates sampled at vrefp through pMOS, nMOS input pairs at 1.3 V, pMOS isolation
       at 1.3 V, bootstrapped stage-2 tracking. Only slow reset and CMFB switches touch 0.9 V.
     - convert_dc and residue at ss_cold; switch_ron at ss_cold (every switch type at its
       real level)
   * - 2
     - The first SAR decision was taken on the edge that ends sampling.
     - high
     - smp falls at the falling edge of P4, so the first move settles 12.5 ns; stage 2 moves
       to vrefn in P0 and decides in P1 to P6.
     - comp1_offset (first decision in the real sequence); convert_dc levels at codes 511,
       512, 500, 524 (within 20 mV of mid-scale) and 255, 257, 545 (beside stage-1
       thresholds); convert_offset, with comp1 offsets of +20 and -20 mV that move each of
       the five stage-1 decisions
   * - 3
     - Per-capacitor sampling switches driven from avdd give a time constant that peaks at
       mid-rail, and HD3 near 53 dB SNDR.
     - high
     - Every sampling switch gate is driven from the boosted node.
     - sampling (1.2 MHz sine, HD3) at ss_cold and ff_hot; the model's block runs when the
       model is built
   * - 4
     - Settling budgeted as one pole overruns the window at 60 degrees.
     - high
     - Design target of 70 degrees at every corner and a two-pole settling budget.
     - residue and ota_loop at every corner
   * - 5
     - valid strobed codes from conversions that never sampled.
     - medium
     - rst_n and pd park the sequencer with smp and amp low; valid is held low after either
       release (see case 15).
     - logic bench cases for reset and pd (not built yet); startup prints the OTA output
       common mode
   * - 6
     - amp falling and smp rising shared an edge.
     - medium
     - smp rises at the falling edge of P0, half a period after stage 2 has sampled.
     - residue, run on through the next sampling edge
   * - 7
     - The stage-1 register took the first bit of the next conversion before the code was
       formed.
     - low
     - D1 is held at the end of P9; code, stage codes and valid are registered together at
       P7.
     - convert_dc and convert_ramp (codes checked against inputs); logic bench with
       alternating full-scale inputs (not built yet)
   * - 8
     - test or force_code changing mid-search mixed comparator and bus bits.
     - low
     - test and force_code are registered once a conversion, at P4.
     - logic bench toggling test in every period (not built yet)
   * - 9
     - Feedback-capacitor reset noise was taken as kT/CF.
     - low
     - The budget uses kT(CF + Cx)/CF^2.
     - noise, with Cx from the operating point
   * - 10
     - A StrongARM has no valid operating point for .noise.
     - low
     - .noise at the evaluation tail current with the latch held off, band-limited by the
       integration time, labelled an estimate.
     - noise
   * - 11
     - pMOS input pairs at 0.5 V leave no tail headroom at -40 C.
     - high
     - Top plates at vrefp (1.3 V) and nMOS input pairs.
     - ota_gain and convert_dc at ss_cold; ota_gain prints the OTA tail drain-source
       voltage and comp_time those of both comparators
   * - 12
     - Resetting the OTA open loop froze its offset, amplified, into CF.
     - high
     - Bootstrapped series switches cut the OTA from CF in reset, CF is charged between vrefp
       and vcm, and the OTA's first-stage and output nodes are shorted differentially.
     - residue with a 3-sigma OTA offset at ss_cold and ff_hot
   * - 13
     - End of amplify and stage-2 sampling shared an edge.
     - medium
     - A local non-overlap chain in resamp: stage-2 top plates, then bottom plates, then
       isolation and series switches open, then reset closes.
     - residue through that edge at ff_hot
   * - 14
     - comp2 works at 0.94 to 1.11 V with about 0.1 V for its tail at ss_cold.
     - low
     - comp2 is judged on decision time.
     - comp_time (comp2 at 0.94 V) at ss_cold
   * - 15
     - After reset, valid could be asserted before the bias and CMFB had settled, since it
       was held low for 2 conversions only.
     - medium
     - valid stays low for 8 conversions after the later release of rst_n or pd.
     - startup prints the OTA output common mode at the first valid conversion; logic
       bench (not built yet)
   * - 16
     - The model could pass the SNDR row with input noise and capacitor mismatch left out.
     - medium
     - The model is to take the noise bench's result and fixed-seed mismatch of both arrays
       and CF, and report the worst SNDR over the seeds at each corner.
     - model (not built yet)
   * - 17
     - comp1 could reset its output on the edge at which the logic captures it.
     - medium
     - comp1 holds its decision in an SR latch until the next one. The flow is to constrain
       the minimum and maximum delay of c1_out and c2_out.
     - comp_time and comp1_offset read the held output; flow (not built yet)
   * - 18
     - The tester procedure recovered the gain but not each threshold's margin.
     - medium
     - A step with test low finds each stage1_code transition and computes its margin from
       stage2_code and the recovered gain, checked in the model against comp1 offsets of
       both signs.
     - tester procedure and model (not built yet)
   * - 19
     - The noise estimate took both arrays as bare capacitors and referred comp2's noise
       without the stage-2 top-plate attenuation. With the top-plate nodes at 1.044 and
       1.051 times their arrays the estimate was near 180.5 uV at ff, 125 C, where 177.7 uV
       had been reported as met.
     - high
     - The noise bench runs the amplifier between the real stages and comparators, reads
       both top-plate nodes in reset, and uses kT(C + Cp)/C^2 and the measured attenuation.
       The stage-1 half unit and CF went from 15.6 to 23.4 fF (C1 1.5 pF) to win back
       margin.
     - noise at every corner, schematic and with resamp extracted
   * - 20
     - bias_startup took its final current from the run itself, so a reference locked at
       0.26 uA settled within 1 % at once and passed.
     - medium
     - The current is judged against a reference copy of the bias on a steady supply,
       steered into its working state by a nodeset, with the OTA's bias diode as its load.
       A run that ends outside the 1 % band counts as unsettled to its last sample.
     - startup at every corner; a known-answer test of a bias locked at 0.26 uA
   * - 21
     - The OTA output common mode drifted to 0.815 V at ff_hot, outside 0.85 to 0.95 V.
     - medium
     - The leakage of the 1/0.15 um power-down switch on the floating ctrl node was the
       cause, found by startup runs with the switch removed and lengthened. It is now
       0.42/2 um, and the load widths centre the replica error. ota_loop prints the
       common-mode loop's low-frequency gain (cm_dc_db).
     - startup and ota_loop at every corner

The reviewers also checked and found sound the DAC levels and correction formula, the
capacitor values and mismatch, 1/(A beta) at 76 dB, the reference network, overrange and
clipping, forced codes 0 and 31, the power and area budgets and the CPU arithmetic.

Review of the signed-off converter
----------------------------------

The converter signed off with resamp and bias drawn was reviewed once more, on its circuits,
layout and benches and on its model, tester, logic and planted faults, with a clean-clone
CI run and short ngspice and Icarus runs of the reviewers' own. Rows marked "open" have no
repair in the project yet and are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The model read its capacitor weights, the dummy and fixed halves and the CF unit
       count from the netlist text, so a swapped pair of bit nets left every model
       parameter and the SNDR unchanged.
     - high
     - A weight run at each corner steps every set and bit of both arrays from neutral in
       both polarities through their own drivers and rails, injects a known charge into
       every top plate, steps both references and samples a second input, and reads every
       capacitor and top-plate parasitic from the top plates. The model takes these, and
       nothing of its arithmetic reads the netlist; the kit gives the mismatch of a
       capacitor from its capacitance.
     - model bench, weight run, at every corner; planted faults stage1_weight_unit (one unit
       too many in weight 8) and stage1_bits_swapped (bit nets of weights 8 and 4
       swapped), caught through sndr_typical
   * - 23
     - residue_settling subtracts two runs with the same offset current, so the 3-sigma
       stand-in cancels, and the only mismatch sweep predates the current extracted
       resamp.
     - high
     - open
     - open
   * - 24
     - The redundancy row judged conversion 0 after reset, whose valid is low, ran at tt
       only, and placed its levels 8.5 codes from the thresholds, so stage 2 never worked
       near the ends of its range.
     - medium
     - code_error checks that valid is low exactly for the reset warm-up (the first sample
       after the release) and judges valid conversions only; each convert deck converts its
       first level once more in front. convert_offset converts three levels 11.5 codes from
       the thresholds on the side that its offset sign moves, above those of decisions 1, 3
       and 5 with comp1 deciding late and below those of 2, 4 and 1 with comp1 deciding
       early, so that each lies just inside the shifted threshold and stage 2 works at code
       59 or 4, and prints the highest and lowest stage-2 codes.
     - convert_offset at tt and ss_cold, rows redundancy, redundancy_exercised,
       redundancy_upper_edge and redundancy_lower_edge
   * - 25
     - The extracted summing nodes couple more to nets that follow the opposite output than
       to their own feedback plate, so the settled inter-stage gain is 8.06 to 8.09.
     - medium
     - open
     - open
   * - 26
     - pd_analog was the pd pin while the sequencer sampled pd on rising edges, so a 15 ns
       pulse between two edges powered the analog down with valid still high; after a
       power-up only the 2 conversions of the reset warm-up passed before the first valid
       code.
     - medium
     - pd sets a register at once, which drives pd_analog, parks the sequencer and holds
       until the 17th rising edge with pd low, so the analog is off for at least a whole
       conversion and the 8-conversion warm-up follows every power-down. After a supply
       ramp with the reset released 200 ns later, the OTA output common mode at the
       amplify phase of the first valid sample is shown within 0.85 to 0.95 V at every
       corner, so the reset warm-up stays at 2 conversions.
     - logic (cases power_down_short, power_down_periods, reset_in_stretch); planted fault
       pd_unregistered; startup at every corner, row ota_cm_power_up
   * - 27
     - comp1's noise was neither estimated nor modelled.
     - low
     - The noise deck holds comp1 in evaluation at the stage-1 top-plate level and takes
       its .noise over the band of its integration time, as for comp2. The figure, referred
       to the input, is printed and drawn by the model at every decision; it stays out of
       the input-noise sum because stage 2 corrects it.
     - noise (comp1_uv) and model bench (comp1_noise_uv) at every corner
   * - 28
     - tester_gain compared the tester with the chord of the same noiseless model, and no
       run measured the stage-2 transition spacing on transistors.
     - medium
     - The gain step runs on each of the ten parts of the SNDR runs, with their capacitor
       mismatch, input noise and comparator noise, against the least-squares slope of that
       part's own residue over the input; tester_gain is the worst part. The model bench's
       transfer deck converts forced code 16 on stage-2 transitions 8 and 56 on the whole
       converter, and the spacing of the two transitions from its comparator inputs is held
       against the model's.
     - model bench at every corner (gain_error_seed1_pct to gain_error_seed10_pct, row
       stage2_spacing)
   * - 29
     - The production test applied 18,151 DC levels, which a precision source cannot settle
       in the 7.3 ms stated.
     - medium
     - Each transition is found by successive halving with a few conversions a level, 822
       levels and 7,008 conversions on a nominal part. The test time is stated for a source
       that settles in 100 us, and a threshold beyond the redundancy gives a negative
       margin, past 50 mV a clear error.
     - tests/tester.test (search, next window, limit, noise); the production-test section
       of the datasheet
   * - 30
     - The flow's slow view was ss, 1.60 V, 100 C, while ss at -40 C is slower in the cell
       tables.
     - low
     - scripts/flow.tcl times the routed logic at ss, 1.60 V, -40 C with the maximum RC
       rules as well, and flow_setup and flow_hold are the worst of the three corners.
     - flow
   * - 31
     - The whole-converter benches ran on an ideal avdd and on node 0 as avss.
     - low
     - open
     - open
   * - 32
     - The power bench, the only whole-converter run on the logic's cell transistors,
       printed its code without judging it, and read 528, 520 and 522 for an input at the
       centre of code 524.
     - high
     - The misreads were the simulator's: without an XSPICE device the deck ran at
       ngspice's default trtol of 7, whose 85 ps steps through comp2's regeneration turned
       decisions of up to 143 mV. At trtol 3 and 1 the same deck, with the real 300 ps
       edges of c2_clk, took every decision as the Icarus-logic run did. The deck runs at
       trtol 3 on the routed netlist of the flow, and its valid codes are judged. Every
       converter bench now drives the analog core through copies of the routed netlist's
       output cells, so the edges of the real cells reach every block at every corner.
     - power, row logic_conversion; convert_dc, convert_offset and convert_ramp through the
       driver cells
