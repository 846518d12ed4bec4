# Gain ratio and settling at the crossings

## 1 First cut

The first crossing run (`make crossings`, schematic, nominal devices) met every row at the four crossings except two, both in the common-mode path. The gain ratio read 2.30 % at fast_hot (ff, 1.14 V, 105 C, passives bcs) and 2.21 % at slow_bcs (ss, 1.14 V, -40 C, MIM and rppd bcs) against 1 %. At bcs the reference capacitors are 10 % small against the bench sensor, and the summing nodes' common mode rose by 22 mV in the 0.5 pF range and 18 mV in the 2 pF range. With the four full-scale imbalances of `convert` halved in a local copy of the bench the ratio fell to 1.18 % and 1.07 %, so about half of the error grew with the output swing. The 0.1 % settling of the 2 pF range took 65.4 ns at fast_hot and 44.2 ns at fast_wcs against 40 ns, the common-mode tail of finding 12 of the plan review. The 16 mismatch samples at the fast corner then put the gain ratio as high as 1.06 %.

## 2 After the common-mode work

The crossing record of the design with `icmfb`, the double-sampled `sc_cmfb` and the drawn core comes from `make crossings` on the extracted core (the crossing record, its command and CPU time included). Settling now takes 14.7 ns to 33.1 ns at the four crossings, the gain ratio reads 0.33 % (cold), 0.61 % (fast_hot) and 0.44 % (fast_wcs), and the summing nodes end phi2 within 0.5 mV of VCMI in `convert` at cold, fast_hot and slow_bcs, with 1.9 mV (fast_hot) and 1.1 mV (slow_bcs) after the full-scale points, and within 1.0 mV to 1.6 mV at fast_wcs.

One row is still missed. At slow_bcs the gain ratio reads 1.22 %. The input correction holds the summing nodes within 0.3 mV there, but VL sits at 0.05 V, the bottom of its range, and the output common mode moves by 3.4 mV (0.5 pF range) and 4.6 mV (2 pF range) with full swing in `cmstep`, against 1.2 mV at the cold corner, whose devices are the same. The devices are those of the cold corner, so the passives make the difference. With MIM at bcs the full-scale output is 11 % larger, and headroom of the output stage at that swing on 1.14 V and -40 C is a likely cause, which was not checked. The case stands in the pending list. It is not a row of the sign-off configuration, because a row's `at` sets supply and temperature but not the passives, and a fifth corner would run every row there in CI.

`cmstep` prints a time constant only where the recovery is a single decay between its two sample points, and says so in its log otherwise. At cold, fast_hot and slow_bcs the fast recovery of the 0.5 pF range is not, so the record lists those figures as missing.
