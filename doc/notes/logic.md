# SAR reset, rounding search and logic testbenches

## 1 Reset release

RST_N is asserted asynchronously and released through two flops of the logic clock, whose output resets every other flop of `sar`, the RANGE synchroniser included. The wait counter and the search state therefore leave reset on the same edge, wherever the pin's release falls against the clock. The 16-cycle wait of the architecture, section 4, counts from that internal release, so every calibration after reset ends two cycles later than before. The ports are unchanged.

The edges below are counted from the release at the pin, with the release between two edges of the logic clock (edge 1 is the first one after it).

| event | edge |
|---|---|
| reset released inside the logic | 2 |
| post-reset wait | 3 to 18 |
| strobe_en high | 18 to 23 |
| bit decisions, MSB first | 19 to 24 |
| READY rises | 24 (22 before the repair) |

READY thus comes about 2.4 us after the pin's release. A change of RANGE that the logic sees on edge 18 or earlier only moves range_sel; one seen later starts a new search after the 2-cycle range wait. The directed Icarus testbench counts from the pin's release, so its calibrations after reset now wait 18 edges.

## 2 Rounding search and CALSAT

### 2.1 Design

The two sides of the DAC take their own codes: `dac` drives the INP side and `dac_n` the INN side. Each side's code D delivers (2 D - 63) Cu of equivalent imbalance with the sign that cancels the sensor, so a code pair (P, N) stands for (2 P + 2 N - 126) Cu. Equal codes give the levels of the single code, 4 Cu (one step, 15.1 mV in the 0.5 pF range at the typical corner) apart, and a pair whose INN code is one lower lies half a step below.

While bit k is tried, the INP side carries the trial code and the INN side the code one below it, so every decision compares the imbalance with the trial code's level less half a step. The search thus ends on the code nearest the imbalance, and both sides take that code when READY rises. The residual after calibration lies within half a step either way, where the truncating search left anything from zero to one step. The search still takes six decisions, so READY comes on edge 24 after a release at the pin (about 2.4 us) and 8 edges after a change of RANGE is seen (about 0.9 us), as before.

The form was chosen over a half step from bit 0 alone. With only the two sides' LSB apart, the reachable levels in half steps are 4 j, 4 j + 1 and 4 j + 2, because the two unit capacitors span at most two half steps. The half-step point between an odd code and the next even code (4 j + 3) cannot be reached, so neither a final half-step decision nor a search against a half-step offset can round half of the codes. Splitting every bit needs six more receivers in the front end and no new capacitor.

During the six decisions the two sides differ by one code, which puts one unit of common-mode charge (Cu x VEXC, 2.8 fC) on each summing node, about 0.6 mV. The input common-mode feedback learns part of it while READY is low. Both sides are equal again once READY rises, so nothing of it is left in conversion beyond what the correction learned in those six cycles.

### 2.2 CALSAT

CALSAT rises with READY when the search ended on code 0 or code 63, and is low otherwise. It falls when a new calibration starts, on the logic edge that sees a change of RANGE or at once when RST_N is asserted, and stays low through the search. Referred to the DAC, CALSAT is high when the imbalance at rest, with every offset, lies below the level of code 0 plus half a step or at or above the level of code 63 less half a step. Inside those bounds the residual is within half a step. Beyond them the search has no level past the end of the range to compare with, so the residual is unbounded and the imbalance may lie beyond what the DAC cancels. An imbalance within half a step inside either end also raises CALSAT, although its residual is still within half a step.

The ports of `sar` and the pins that carry them are listed below.

| port | pin of `bobrec` | direction | description |
|---|---|---|---|
| `dac[5:0]` | (LDP5 to LDP0, internal) | output | INP side code, the calibrated code once READY is high |
| `dac_n[5:0]` | (LDN5 to LDN0, internal) | output | INN side code, one below `dac` during the search, equal to it otherwise |
| `ready` | READY | output | high once a calibration has ended |
| `calsat` | CALSAT | output | high with READY when the calibration ended on code 0 or 63 |
| `range_sel` | (LRSEL, internal) | output | the synchronised RANGE |
| `strobe_en` | (LSEN, internal) | output | high during the six decisions |

The d_cosim wrapper `sar_cosim` has the input vector {clk, rst_n, range_in, cmp} and the output vector {dac, dac_n, ready, calsat, range_sel, strobe_en}, 16 bits, read highest bit first by the node lists of `bobrec`. CALSAT leaves the front end through two inverters sized as READY's driver and carries a 0.2 pF board load. The DAC netlist holds two subcircuits, `capdac_split` with a code for each side, which the front end uses, and `capdac`, which drives both sides from one code for the block benches.

## 3 Testbench around the model

`bench/sar_model_tb.sv` runs three copies of `sar`, each closing the loop through its own `frontend_model`, in Verilator (`scripts/logic_model.py`, seed 1517). The copies share the clocks, RST_N and RANGE and each has its own imbalance, drawn uniformly over the DAC's span of +-0.593 pF. The comparator offset differs from copy to copy, as the following table shows.

