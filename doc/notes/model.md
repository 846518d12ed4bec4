# Real-number model and its bench

## 1 Model

`model/frontend_model.sv` forms one conversion a cycle. At the fall of phi2
it takes the charge on the summing nodes, the sensor imbalance times the
rotor step less the summing nodes' common-mode shift, less the DAC's
2 (2 D - 63) Cu times VEXC, and divides it by Cf. It then solves for the
output that the amplifier holds with that charge, given its input
v = S tanh(A vin / S) and the feedback factor Cf / (Cf + Csum), adds the
amplifier offset over beta and the injected charge over Cf, and scales the
result by the settling of phi2 at the strobe (a main time constant and a
tail). The comparator decides on the output plus its own offset. The model
leaves out noise, the swing dependence of the output common mode, the charge
a sample leaves for the next one, slewing, capacitor voltage coefficients, and
the comparator's decision time and hysteresis.

The capacitors are the design's sizes (0.75 pF feedback units, 4.71 fF DAC
units, 1.5 pF references) with the kit's MIM measured at the corner, never
read from the netlists, so that a slip in a netlist shows up as disagreement.

## 2 Bench

The `model` bench (`scripts/model_bench.py`) runs at each corner:

| run | what it gives |
|---|---|
| `ota_ac` deck, as in CI | open-loop DC gain A |
| the same deck with its servo moved so that the output sits at -0.45 V to 0.45 V | swing limit S from the widest pair of points |
| three kit MIMs at the design's sizes, AC | feedback unit, DAC unit, reference |
| `comparator` deck, as in CI | comparator offset |
| phi2 network of each range, excitation stepped at 10 ns | main time constant and tail |
| the front end with the code held, 46 cycles | offsets and common-mode shift from balance cycles, then the 9-point ramps |

The front-end run starts each range at rest (0.3 pF) with code 47, READY low
for the wait that the logic keeps, runs the 9 points of dC (rest +-0.5 pF and
+-2 pF), and then four balance cycles with codes 31 and 32 in turn, whose mean
output is the offset and whose mean common-mode shift (summing nodes at the
sample against the end of phi1) is the model's shift. The offsets of the two
ranges give the amplifier offset and the injected charge. The model then runs
the same 18 points in Icarus and `error_mv` is the largest difference.

## 3 Figures while designing

`signoff sim signoff/bobrec.toml model --corner C --samples 0`, extracted
core, other blocks schematic, final bench:

| corner | error_mv | range 0 | range 1 | A (dB) | S (V) | shift r0, r1 (mV) |
|---|---|---|---|---|---|---|
| typical | 0.35 | 0.15 | 0.35 | 72.27 | 0.519 | -1.14, -1.78 |
| slow | 0.27 | 0.27 | 0.06 | 70.39 | 0.451 | -1.13, -1.84 |
| cold | 0.91 | 0.91 | 0.35 | 71.29 | 0.449 | -0.85, -1.57 |
| fast | 0.99 | 0.15 | 0.99 | 72.86 | 0.697 | -1.45, -1.71 |

With `tests/faults/feedback_unit_short.patch` applied to a copy, the typical
corner gave 20.5 mV (5.5 mV in the 2 pF range).

## 4 Failures met

- Ideal charge over Cf with the finite-gain error alone left 3.3 mV at the
  typical corner, with the transistors' gain 0.2 % to 0.35 % above the ideal
  in both ranges. The error followed the sensor's imbalance, not the DAC's
  share, which is the summing nodes' common mode falling by about 2 mV in
  phi2 (the architecture, section 5.3). The model takes the shift from the
  run, and the charge equation applies it to the sensor only.
- Balance cycles placed before the ramp read a shift of -2.1 mV at the
  typical corner and -2.9 mV at the slow corner, while the ramp itself ran at
  -1.1 mV to -1.7 mV. The summing nodes' level at the end of phi1 was still
  falling from 316 mV to 300 mV over the first 25 cycles after the operating
  point. Balance now follows the ramp, and range 0 starts with 16 cycles at
  rest.
- At the fast corner the step run's output kept rising by about 0.1 % in
  100 ns, from the bench's DC paths, so the final value taken as a mean
  pulled the fitted time constant to 14 ns and put 15 mV into the model. The
  final value is now a line fitted from 80 ns to 120 ns.
- A cubic fitted to the amplifier's static transfer over-corrected the cold
  corner by 4 mV, because the transfer bends sharply above 0.3 V there (the
  input needed at 0.45 V is 12 times the linear one). A tanh output with one
  swing limit fits every corner within a few percent at 0.3 V, and took the
  cold corner from 4.5 mV to 0.91 mV.

## 5 Simulation time

The front-end run holds most of the bench's time. Its deck sets
`.option reltol=1e-3` over the configuration's 1e-4 and limits the time step
to 0.5 ns (0.2 ns before), as the `convert` and `startup` decks do, because
every sample is read 49 ns into phi2 where the output has settled. The warm-up,
ramp and balance cycles are unchanged (46 cycles). The step run keeps the
configuration's tolerance and its 0.05 ns step.

The deck alone was run on both settings at the typical corner, extracted
core of commit de2ea29 (before the present input correction, output
common-mode loop and drawn core), with the bench's other figures held. The
CI run of 72d645b gives the bench on the present design (error_mv 0.17 mV
at the typical corner). The changes are given below.

| figure | reltol 1e-4, 0.2 ns | reltol 1e-3, 0.5 ns |
|---|---|---|
| CPU time of the front-end run | 289 s | 115 s |
| largest change of a sample | - | 24 uV |
| offset r0, r1 (mV) | -0.0059, -0.0004 | -0.0060, -0.0003 |
| shift r0, r1 (mV) | -1.137, -1.780 | -1.144, -1.775 |
| error_mv | 0.368 | 0.367 |

The whole bench, `signoff sim signoff/bobrec.toml model --corner C --samples 0`
on the extracted core, was timed with `/usr/bin/time` (user and system CPU).
The typical corner before the change ran alone, and the runs after it ran two
at a time. The figures are given below. At slow, cold and fast the bench was
not rerun before the change, and error_mv before it is the figure recorded
for the bench before this change.

| corner | CPU before (s) | CPU after (s) | error_mv before (mV) | error_mv after (mV) |
|---|---|---|---|---|
| typical | 298.6 | 160.3 | 0.368 | 0.367 |
| slow | not run | 149.7 | 0.21 | 0.200 |
| cold | not run | 159.2 | 0.13 | 0.130 |
| fast | not run | 162.3 | 1.01 | 1.033 |

Two further cuts were tried and left out.
- Shorter warm-up in range 0 (8 cycles at rest, 4 of them with READY low, so
  38 cycles) saved 10 % of the front-end run at the typical corner but moved
  the range-0 shift from -1.144 mV to -1.193 mV and error_mv to 0.394 mV. With
  4 cycles (34 in all) range 0 gave 3.42 mV, because the summing nodes' common
  mode was still settling (section 4).
- The step run at reltol 1e-3 took 16.6 s against 27.5 s at the typical
  corner and moved its constants by 0.7 % and 1.8 %. At the cold corner it
  moved them far more (main constant of range 0 from 4.10 ns to 2.76 ns,
  range 1 from 1.87 ns to 0.98 ns with a 35 % tail of 4.2 ns), because at
  reltol 1e-4 the step run's operating point holds the outputs at -201 mV and
  -229 mV before the step, where the fit takes zero. Either fit leaves less
  than 4 uV unsettled at the 48 ns sample at the cold corner, so error_mv
  does not see the difference, but the cold corner's constants with the
  configuration's tolerance are not those of a clean step.
