# Recorded sweeps

These runs are too long for CI and are made by hand with a make target. Figures are from the schematic.

## Offset with mismatch at the extreme corners

`make offset-corners`, run on 2026-12-22 with the cells, offset deck, harness and post script as committed in 57ff385. It runs the offset bench with 30 fixed-seed mismatch samples at slow_cold and at fast_hot, both plate-offset signs in each run, so 120 values in all.

| Corner | Residual offset at the plate, least to greatest | Live-chain gain |
|---|---|---|
| slow_cold, 30 samples | -2.35 to +4.71 uV (sigma 1.35 uV) | 99.72 to 99.97 V/V |
| fast_hot, 30 samples | -4.74 to +5.67 uV (sigma 1.94 uV) | 99.65 to 99.92 V/V |
| slow_cold, no mismatch | +0.32 to +0.50 uV | 99.83 V/V |
| fast_hot, no mismatch | -0.34 to -0.31 uV | 99.75 V/V |

Every value lies within the specification's 100 uV. Note that the kit models no junction-leakage mismatch, so a leakage difference between the two CDS virtual grounds at 125 C is not in these figures.