| copy | VOS_CMP_MV |
|---|---|
| 0 | 0 |
| 1 | +5 |
| 2 | -5 |

CLK is high for 50 ns (phi2) and the model decides when it falls. The logic clock rises 12 ns later and falls 0.6 ns after the next CLK edge. The cases are:
- a first release away from the clock edges, and releases 10 ps before and 10 ps after a logic edge;
- RANGE held high through reset;
- a change of RANGE early in the post-reset wait, on its last edge and one edge after it;
- a change of RANGE in the 2-cycle range wait and one after two decisions of a search;
- reset asserted after three decisions of a search;
- 240 searches with new imbalances, started by a change of RANGE or, one in four, by a reset whose release falls at a random time in the cycle, 10 ps after an edge or 10 ps before one, with RANGE changed in reset half of the time;
- after them, six searches started by a change of RANGE with each copy's imbalance placed at a given level, its own offset included: beyond either end of the range, within half a step inside either end (levels 62.55 to 62.9 and 0.05 to 0.45 in steps) and just inside them (levels 61.8 to 62.45 and 0.55 to 1.2).

Each sample, taken 2 ns after CLK rises, is held to the edges that follow from the last event. READY must stay low until edge 24 after a reset release (16 cycles after the logic sees the release and 6 decisions) or until 8 edges after a change of RANGE is seen, and must then be high. strobe_en must be high for exactly the six decisions, and both codes must sit at midscale from the event to the first decision, so every change of RANGE is shown to drop READY and restart the search. During the decisions `dac_n` must be one below `dac`, and after READY equal to it. CALSAT must equal READY and a code of 0 or 63 at every sample. In reset every output holds its reset value, checked 1 ns after RST_N falls. When READY rises, range_sel must equal RANGE and the code must be the ideal code, the code whose level 2 (2 D - 63) Cu lies nearest the imbalance plus every offset of the model referred to it, within the range. A code next to the ideal is accepted only when the imbalance lies within 1 % of a step of a decision threshold, where the model's finite gain and settling may tip the decision. The model's design values (Cu, VEXC, Cf, the summing node and the offsets) are read from the model instance, so the ideal follows them.

The random cases keep their count and seed. The last run gave 55776 checks and no failure, with 34 searches ending at either end of the range. A copy whose search truncates (both sides on one code throughout) failed 5015 checks, 380 of them on the code, and a copy whose CALSAT saw code 63 alone failed 92.

The directed Icarus testbench (`bench/sar_tb.sv`, `scripts/logic_bench.py`) places a target in hundredths of a step against a behavioural DAC whose level is the mean of the two codes. Its targets include -9 and 70 steps (beyond the range), 0.5 and 62.51 steps (rounding to a rail) and 0.51 and 62.49 steps (just inside). It checks the rounded code, a residual within half a step away from the rails, CALSAT at every edge, its drop on reset and on a change of RANGE, and the wrapper's bit order. The last run gave 3089 checks and no failure.

## 4 Reset test

The Icarus reset test (`bench/sar_reset_tb.sv`) counts every output bit that is ever unknown or floating. It samples in reset with RANGE and the comparator decision unknown, after every edge of a search that follows a release away from the clock edges, and again after releases 10 ps before and 10 ps after a rising edge, with the decision toggled so that every DAC bit of both sides is written. It counts all 16 output bits, CALSAT included. The last run gave `reset_unknowns = 0`.

## 5 Planted fault

`tests/faults/sar_short_wait.patch` loads the post-reset wait counter with 15 in place of 16. It was made again against the rounding search. Applied to a copy of the tree, the `logic` bench of the schematic configuration printed 989 failures out of 55776 checks (READY, strobe_en and the INN code a cycle early after every reset) and `reset_unknowns = 0`.

## 6 Results on the circuit

