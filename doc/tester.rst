Production test
===============

The production test measures the inter-stage gain and the margin that each stage-1
threshold leaves in the redundancy, from the converter's digital outputs alone.
scripts/tester.tcl drives the converter through a conversion callback, so the same
procedure runs on the real-number model in the model bench and can run on a tester's pins.

Conversion callback
-------------------

The callback is a command prefix. It is called with one list of conversions and returns
one result a conversion, in order.

.. list-table::
   :header-rows: 1

   * - Item
     - Contents
   * - conversion
     - ``{vin test force_code}``: differential input in volts, test-mode select, forced stage-1 code
   * - result
     - ``{code stage1 stage2 valid}``: corrected code, raw stage codes and the data-valid strobe

A missing result, a field that is not an integer, a stage code out of range or a result
with valid low stops the procedure with an error.

Search of a transition
----------------------

Every transition is found by successive halving, with all transitions of a step searched
side by side, one batch of conversions a round. A level is held for a few conversions,
and the next level lies one step away from it, the step halving every round. The move is
the step times (1 − 2p), where p is the fraction of the level's conversions at or above
the boundary. Where all conversions agree this is plain halving. Within the noise the
move is in proportion to the fraction, which pulls the level onto the transition when the
step is about the width of the noise, and the last move gives the transition's input.
Without noise the transition is then known to within the last step.

A search starts in a window centred on the transition's expected place. A walk that ends
within two last steps of its window's end has found no transition there and searches the
next window, half a window further on, up to the step's limit. Beyond the limit the
procedure stops with the transition's name and the limit.

.. list-table::
   :header-rows: 1

   * - Step
     - Field, boundary
     - Window
     - Limit
     - Rounds
     - Conversions a level
   * - gain
     - stage2 at or above 8, and 56
     - ±1 stage-2 code (±1.5625 mV) around the coarse level
     - 3.125 mV
     - 7
     - 4
   * - thresholds
     - stage1 at or above the threshold's code
     - ±25 mV (the redundancy) around the nominal threshold
     - 50 mV
     - 10
     - 16

Inter-stage gain
----------------

With test high, every stage-1 code from 0 to 31 is forced in turn, and stage-2 transitions
8 and 56 are searched, which lie 37.5 mV below and above the code's DAC level at the
nominal gain of 8. A coarse level at the nominal place first reads the mean stage-2 code
and moves by the codes still to go at the nominal code step, until a level reads within one
code of the transition. A clipped code (0 or 63) moves the level by 7.5 codes at most,
and eight coarse levels are allowed before the procedure stops. Seven halvings then start
from ±1 code around the last coarse level and leave 12.2 uV without noise.

The gain of a code is 48 stage-2 steps (600 mV at the residue) over the spacing of its two
transitions. The recovered gain is the mean over the 32 codes, because one amplifier serves
them all.

Threshold margins
-----------------

With test low, the 31 stage-1 thresholds (nominally every 50 mV from −0.75 V) are searched
from their nominal places. A threshold's position is the input at which half the
conversions take the upper code. A level's conversions may hold only the two codes either side
of the threshold. Any other code means that the threshold has moved past its neighbour,
and the procedure stops with that code and its input.

Below a threshold the converter resolves its input as forced code − 1 does, and above it as
the threshold's own code. Transitions 8 and 56 of each forced code, carried out along the
code's own gain, give the inputs at which its stage-2 code would leave the range (code 64
at the top, code 0 at the bottom). The margin below a threshold is its distance from the
top of forced code − 1, and the margin above it the distance from the bottom of the
threshold's code, both in volts at the input. A nominal threshold leaves 25 mV on each side,
a comparator offset moves margin from one side to the other, and a threshold found beyond
the redundancy gives a negative margin, which means missing codes.

Accuracy
--------

Without noise every gain transition is found to within 12.2 uV, so a code's gain is
known to within 24.4 uV of 75 mV (0.033 %) and the mean at least as well. Each threshold
is found to within 24.4 uV, and each margin to within 41 uV.

The noise of a level enters through the fraction. The search settles at the round whose
step is about the width of the noise, where one level moves onto the transition with the
error of its own fraction, about 1.25σ/√n for n conversions, and later rounds move it
less. The table gives 1,000 searches of a transition blurred by Gaussian noise, each from a
random start inside the first window (``tester::search`` on a step part in Tcl, commit
81c57d9).

.. list-table::
   :header-rows: 1

   * - Transition
     - Noise, rms at the input
     - Error, rms
     - Largest error
   * - gain, 4 conversions a level
     - 0
     - 7.1 uV
     - 12.2 uV
   * - gain, 4 conversions a level
     - 160 uV (input 150 uV and comp2)
     - 50.5 uV
     - 171.5 uV
   * - threshold, 16 conversions a level
     - 1.01 mV (comp1 1 mV and input 150 uV)
     - 148 uV
     - 519 uV

With 160 uV of noise a code's gain is then known to 0.095 % rms and the mean over 32 codes
to 0.017 % rms, both well within the 0.5 % that the specification asks for, without a bias
that the averaging would keep. The recovered gain holds what the converter's codes see, so
it includes stage 2's own mismatch, which moves transitions 8 and 56 against 48 codes of
12.5 mV. The model bench compares it with each part's DC-transfer gain, which does not.

Test time
---------

