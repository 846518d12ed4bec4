# CI time

The whole check must fit in 180 CPU minutes, so that it ends within CI's
120 minutes on a machine with two cores, and every block drawn later must fit
inside that budget too. `.ci/run` prints the user and system time of every
process that it ran, installs included, as `ci cpu time`. The last runs of
the earlier design took 36 and 38 minutes of wall time on 8 cores, about 300
CPU minutes, most of it in the 20 runs of `convert` (16 mismatch samples and
four corners) and in the `model` bench, which its fault ran again at every
corner.

## 1 What was cut

The locked rows need one calibration in the 0.5 pF range, one range change
and the full-scale points of both ranges. `convert` now holds only those. The
memory cases (a full-scale sample after its opposite, after rest and right
after READY) moved to the `memory` bench, which runs outside CI at the four
corners (`make records`). Reset is released 100 ns earlier, and each point
follows its calibration with one spare cycle, enough for a search one
decision longer. The deck simulates 4.26 us instead of 5.26 us.

The feedback-unit fault no longer reruns the `model` bench. The `feedback`
bench measures the feedback capacitance of each side in both ranges by an AC
run of the `feedback` block in phi2, in about 2 CPU seconds, and the
project's own row `feedback_balance` holds the two sides within 0.5 % of each
other. The planted unit 20.31 um long reads 9.8 % there.

The `convert` and `startup` decks set the default relative tolerance of 1e-3
and a 0.5 ns step limit. Both read their figures where the output has
settled.

## 2 Measured

Each run below is one `signoff sim` of the bench at one corner, on the
extracted core of commit 537e2bb (the design before the current common-mode
and logic work), timed with `/usr/bin/time`. Several other runs shared the
machine, so the times are those of a loaded machine.

| run | corner | CPU (s) | what changed |
|---|---|---|---|
| `convert`, before | typical | 416 | |
| `convert`, points only | typical | 320 | memory cases moved out |
| the same, 0.5 ns step limit | typical | 287 | |
| the same, relative tolerance 1e-3 | typical | 197 | |
| the same, both | typical | 160 | adopted |
| `convert`, points only, before and with both | slow | 310 and 154 | |
| the same | cold | 353 and 172 | |
| the same | fast | 355 and 190 | |
| `startup`, before and with both | typical | 274 and 150 | adopted |
| `settle` | typical | 180 | unchanged, since it measures the 0.1 % band itself |
| `model` | typical | 305 | |
| `ota_ac`, `loop`, `cmloop`, `noise`, `feedback` | typical | 4, 8, 7, 4, 2 | |

With both settings the sampled outputs of `convert` moved by at most 10 uV
at the four corners (0.0025 % of full scale), and the gain ratio at the
typical corner by 0.0001 %. `startup` gave the same READY time to the
picosecond and the output common mode at READY 0.05 mV apart.

Added up from these runs, the whole check was estimated at about 120 CPU
minutes: 58 in
`convert`, 20 in `model`, 12 in `settle`, 10 in `startup`, about 5 in the
short benches, 6 in the logic bench and the flow, 3 in the faults, 3 in the
core's own configuration and 2 in the build and the tests.

## 3 The whole check

`.ci/run` on a clean clone of commit 72d645b, with the design as it now
stands, took 14 minutes on 8 cores with nothing else running and printed
96.9 CPU minutes of user and system time, against the budget of 180. The run
of commit 04770d1, with the same circuits, printed 101.0 CPU minutes while
`make records` shared the machine. On 2 cores the same run needs at least 49
minutes, inside CI's 120. The
planted faults took 13 s, because each reruns a short bench: `dc_gain` on
`ota_ac`, `logic_bench` once, and `feedback_balance` on the AC run of the
`feedback` block. The CPU time of each bench at the four corners is not
broken down by signoff, so the table of section 2 gives the measured runs of
each bench at one corner.

## 4 Tried and not taken

The 0.5 ns step limit alone saved 10 % of `convert`, which would not have
reached the budget. `settle` keeps the tolerance of the configuration,
because it measures the time to enter a 0.4 mV band.