The figures below come from the schematic configuration (the core's schematic in place of its extracted netlist), one bench and one corner a run, with nominal devices. The analog core was that of commit 537e2bb, before the present input correction and output common-mode loop; the record of the benches outside CI and the CI run of 72d645b hold the present design (`calrange` at the fast corner: 3.8 mV residual for 0.45 pF, CALSAT high for 0.60 pF). The truncating figures come from a copy of the same tree whose INN code follows the INP code throughout.

| bench | corner | figure | rounding | truncating | budget |
|---|---|---|---|---|---|
| logic | one corner | failures, reset_unknowns | 0, 0 | | 0, 0 |
| flow | slow, fast | violations | 0 | | 0 |
| flow | slow | worst slack (hold, `range_meta` to `range_sync`) | 0.276 ns | | at least 0 |
| flow | fast | worst slack (hold, same path) | 0.117 ns | | at least 0 |
| model | typical | error_mv | 0.301 mV | | at most 2 mV |
| convert | typical | offset_after_mv | 6.57 mV | 6.70 mV | at most 30 mV |
| convert | typical | READY after reset, after the range change | 2.565 us, 4.065 us | 2.565 us, 4.065 us | |
| capdac | typical | half_step_ff (INN side one code below) | 9.42 fF (2 Cu) | | |
| calrange | fast | span_pf | 0.538 pF | | |
| calrange | fast | residual at rest, +0.45 and -0.45 pF | -1.62 mV, +1.62 mV | +13.69 mV, +1.45 mV | |
| calrange | fast | residual at rest, +0.60 and -0.60 pF | +55.9 mV, -55.9 mV | +56.1 mV, -56.1 mV | |
| calrange | fast | CALSAT for +0.45, -0.45, +0.60, -0.60 pF | 0, 0, 1, 1 | | |
| calrange | fast | calsat_errors | 0 | | 0 |

The flow placed 207 cells (114 before) at 33 % utilization. The worst setup slack is 2.51 ns at the slow corner and 3.40 ns at the fast one, from `cmp` to `dac_n[4]`, through the decrement that forms the INN trial code.

The rest imbalance of `convert` (0.3 pF) lies 0.43 of a step above code 47 at the typical corner, under half a step, so the rounding search ends on the same code and the figure barely moves. The datasheet's 6.944 mV for the truncating search comes from the extracted core, and on the schematic the truncating copy gave 6.70 mV. At the fast corner +0.45 pF lies 0.86 of a step above code 57, where the truncating copy left 13.69 mV and the rounding search ends on code 58 with -1.62 mV. Beyond the span the residual is the imbalance less the span, as before, and CALSAT reports it.

`calrange` runs four calibrations from reset in one transient of 11.15 us, each released 231 ns into its 2.8 us slot, with the sensor state changed in the phi1 before the reset. Its span comes from one DAC unit in the same deck, so the expected CALSAT follows the corner. A case whose READY is not high at its sample, or did not fall between cases, counts as four errors. One run at the fast corner took about 16 minutes of CPU time, nearly all of it in the four 16-cycle waits and searches.

## 7 Failures met

1. The first build of the synchroniser failed Verilator's lint (SYNCASYNCNET). The RANGE synchroniser was made sensitive to the internal reset but still tested RST_N in its body. It now tests the internal reset.
2. Verilator would not build the model testbench, because a delay taken from a task argument can be zero as far as it can tell (ZERODLY). The testbench never uses a zero delay, so it is built with `--no-sched-zero-delay`.
3. Verilator starts every flop at zero, and RST_N, low from time zero, has no falling edge, so the outputs read 000000 until the first clock edge resets them. The model testbench therefore leaves the outputs before the first logic edge unchecked.
4. The directed testbench printed failure times in picoseconds under a "ns" label. It now sets its time format.
5. The d_cosim smoke test (`tests/test_cosim.py`) still expects the search to start on the 16th edge after the release. With the synchroniser the code, strobe_en and READY move two edges later (the code 32 for 17 samples, strobe_en high on samples 17 to 22, READY from sample 23), while the range change later in that run is unchanged. Run with those edge counts on a copy of the tree, the test passed.
6. A half step from bit 0 alone, as first planned, cannot round (section 2.1). Every bit of the two sides is now driven separately.
7. The model bench stopped on its first run with the split DAC (`unknown subckt capdac_split`). The sign-off cell netlist of `capdac` holds only the subcircuit named after the cell, so the front-end deck of `scripts/model_bench.py` now includes the project's DAC netlist before the front end, and ngspice ignores its repeated subcircuits. This holds while the DAC is schematic only.
8. The first `calrange` deck compared vectors with `>` and `<` in `let`, which the ngspice control language reads as output redirection. A toy deck showed it before the run ended, and the deck now uses `gt`, `lt`, `ne` and `and`.
9. The DAC unit's capacitance taken by `meas integ` over its 1 V ramp read 1 % high on a toy deck (0.542 pF of span against 0.537 pF). The average current over the ramp reads it exactly and is used.
10. The schematic configuration that drops the whole `[[cell]]` block of the core leaves `ota_core` without `rfc_ota`, and signoff refused to run. The configuration used here keeps the block's schematic list and drops only its layout, parasitics and extracted netlist.

## 8 Open items

The benches missed the following before this change, and some still do.
- The model testbench accepted any code within one step of the ideal and the directed testbench a residual from zero to one step, so neither could tell a rounding search from a truncating one. Both now hold the rounded code.
- No transistor-level bench checks CALSAT after a change of RANGE or in `startup`. `calrange` covers calibrations from reset, and the logic benches cover the rest.
- The calibration records of `scripts/model_records.py` judged codes against a truncating ideal. They now take the rounded code as ideal (the note on the model, section 5).
- `startup` was not run with this change. READY's edges are unchanged, and `convert` gave the same READY times as the truncating copy.
