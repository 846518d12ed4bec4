# Output short in phi1

The figures of this note come from schematic runs on the circuits of commit c17393b, with which it was written; the present memory figures, on the extracted core, are in the record of the benches outside CI.

## 1 Failure

`convert` compares a full-scale sample that follows its opposite, and one that follows a rest sample, with the same sample repeated (`alternating_error_pct`, `from_rest_error_pct`, 2 pF range). On the schematic with nominal devices the figures were as follows.

| corner | alternating (%) | from rest (%) |
|---|---|---|
| typical | 0.043 | 0.085 |
| slow | 1.10 | 0.58 |
| cold | 0.97 | 0.57 |
| fast | 0.010 | 0.115 |

At the slow and cold corners each sample kept about 0.6 % of the one before it. The static value was 4.4 mV larger than the alternating one, and the first sample after rest lay halfway between.

## 2 Cause and fix

The feedback capacitors are reset in phi1 by shorting the outputs to each other through `XSHORT`, while the summing nodes sit on VCMI. The transmission gate passes VCMO, 0.57 V at 1.14 V, where neither half has much overdrive at the ss corners, so the differential output decayed with a time constant near 10 ns and about 0.6 % of it was left at the end of phi1. The charge that this leaves on the feedback capacitors carries into the next sample.

The gate was made three times wider (24 um / 0.5 um each half, six fingers). The `convert` runs at the slow and cold corners with it gave the figures below; the gain ratio moved because the memory had scaled the static values of the two ranges differently.

| corner | alternating (%) | from rest (%) | ratio error (%) before | ratio error (%) after |
|---|---|---|---|---|
| slow | 0.029 | 0.007 | 0.004 | 0.287 |
| cold | 0.031 | 0.063 | 0.015 | 0.265 |