A part that needs one coarse level a transition and one window a search takes 822 levels
and 7,008 conversions in 18 batches, as the nominal parts of the tests and the model with
comp1 moved 24 mV either way did.

.. list-table::
   :header-rows: 1

   * - Step
     - Levels
     - Conversions
   * - gain, coarse
     - 64
     - 256
   * - gain, halving
     - 448
     - 1,792
   * - thresholds, halving
     - 310
     - 4,960

A level costs the settling of the DC source, one conversion of latency and its own
conversions, so the test takes

   T = L·(t_s + t_c) + N·t_c

for L levels, N conversions, a settling time t_s and a conversion time t_c of 0.4 us. The
source is taken to be a precision DAC behind a low-noise output filter with a time
constant of about 8 us, which settles after any step of the 1.6 V input range to within
10 uV (under a tenth of the input noise) in 12 time constants, so t_s = 100 us. The test
then takes 822 × 100.4 us + 7,008 × 0.4 us = 85 ms. A part that needs more coarse levels
or windows adds 100.4 us a level.

Results
-------

``tester::run CALLBACK`` returns a dict.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - gain
     - recovered inter-stage gain
   * - codes
     - for each forced code: its gain and the inputs of transitions 8 and 56 (low, high)
   * - thresholds
     - for each stage-1 code from 1 to 31: the threshold's input (position), the margin below and above it (low, high) and the smaller of the two (margin), all in volts
   * - worst, margin
     - the threshold with the least margin, and that margin
   * - levels, conversions
     - levels and conversions used

Model bench
-----------

The model bench calls ``tester::bench_figures`` (benches/tester_model.tcl) with the
parameter file of its corner and those of its ten mismatch seeds (seedN.params, with the
capacitor draws and the noise of the SNDR runs). It runs the gain step on each seed
through the model's batch runner, against that seed's own DC-transfer gain, and compares
the model's residue with the transistors on the corner's parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - gain_error_seedN_pct
     - recovered gain of seed N against its DC-transfer gain, the magnitude of the least-squares slope of the model's own residue against the input over the conversions of that seed's gain step at each forced code, averaged over the 32 codes
   * - gain_error_pct
     - the largest over the seeds
   * - residue_error_mv
     - largest difference between the model's residue (the mean of 64 conversions) and the transistors' at ten test-mode points

The runner starts its noise draws again from the seed in every run, so the callback
converts each batch in an order of its own and puts the results back in order. In the
order given, a level would meet the same draws in every round. The figures of each seed go
to tester_seeds.txt in the run folder, and the residues to tester_residues.txt.

The transistor residues are read as outn - outp just before stage 2 samples, on the
nominal transitions 8 and 56 of forced codes 0, 8, 15, 16 and 31. Those of code 16 come from
the model bench's transfer run, the whole converter in test mode, and the others from the
tester's own transistor deck, in two parts. That deck simulates stage 1 with its
bootstrapped switches, sar1_dac and comp1, resamp from its extracted layout and stage 2 as
its load, in the real sequence with the stage-1 code forced through the array's own
drivers, after one warm-up conversion. Stage 2's search is left idle because it starts
after the sampling instant. ``make model-residue`` runs that deck at both points of all 32
forced codes.

The figures below come from ``signoff sim signoff/cahow.toml model --corner tt -j 3`` on
commit 81c57d9 (model, with resamp and bias extracted on the transistor side). The gain
step took 512 levels and 2,048 conversions on every seed, and the tester's part of the
bench 41.5 s on one thread, beside the ten spectra.

.. list-table::
   :header-rows: 1

   * - Seed
     - Recovered gain
     - DC-transfer gain
     - gain_error_seedN_pct
   * - 1
     - 8.05437
     - 8.05515
     - 0.0098
   * - 2
     - 8.05128
     - 8.05386
     - 0.0320
   * - 3
     - 8.05084
     - 8.05095
     - 0.0013
   * - 4
     - 8.04753
     - 8.05207
     - 0.0564
   * - 5
     - 8.05449
     - 8.05229
     - 0.0273
   * - 6
     - 8.05010
     - 8.04845
     - 0.0206
   * - 7
     - 8.05666
     - 8.05339
     - 0.0405
   * - 8
     - 8.05123
     - 8.05109
     - 0.0018
   * - 9
     - 8.05616
     - 8.05520
     - 0.0119
   * - 10
     - 8.05763
     - 8.05770
     - 0.0009

gain_error_pct was 0.056 (seed 4) and residue_error_mv 0.239. With input_noise_v and
comp2_noise_v set to zero in the same parameter files, seeds 2, 4 and 7 gave 0.023, 0.029
and 0.038 % (Tcl on the model, same commit), so most of the difference is stage 2's own
mismatch and not the noise.

On the model with comp1 moved 24 mV up or down (tests/tester.test, nominal model
otherwise), every threshold leaves 1.02 mV, on its low side for the upward offset and on
its high side for the downward one (1 mV of redundancy and 0.016 mV from the model's gain
of 7.997). With the planted weight fault (c1_units_w3 set to 9 in the corner's parameters
of the run above), the procedure recovered a gain of 8.306 and a worst margin of −0.50 mV
(threshold 24) in 1,056 levels and 9,624 conversions. Forced codes 8 to 23 took four
coarse levels, and codes 8 and 23 five.
