# CI time

`.ci/run` on a clean clone of commit a32b39d took 36 minutes on 8 cores,
against an aim of 30, and 38 minutes on commit 1894dd0, whose circuits and
benches are the same. The last run before the model, the logic bench and the
flow took 23 minutes.

## 1 Where the time goes

The times below are read from the run folders of that CI run.

| stage | wall time | what runs |
|---|---|---|
| tests, logic model, layout, extraction | about 1 min | pytest (211 tests, 48 s), vlnggen, Magic, signoff extract |
| spec of bobrec | 27 min | every bench at four corners, `convert` with 16 mismatch samples at the typical corner |
| faults of bobrec | 8 min | the three faults, each rerunning its row at the four corners |
| ota_core | about 1.5 min | DRC, LVS, extraction, its gain row and the layout fault |

`convert` dominates the spec stage, with 20 runs of about 7 CPU minutes each
on the extracted core. The `model` bench adds about 4.5 CPU minutes a corner,
and its fault reruns it at the four corners, two at a time in that run, so
the fault stage took two rounds of it.

## 2 Tried

- The largest time step of `convert` from 0.2 ns to 0.5 ns, at the typical
  corner (`signoff sim signoff/bobrec.toml convert --corner typical
  --samples 0`, a copy of the tree, both runs at the same time on a loaded
  machine): 378 s of CPU against 414 s, 9 % less, with the figures unchanged
  to the fourth digit (gain ratio 0.2113 % against 0.2109 %, offset after
  calibration 6.9435 mV against 6.9437 mV). The change was not made, because
  9 % of `convert` would not bring the run under 30 minutes and it had not
  been through CI.

## 3 Not tried

Shorter warm-up and balance sections in the `model` bench's front-end run
(46 cycles) would cut that bench by about a third, at the cost of a summing
node common mode that is still settling (the note on the model, section 4).
