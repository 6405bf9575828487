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

Inter-stage gain
----------------

With test high, every stage-1 code from 0 to 31 is forced in turn and the input is stepped
across stage-2 transitions 8 and 56, which lie 37.5 mV below and above the code's DAC
level at the nominal gain of 8. Two single conversions correct the first guess of each
transition from the stage-2 code read there. A ramp of 161 steps of 25 uV (2 mV either
side) then places the transition at its first input plus one step for each conversion
below the transition. This is exact to half a step without noise and averages the noise
that spreads a transition over several steps. The gain of a code is 48 stage-2 steps
(600 mV at the residue) over the spacing of its two transitions, and the recovered gain is
the mean over the 32 codes, because one amplifier serves them all. Half a step at each end
of 75 mV bounds the error to 0.033 % without noise.

Threshold margins
-----------------

With test low, the 31 stage-1 thresholds (nominally every 50 mV from -0.75 V) are first
bisected together in six rounds from 40 mV either side of their nominal place. Each is
then placed on a ramp of 241 steps of 50 uV (6 mV either side) in the same way as a
stage-2 transition. The conversions below the first one that took the upper stage-1 code,
and those above the last one that took the lower code, are clear of comparator noise. On
each side a stage-2 transition found among them gives the stage-2 code at the threshold,
carried there along the recovered gain. The margin of a side is the distance of that code
from the end of the stage-2 range (code 64 below the threshold, code 0 above), in mV at the
input. A nominal threshold leaves 25 mV on each side, a comparator offset moves margin from
one side to the other, and a negative margin means missing codes.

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
   * - conversions
     - conversions used

The procedure takes 18,151 conversions in 11 batches (on the model with the tt parameters of
the CI run of commit bc0a906). At 2.5 MS/s they take 7.3 ms. Each
batch adds the latency of 18.5 clock periods, and a tester whose input source does not
settle within one conversion needs more time than this.

.. list-table::
   :header-rows: 1

   * - Step
     - Batches
     - Conversions
   * - gain, first guesses
     - 2
     - 128
   * - gain, ramps
     - 1
     - 10,304
   * - thresholds, end check and bisection
     - 7
     - 248
   * - thresholds, ramps
     - 1
     - 7,471

Model bench
-----------

The model bench calls ``tester::bench_figures`` (benches/tester_model.tcl) with the
parameter file of its corner. It runs the procedure's gain step on the model through its
batch runner and prints two figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - gain_error_pct
     - recovered gain against the model's DC-transfer gain, the slope of the model's own residue against the input by least squares over the conversions of the gain ramps, as a magnitude averaged over the 32 codes
   * - residue_error_mv
     - largest difference between the model's residue (the mean of 64 conversions) and the transistors' at ten test-mode points

In the model bench the transistor residues come from the model bench's transfer run, the
whole converter in test mode at forced code 16 on the nominal transitions 8 and 56, read as
outn - outp just before stage 2 samples. ``make model-residue`` runs the tester's own
transistor deck at both points of all 32 forced codes. That deck simulates stage 1 with its
bootstrapped switches, sar1_dac and comp1, resamp from its extracted layout and stage 2 as
its load, in the real sequence with the stage-1 code forced through the array's own
drivers, after one warm-up conversion. Stage 2's search is left idle because it starts
after the sampling instant. The runs below took the ten points of forced codes 0, 8, 15,
16 and 31 from that deck.

.. list-table::
   :header-rows: 1

   * - Run
     - Recovered gain
     - DC-transfer gain
     - gain_error_pct
     - residue_error_mv
     - Transistor deck
   * - model bench, tt, commit 481dabd
     - 8.0546
     - 8.0544
     - 0.0023
     - 0.257
     - 100 s
   * - model bench, ss_hot, commit 481dabd
     - 8.0178
     - 8.0178
     - 0.00006
     - 0.246
     - 110 s

Both runs are from the model, with resamp and bias extracted on the transistor side. The
deck took 93 s at ss_cold in a separate run with the model's nominal parameters.

On the model with comp1 moved 24 mV up or down (tests/tester.test, nominal model
otherwise), every threshold leaves 1.03 mV, on its low side for the upward offset and on
its high side for the downward one.
