# Logic flow

The SAR logic (top module `sar`) is taken from RTL to a routed block by the stock OpenROAD-flow-scripts on ihp-sg13g2. `scripts/flow.py` runs the flow with `flow/config.mk` in a fresh run folder (`build/flow`, or `flow` under the bench's folder when signoff runs it), checks the final block for routing and antenna violations, and times it with OpenSTA once for each corner. `make flow` and the bench `flow` of the front end's sign-off configuration both call it, with `NUM_CORES` taken from the environment (2 by default).

## 1 Constraints

The logic clock `ph1` on port `clk` has a period of 100 ns. Every figure is taken on the routed netlist with the flow's extracted parasitics, the clock propagated and derates of 0.95 early and 1.05 late. The port constraints are listed below.

| Port | Constraint | Reason |
|---|---|---|
| `cmp` | input delay 88 ns min, 96 ns max | the strobe fires 88 ns after the PH1 edge and `cmp` settles within 8 ns |
| `dac[5:0]`, `ready`, `range_sel`, `strobe_en` | output delay 70 ns max, 0 ns min | the outputs must settle within 30 ns of the PH1 edge |
| `rst_n`, `range_in` | 5 ns max delay from the port, no hold check | asynchronous, each through a synchroniser in the RTL |

Inputs are driven by `sg13g2_buf_4` and outputs carry 10 fF.

## 2 Flow settings

The flow needed the following settings beyond the platform's defaults.

| Setting | Value | Reason |
|---|---|---|
| `DIE_AREA`, `CORE_AREA` | 140 um square, 100 um core | the platform's power ring needs a core of 100 um with 20 um around it |
| `CORNERS` | `slow fast` | the flow otherwise repairs the typical corner alone |
| `HOLD_SLACK_MARGIN` | 0.1 ns | a hold margin for the repair, which sign-off's derates use up in part |
| `CTS_CLUSTER_SIZE` | 8 | Liberty limits every net to a fanout of 8, clock nets included |
| `CTS_BUF_DISTANCE` | 100 um | the same limit at the root of the tree |
| `FILL_CELLS` | `sg13g2_fill_1` to `sg13g2_fill_8` | the platform's list adds decap cells, which break rule M1.b of the kit's DRC deck |

The script sets `TMPDIR=/tmp` for the flow because Yosys's abc can hang where TMPDIR is long.

## 3 Failures met

### 3.1 Asynchronous inputs unconstrained

With only `set_max_delay -from` on `rst_n` and `range_in`, `check_setup` reported both ports without an input delay and `range_meta/D` as an unconstrained endpoint. Both ports now have an input delay of 0 ns to `ph1`, which the 5 ns max delay with `-ignore_clock_latency` overrides for setup and recovery, and their hold checks are removed with `set_false_path -hold`. `check_setup` is then clean at both corners.

### 3.2 Unannotated drivers from the clock tree

A trial run on a copy of the RTL with a two-flop reset synchroniser stopped with drivers reported as unannotated. These were the clock tree's dummy loads (`clkload0`, `clkload1`), inverters whose outputs drive no net, so the SPEF has nothing for them. `flow/corner_sta.tcl` now counts only unannotated drivers that sit on a net, and the script fails if any does or if a driver is partly annotated. That trial then gave 0 violations and slacks of 0.272 ns (slow) and 0.115 ns (fast).

### 3.3 Routing report empty when clean

The router writes `5_route_drc.rpt` and `drt_antennas.log` as empty files when routing is clean, so a missing check and a clean one look alike, and the fill cells are placed after detailed routing. The script therefore runs `flow/final_check.tcl` on `6_final.odb`: the router's own DRC check (`drt::check_drc`) and `check_antennas`, followed by a completion line. The violations figure is the number of DRC markers plus the antenna net violations, and is only read once the completion line is in the log. A check with a cell moved by 0.5 um gave Metal1 short, spacing and minimum-area markers, so the check does see the final block.

## 4 Results

The last run was started from the project's root with the following command.

    NUM_CORES=2 signoff sim signoff/bobrec.toml flow --out build/flow_check

It took 1 min 12 s of wall time. The block holds 114 cells and 618 fill cells, at 20 % utilization. The figures are listed below.

| Figure | Value | Worst path |
|---|---|---|
| violations | 0 | |
| slow_slack_ns | 0.293 | hold, `range_meta` to `range_sync` |
| fast_slack_ns | 0.124 | hold, `range_meta` to `range_sync` |

The worst setup slack is 3.49 ns at the slow corner and 3.80 ns at the fast one, from `cmp` to `dac[2]`. The outputs settle with 29.1 ns of slack against the 30 ns budget at the slow corner.

That run had the SAR before its reset synchroniser. With the synchroniser, the CI run of commit 1894dd0 gave 0 violations, 0.269 ns at the slow corner and 0.114 ns at the fast one.

One RC set is extracted, as the platform's rules hold a single model. The corners therefore differ by their Liberty and the derates only.
