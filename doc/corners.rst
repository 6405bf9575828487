Corners and mismatch
====================

CI judges every row at the five locked corners (tt, ss_hot, ss_cold, ff_cold and ff_hot), and
the README gives those figures. The runs on this page are too long for CI. Each comes from a
make target whose printed output is committed under sweeps/ with the commit it ran on in
its first line, and each uses the netlists that CI simulates: resamp and bias extracted from
their layouts, every other block from its schematic.

Crossed corners
---------------

``make crossed`` runs the short bench of every block (startup, ota_gain, ota_loop, residue,
comp_time, switch_ron, sampling and noise) with the rows of the converter's configuration at
ten crossings of the specification's ranges, defined in sweeps/crossed.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - sf_cold, sf_hot
     - sf
     - 1.71 V
     - -40 C, 125 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.71 V
     - -40 C, 125 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_cold_high_supply
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ss_hot_low_passives, ss_cold_low_passives
     - ss
     - 1.71 V
     - 125 C, -40 C
     - low
   * - ff_cold_high_passives, ff_hot_high_passives
     - ff
     - 1.89 V
     - -40 C, 125 C
     - high

Every row held at every crossing. The figures below are from sweeps/crossed.log (commit
ab99a94, before the amplifier's wiring was mirrored and before comp2's input pair was
widened) and, for the noise, from sweeps/crossed_noise.log (98858d1), where the noise
bench has its vrefn source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue (mV)
     - OTA gain (dB)
     - DM margin (deg)
     - CM margin (deg)
     - Start-up (us)
     - Output CM (V)
     - Noise (uV)
     - comp1 (ns)
     - comp2 (ns)
     - HD3 (dBc)
     - CMFB switch (kohm)
   * - sf_cold
     - 0.44
     - 107.6
     - 92.5
     - 121.4
     - 0.27
     - 0.889
     - 148.1
     - 1.33
     - 0.62
     - -103.4
     - 14.1
   * - sf_hot
     - 0.42
     - 99.8
     - 92.8
     - 125.8
     - 0.27
     - 0.886
     - 148.1
     - 1.17
     - 0.56
     - -106.6
     - 3.1
   * - fs_cold
     - 0.25
     - 109.2
     - 92.0
     - 115.5
     - 0.25
     - 0.889
     - 147.4
     - 1.17
     - 0.62
     - -102.1
     - 41.8
   * - fs_hot
     - 0.56
     - 102.1
     - 92.7
     - 126.0
     - 0.28
     - 0.881
     - 147.4
     - 1.26
     - 0.60
     - -97.7
     - 3.0
   * - ff_hot_low_supply
     - 0.48
     - 97.4
     - 92.1
     - 124.7
     - 0.23
     - 0.880
     - 159.5
     - 1.06
     - 0.49
     - -98.5
     - 2.1
   * - ss_cold_high_supply
     - 1.04
     - 110.8
     - 93.6
     - 126.7
     - 0.29
     - 0.886
     - 139.1
     - 1.05
     - 0.62
     - -102.5
     - 3.7
   * - ss_hot_low_passives
     - 0.21
     - 94.1
     - 92.4
     - 123.7
     - 0.19
     - 0.882
     - 159.3
     - 1.39
     - 0.69
     - -101.3
     - 5.0
   * - ss_cold_low_passives
     - 0.01
     - 108.6
     - 92.9
     - 102.7
     - 0.20
     - 0.887
     - 159.3
     - 1.42
     - 0.76
     - -102.1
     - 105.9
   * - ff_cold_high_passives
     - 1.93
     - 107.9
     - 92.7
     - 127.8
     - 0.28
     - 0.883
     - 139.4
     - 0.80
     - 0.39
     - -105.3
     - 1.4
   * - ff_hot_high_passives
     - 1.69
     - 104.4
     - 93.3
     - 128.7
     - 0.33
     - 0.881
     - 139.4
     - 0.94
     - 0.43
     - -103.4
     - 1.1

Limits: residue at most 3 mV, gain at least 70 dB, margins at least 60 and 45 deg, start-up
at most 2 us, output common mode 0.85 to 0.95 V, noise at most 180 uV (at 125 C at every
crossing), decisions at most 3 and 5 ns, HD3 at most -62 dBc, CMFB switch at most 230 kohm.

Two failures were met at these crossings and mended. With the first extracted resamp and a
17 um bias resistor, residue read 4.45 mV at ff_hot_high_passives, where the constant-gm
reference gives its least current; the resistor is now 13.8 um (design notes, residue
settling after extraction). The first sweep also stopped the noise estimate at
ff_hot_low_supply, because the noise bench had left vrefn without a source (design notes).
The residue case stays as the residue row of sweeps/crossed.toml.

Mismatch
--------

``make mismatch`` runs the kit's mismatch on every device with fixed seeds, in
sweeps/mismatch.toml: the residue bench without its offset stand-in, 20 seeds at tt and at
ss_cold, and comp2's switching point on its array, 30 seeds at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Seeds
     - Settling error (mV)
     - Output offset (mV)
     - Record
   * - residue, mismatch, tt
     - 20
     - 0.110 to 0.336
     - -42.5 to +21.8
     - sweeps/mismatch.log (59c4522)
   * - residue, mismatch, ss_cold
     - 20
     - 0.634 to 1.598
     - -40.4 to +22.6
     - sweeps/mismatch.log (59c4522)
   * - residue, 3-sigma stand-in, tt
     - none
     - 0.210
     - +33.7
     - residue on 59c4522
   * - residue, 3-sigma stand-in, ss_cold
     - none
     - 0.935
     - +25.5
     - residue on 59c4522

The output offsets of that layout carry a systematic part of about -14 mV, which the mirrored
wiring removed later. The stand-in's offset lies beyond every seed but one, but its
settling error is below that of the worst seeds, by 0.13 mV at tt and 0.66 mV at ss_cold,
because a seed's settling depends on the mismatch of the Miller capacitors, folding sources
and feedback units as well as on its offset. Every seed meets the 3 mV row with 1.4 mV to
spare. The stand-in stays in CI for the offset, and this sweep covers the settling.

comp2's offset sigma is 2.97 mV at the stage-2 input over 30 seeds (sweeps/comp2_offset.log,
3592df8), against 5.3 mV, the share that the redundancy budget leaves it (2 mV at 3 sigma
after the gain of 8). The first run, with an 8/0.15 um input pair, gave 6.67 mV
(sweeps/mismatch.log). At 3 sigma, 8.9 mV is 0.71 of a stage-2 step of 12.5 mV, or 1.1 mV
at the converter input. comp2 takes every stage-2 decision, so its offset shifts every code
alike, an offset of the converter rather than a linearity error, and it uses 9 mV of the
200 mV that the stage-2 range of +-400 mV leaves beyond the ideal residue.

comp1's offset sigma is judged in CI over 30 seeds (comp1_offset_sigma).
