# SAR reset and logic testbenches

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

## 2 Testbench around the model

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
- 240 searches with new imbalances, started by a change of RANGE or, one in four, by a reset whose release falls at a random time in the cycle, 10 ps after an edge or 10 ps before one, with RANGE changed in reset half of the time.

Each sample, taken 2 ns after CLK rises, is held to the edges that follow from the last event. READY must stay low until edge 24 after a reset release (16 cycles after the logic sees the release and 6 decisions) or until 8 edges after a change of RANGE is seen, and must then be high. strobe_en must be high for exactly the six decisions, and the code must sit at midscale from the event to the first decision, so every change of RANGE is shown to drop READY and restart the search. In reset every output holds its reset value, checked 1 ns after RST_N falls. When READY rises, range_sel must equal RANGE and the code must lie within one step of the ideal code, the largest code whose DAC level 2 (2 D - 63) Cu lies below the imbalance plus every offset of the model referred to it. The model's design values (Cu, VEXC, Cf, the summing node and the offsets) are read from the model instance, so the ideal follows them.

The last run gave 32904 checks and no failure.

## 3 Reset test

The Icarus reset test (`bench/sar_reset_tb.sv`) counts every output bit that is ever unknown or floating. It samples in reset with RANGE and the comparator decision unknown, after every edge of a search that follows a release away from the clock edges, and again after releases 10 ps before and 10 ps after a rising edge, with the decision toggled so that every DAC bit is written. The last run gave `reset_unknowns = 0`.

## 4 Planted fault

`tests/faults/sar_short_wait.patch` loads the post-reset wait counter with 15 in place of 16. Applied to a copy of the tree, `signoff sim signoff/bobrec.toml logic` printed 592 failures out of 32904 checks (READY and strobe_en a cycle early after every reset) and `reset_unknowns = 0`.

## 5 Failures met

1. The first build of the synchroniser failed Verilator's lint (SYNCASYNCNET). The RANGE synchroniser was made sensitive to the internal reset but still tested RST_N in its body. It now tests the internal reset.
2. Verilator would not build the model testbench, because a delay taken from a task argument can be zero as far as it can tell (ZERODLY). The testbench never uses a zero delay, so it is built with `--no-sched-zero-delay`.
3. Verilator starts every flop at zero, and RST_N, low from time zero, has no falling edge, so the outputs read 000000 until the first clock edge resets them. The model testbench therefore leaves the outputs before the first logic edge unchecked.
4. The directed testbench printed failure times in picoseconds under a "ns" label. It now sets its time format.
5. The d_cosim smoke test (`tests/test_cosim.py`) still expects the search to start on the 16th edge after the release. With the synchroniser the code, strobe_en and READY move two edges later (the code 32 for 17 samples, strobe_en high on samples 17 to 22, READY from sample 23), while the range change later in that run is unchanged. Run with those edge counts on a copy of the tree, the test passed.
