residue_mismatch: residue settling with the kit's mismatch on every device

* The run of the residue deck with no offset stand-in, for fixed-seed mismatch samples.

.param offset_share = 0
.include "$ROOT/benches/residue.inc"
.end
