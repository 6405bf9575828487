residue: residue settling with the stage-1 array, the residue amplifier and the stage-2 load

* Four ordinary conversions at zero input settle the cmfb. Then conversion A takes +0.77 V
* with stage-1 code 30 (residue +45 mV, +360 mV at the output) and conversion B -0.77 V
* with code 1, the largest residues of either sign inside the stage-2 range, and the run goes
* on through the next sampling edge. The codes are set in the real order, weight 16 at the
* fall of P5 down to weight 1 at the fall of P9. The whole run is repeated with 2 us of
* amplify for the final values. The error is read both at the ota outputs just before
* stage 2 samples and on the stage-2 top plates after its bottom plates have moved, scaled
* back by that array's own attenuation.
*
* The ota carries a 3-sigma input offset, set as the extra current that xina would take with
* a 7.8 % wider gate: 0.39 times the reference current (7.8 % of the current a side), pulled
* from its drain node. From the kit's mismatch at tt: input pair 1.06 mV, folding sources
* 0.77 mV and sinks 0.54 mV referred to the input, 1.42 mV sigma in all, 4.25 mV at 3 sigma,
* and dI/I = 4.25 mV * gm/Id = 4.25 mV * 18.4/V = 7.8 % (gm/Id of the first bias, which
* the present 40 % more current lowers, so the same share now stands for a larger offset).

.param offset_share = 0.39
.include "$ROOT/benches/residue.inc"
.end
