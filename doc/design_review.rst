.. ----------------------------------------------------------------------------
.. design_review.rst    plan review findings and their coverage
.. ----------------------------------------------------------------------------

Bobrec plan review
==================

1 Findings of the first review
------------------------------

The plan was read by reviewers who had no part in it, working concrete cases
through it by hand. Each finding below was fixed in the plan before any
circuit was drawn. The table gives the failing case, its severity, the fix and
the bench or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Switched feedback units cut only at the summing node hang from the
       outputs in the 0.5 pF range, so the load is 3.5 pF and settling takes
       41 to 43 ns at the slow corner.
     - serious
     - Series switches at both plates, parked inner plate on VCMI and outer
       plate on VCMO, output switch under 150 ohm at the cold corner.
     - ``settle`` and ``loop`` with the parked units present in range 0;
       ``loop`` in range 1; ``switches`` at the cold corner.
   * - 2
     - An inductor servo from output to input biases the PMOS inputs at VCMO,
       where the tail has no headroom at the cold corner.
     - serious
     - The open-loop servo carries a VCMO - VCMI level shift, and closed-loop
       benches set summing and control nodes through 1 GH inductors.
     - ``ota_ac``, ``loop``, ``cmloop`` and ``noise`` print ``vcm_in_v``.
   * - 3
     - Minimum-length switches passing 0.57 V at 1.14 V and -40 C are off on
       both sides.
     - serious
     - Every switch at a mid-rail level has long channels and at least
       0.15 V of overdrive at the cold corner.
     - ``switches`` at the cold corner; ``settle`` and ``convert`` at the
       cold corner.
   * - 4
     - After a supply ramp the CMFB control node sits near VDD, so the
       outputs start at ground and the first calibration sees a dead
       amplifier.
     - serious
     - While RST_N is low the control node is held at VBCM. The outputs are
       left free, because the planned hold on VCMO moved the VCMO divider by
       0.4 V, and the CMFB recovers within about five cycles after reset.
     - ``startup`` at every corner (``ready_us``, ``vocm_error_mv``,
       ``first_offset_mv``); ``cmreset`` at every corner.
   * - 5
     - The comparator is still integrating when the outputs are reset, so
       later bits take stale decisions.
     - serious
     - Nothing moves the outputs until phi1, 8 to 20 ns after the strobe.
       The logic is clocked by phi1, and the comparator must decide within
       8 ns at the cold corner with 1 mV of input.
     - ``comparator`` at the cold corner; ``clockgen`` at every corner;
       ``convert`` (``offset_after_mv``) at the cold corner.
   * - 6
     - Long mirror channels put the doublet below the 2 pF range's
       crossover.
     - moderate
     - M3a and M3b near 0.3 um; gain from long cascodes and sources.
     - ``cmloop`` prints ``doublet_hz`` (2.0 GHz to 2.7 GHz in the CI run
       of commit cd0b353); ``ota_ac`` at the slow corner.
   * - 7
     - The truncating search leaves up to one whole DAC step, and the unit
       capacitor was 7 % large.
     - moderate
     - The budget takes a full step and a comparator offset under 3 mV rms.
       The unit was later raised again (case 4 of the second review).
     - ``convert`` (``offset_after_mv``, 16 samples); ``comparator``
       (``offset_mv``).
   * - 8
     - The noise excess factor of the recycling mirrors was counted too low.
     - moderate
     - Mirrors and PMOS sources run at low gm/ID; the budget uses n near 4.5.
     - ``noise`` at every corner.
   * - 9
     - A planted fault aimed at a row with mismatch samples pushes CI past
       its limit.
     - moderate
     - Faults aim at short benches; the wait after a range change is two
       cycles.
     - The CI run's time, 23 minutes on 8 cores for commit cd0b353. The
       circuit fault aims at ``dc_gain`` (``ota_ac``) and the layout fault at
       LVS.
   * - 10
     - The first calibration ran before VEXC had settled behind its board
       filter.
     - moderate
     - VEXC behind 1 ohm and 100 nF, and a 16-cycle wait after reset.
     - ``startup``, which prints the offset after the first calibration.
   * - 11
     - Returning the excitation when phi2 falls collapses the outputs while
       the comparator decides.
     - minor
     - The excitation drivers open on phi2 and return only on phi1.
     - ``convert`` at every corner.

2 Cases of the second review
----------------------------

A second reading of the plan raised four more cases. Each was checked with
the shortest run that shows it, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - At a MIM corner the reference capacitors differ from the bench sensor,
       so each phi2 puts common-mode charge on the summing nodes. Only the
       output common mode is regulated, so the input common mode moves by
       about 20 mV in the 0.5 pF range and 14 mV in the 2 pF range, and the
       gain ratio errs by about 1 %.
     - serious
     - Still open. Section 3 gives the runs.
     - ``convert`` (``ratio_error_pct``, ``input_cm_shift_r0_mv``) at every
       corner; listed in the pending list.
   * - 2
     - Phase margin and settling are judged on the schematic core, while the
       specification binds them to the extracted core.
     - serious
     - Not built yet. The core is not drawn, so there is no extracted
       netlist. When it is, ``loop`` and ``settle`` will include the
       extracted ``ota_core`` and their rows go into its own configuration.
     - Listed as open in the pending list.
   * - 3
     - With RANGE held at 1 through reset, a stored range that resets to 0
       sees a false change on the first clock and starts the 2-cycle wait,
       so the search runs before the CMFB and references settle.
     - serious
     - Fixed. The post-reset wait counts 16 cycles from reset release
       whatever RANGE does, and the stored range follows the pin during it.
     - ``sar_tb`` (reset with RANGE at 1, a change during the wait);
       ``settle`` in range 1 holds RANGE high through reset.
   * - 4
     - With a 3.97 fF unit the DAC spans only +-0.45 pF at the fast MIM
       corner, so a 0.5 pF rest imbalance is not cancelled.
     - serious
     - Fixed. The unit is 4.71 fF (1.72 um square), which spans +-0.59 pF
       nominal and +-0.53 pF at the fast corner, with a 15 mV step in the
       0.5 pF range.
     - ``capdac`` at the fast corner (``span_neg_pf``, ``span_pos_pf``).

3 Input common mode at the MIM corners
--------------------------------------

Case 1 of the second review was checked with ``convert``, which prints the
shift of the summing nodes' common mode from VCMI late in phi2 with the sensor
at rest (``input_cm_shift_r0_mv``, ``input_cm_shift_r1_mv``). The column
before the rework comes from single ``convert`` runs made while the output
common mode was still 40 to 57 mV high and moved by up to 12 mV between
phases. The other columns come from ``signoff run signoff/bobrec.toml`` after
the rework. All are schematic runs with nominal devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift, 0.5 pF range
     - Shift, 2 pF range
     - ``ratio_error_pct`` before the rework
     - ``ratio_error_pct`` after it
   * - typical
     - 0.8 mV
     - 1.1 mV
     - 0.74
     - 0.46
   * - slow (MIM 10 % high)
     - -18.3 mV
     - -13.8 mV
     - 0.00
     - 0.09
   * - cold (MIM 10 % high)
     - -18.5 mV
     - -14.2 mV
     - 0.80
     - 0.04
   * - fast (MIM 10 % low)
     - 22.3 mV
     - 18.1 mV
     - 1.06
     - 0.96

The case holds. At the fast corner the references carry 10 % less charge than
the bench sensor, and the summing nodes rise by about 20 mV, close to the
19.8 mV and 13.7 mV that the case worked out by hand. The output common
mode's movement between phases reaches the summing nodes through the
feedback capacitors by the same path, four times more strongly in the 2 pF
range, which explains the rest of the ratio error. After the CMFB rework the
ratio was met at every corner, but only by 0.04 % at the fast corner, with no
mismatch sampled there. The input common-mode feedback that closes the case
is finding 13 of the next section.

4 Findings of the review of the first cut
-----------------------------------------

The first cut and then the common-mode change were read again, with
``settle`` run at the slow corner and the common modes saved. Findings 12 to
14 and 16 to 20 are one piece of work, the common mode, and its budget is
that of the architecture, section 5.3. Finding 15 concerns the logic. The
figures in the table come from the CI run of commit cd0b353 on the extracted
core at the four corners with nominal devices, unless the table says
otherwise. Findings 21 to 32 (section 6) changed these fixes again: the
correction now moves once a cycle and the output common-mode loop controls a
current referenced to VSS. Section 5 gives the budget figure by figure for
the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Settling sat on a common-mode tail: 0.080 % at 40 ns in the 2 pF range
       at the slow corner, and 65.4 ns at ff, 1.14 V and 105 C.
     - serious
     - Double-sampled ``sc_cmfb`` with 4 um top switches, shorter M9 and M10,
       and ``icmfb``. The error 40 ns into phi2 is 0.024 % or less at every
       corner, and the 0.1 % settling takes 17.9 to 31.5 ns (0.5 pF range)
       and 21.2 to 33.1 ns (2 pF range), and at most 33.1 ns at the
       crossings.
     - ``settle`` (``rangeN_error_40ns_pct``, ``rangeN_ocm_40ns_mv``,
       ``rangeN_icm_40ns_mv``); ``cmstep`` (``ocm_6``, ``ocm_12``,
       ``ocm_40``, ``creep_50``); the crossing run.
   * - 13
     - The gain ratio held by 0.04 % at the fast corner.
     - serious
     - ``icmfb`` in ``ota_core``: two 0.5 pF capacitors from one node VIC,
       stepped in phi2 by a learned voltage from a preamplifier, a sampled
       window and an integrator. The ratio error is 0.36 % or less at the
       four corners, 0.40 % in the worst of 16 mismatch samples at the
       typical corner and 0.27 % at the fast corner. One of 16 samples at
       the cold corner read 1.42 %, and the crossing slow_bcs 1.22 %, with
       the low output's cascode in triode at full swing. With VCMO following
       the folding nodes they read 0.318 % (worst of 16 at cold) and
       0.385 % (mismatch and crossing records of commit a32b39d). On the
       circuits of commit 2c9535c the worst of 16 samples reads 0.312 % at
       the fast corner and 0.199 % at the cold corner (mismatch record).
     - ``convert`` at every corner (``ratio_error_pct``,
       ``input_cm_shift_rN_mv``); ``make mismatch`` at the fast and cold
       corners, recorded in the mismatch record.
   * - 14
     - A sample depended on the cycle before it.
     - moderate
     - The output short of phi1 three times wider; at the slow and cold
       corners it had left 0.6 % of each sample in the next. The alternating
       case now differs from the static one by 0.044 % of full scale or
       less.
     - ``convert`` (``alternating_error_pct``, ``from_rest_error_pct``).
   * - 15
     - The SAR left reset asynchronously.
     - moderate
     - Reset asserted at once and released through two flops of the logic
       clock, whose output resets every other flop; the wait counts from
       that release, so READY comes about 2.4 us after the pin's release.
     - The Icarus reset test (``logic.reset_unknowns``) with releases 10 ps
       before and after a clock edge; the Verilator testbench around the
       model (``logic.failures``) with releases at random points, 10 ps from
       an edge among them.
   * - 16
     - The output common mode moved with full swing in steady state.
     - serious
     - Two refresh banks that take turns, and sense switches with five
       times more PMOS than NMOS width against the strobe's kick. On the
       schematic this met the budget at the typical, slow and fast corners;
       on the extracted core the 2 pF range misses its 0.4 mV at every
       corner (0.51 mV to 1.24 mV), which stands in the pending list.
     - ``cmstep`` (``ocm_phase_swing_rN_mv``); ``convert``
       (``alternating_error_pct``).
   * - 17
     - The common-mode tail came from a second, slower mode.
     - moderate
     - The narrow 1 um top switches of ``sc_cmfb`` were the slow mode; 4 um
       switches and the double sampling leave 0.22 mV or less 40 ns into
       phi2 against the final value, at the corners and the crossings.
     - ``cmstep`` (``ocm_fs_40_rN_mv``, ``creep_50_rN_mv``).
   * - 18
     - The input correction would learn the comparator's kickback.
     - moderate
     - The window PHS samples 21 ns to 32 ns after the clock rises at the
       typical corner, before the strobe, and the integrator takes the held
       sample.
     - ``startup`` (``input_cm_ready_mv``); ``convert``
       (``input_cm_ready_rN_mv``).
   * - 19
     - The correction range was sized at nominal capacitance.
     - moderate
     - Cic is 0.5 pF and VL spans about 0.1 V to 0.5 V; at the fast corner,
       with the references and Cic 10 % small, VL settles at 0.11 V on the
       extracted core. At the crossing slow_bcs it reaches 0.05 V, the
       bottom of its range.
     - ``cmstep`` (``vl_rN_v``) and ``convert`` at the fast corner.
   * - 20
     - A held correction would drift away on leakage.
     - serious
     - The integrator updates every cycle, twice as fast while READY is
       low, and never holds a value for longer than a cycle.
     - ``convert`` (``input_cm_ready_rN_mv``, ``input_cm_end_mv``).

5 The common-mode budget as built
---------------------------------

The budget of the architecture, section 5.3, is given below figure by figure
on the extracted core with nominal devices, for the design as it now stands.
The ``settle`` and ``convert`` figures come from the CI run of commit
04770d1, the ``cmstep`` figures from ``signoff sim signoff/bobrec.toml
cmstep`` at each corner on the same design, and the ``memory`` and
``clockstop`` figures from ``make records`` (the record of the benches
outside CI). Each cell gives the 0.5 pF range, then the 2 pF range. A figure
outside its budget is marked in bold.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Quantity (bench, figure), budget
     - typical
     - slow
     - cold
     - fast
   * - Output common mode in phi2 at full scale against phi1, the part that
       moves with swing (``cmstep``, ``ocm_phase_swing_rN_mv``), 1 mV and
       0.4 mV
     - **-1.25**, **-0.53**
     - **-1.95**, **-0.87**
     - -0.84, -0.21
     - -0.93, -0.40
   * - Output common mode 40 ns into phi2 against its final value
       (``cmstep``, ``ocm_fs_40_rN_mv``), 1 mV and 0.4 mV
     - -0.02, 0.20
     - -0.12, **0.46**
     - 0.01, 0.11
     - -0.05, -0.06
   * - Summing nodes' change from their reset level late in phi2, at rest
       and at full scale (``convert``, ``input_cm_rest_rN_mv``,
       ``input_cm_full_rN_mv``), 1 mV
     - **-1.54**, **-1.59**; **-1.52**, **-1.40**
     - **-5.64**, **-4.79**; **-5.76**, **-4.53**
     - **-2.75**, **-1.78**; **-2.82**, **-1.88**
     - **2.76**, **1.75**; **2.81**, **2.02**
   * - Differential error 40 ns into phi2 (``settle``,
       ``rangeN_error_40ns_pct``), 0.05 %
     - 0.014, -0.003
     - 0.001, **-0.052**
     - 0.019, -0.003
     - 0.015, 0.025
   * - Largest step of the error after it first enters the 0.1 % band
       (``settle``, ``rangeN_kink_pct``), 0.01 %
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0.0004
   * - A full-scale sample after its opposite against its static value,
       worst range (``memory``, ``alternating_error_pct``), 0.05 %
     - **0.087**
     - **0.126**
     - **0.169**
     - **0.068**
   * - A sample after the clock stood still 2 us in phi2, then in phi1
       (``clockstop``, ``phi2_error_pct``, ``phi1_error_pct``), 0.05 %
     - -0.005, **0.081**
     - -0.005, **0.076**
     - 0.004, **0.097**
     - -0.004, **0.103**

The summing nodes miss their 1 mV at every corner. The correction's loop
settles where its sample equals the integrator's virtual ground, so the
integrator's own offset and the charge of the switches on its held nodes
stand as the error; the integrator on 4 um channels took the slow corner from
-8.3 mV to -5.6 mV, and the extracted wiring of the held nodes adds about
1 mV. Its effect on the gain is common to both ranges, which the gain-ratio
rows measure, and those are met at the four corners and over 16 samples.
The output common mode's swing part misses at the typical and slow corners in
both ranges. The
``cmstep`` summing-node figures compare with VCMI at the moment of the
sample, which finding 31 showed to be the wrong reference, so the table takes
the summing nodes from ``convert`` against their reset level instead.

6 Findings of the review of the built front end and of the plan change
-----------------------------------------------------------------------

The built front end was run on cases that its benches did not hold (a clock
that stands still, supply steps within a phase, calibrations at the edge of
the DAC's span), and the plan's answer was read again. Findings 21 to 25 came
from those runs, 26 to 30 from the reading of the answer, and 31 and 32 from
further runs. The figures in the table name their run; the records outside
CI are in the record of the benches outside CI, made by ``make records``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The input correction integrated a held sample continuously, so a
       clock held 2 us in phi2 ran its learned voltage down by 6.7 mV and
       moved the next samples by up to 0.26 % of full scale.
     - serious
     - ``icmfb`` moves its learned voltage VL once a cycle by a charge
       transfer from a sampled error on a one-shot (PHU, about 6 ns from the
       rise of phi1e), and nothing reaches VL between pulses. The pulse is
       skipped after a cycle in which the search tried a bit.
     - ``clockstop`` (``phi2_error_pct``, ``phi1_error_pct``) and ``memory``
       (``alternating_error_pct``, ``from_rest_error_pct``), in the record.
   * - 22
     - The hold and window switches of the correction changed state about
       21 ns into phi2, while the output still settled.
     - moderate
     - VIC has no hold switch. The sample of the summing nodes is taken
       through the whole of phi2 and cut when the clock falls, and no switch
       on the correction's path moves between the start of phi2 and the
       strobe.
     - ``settle`` (``range0_kink_pct``, ``range1_kink_pct``), in CI.
   * - 23
     - A 50 mV supply step within phi2 moved the held output by 5.8 mV at
       full scale in the 0.5 pF range.
     - serious
     - The output common-mode loop controls a current referenced to VSS
       (finding 26), and VCMI, VICR, VCMR and VCMO come from VEXC or the
       folding-node replica.
     - ``supply`` (``fs_move_mv``, ``rest_move_mv``), in the record.
   * - 24
     - A calibration that ended at the end of the DAC's span was silent.
     - moderate
     - The pin CALSAT rises with READY when the search ended at code 0 or
       63, and falls when a new calibration starts.
     - The logic benches (cases beyond, on and just inside both ends);
       ``calrange`` (``calsat_errors``), in the record.
   * - 25
     - The search truncated, so its residual lay anywhere within one step.
     - minor
     - Each side of the DAC takes its own code, and while a bit is tried the
       INN side sits one code below the INP side, so every decision is taken
       half a step below its trial level and the residual lies within half a
       step.
     - The logic benches (the rounded code exactly); ``convert``
       (``offset_after_mv``); ``calrange``.
   * - 26
     - The output common mode followed the supply through its own loop,
       because M9 and M10 hung from VDD with their gates on the floating
       control node.
     - serious
     - VCMFB drives an NMOS pair against VCMR with a tail from the bias
       replica (VBT), and the pair's other side is a PMOS diode mirrored
       1:8 into M9 and M10. A rising VCMFB lowers the pull-up current, so
       the loop keeps its sign; a plain NMOS into a PMOS diode would not.
     - ``supply`` in both ranges; ``cmloop`` (``pm_deg``) in CI.
   * - 27
     - Restarting the correction at every calibration would undo a range
       change.
     - serious
     - VL returns to VICR (zero correction) on reset only, and a change of
       range keeps it.
     - ``convert`` (gain ratio after the range change), in CI.
   * - 28
     - The correction's range was sized for one sign of the static charge.
     - serious
     - VL starts from VICR and moves either way. The step follows VL
       within 5 % up to +0.150 V at the cold corner and +0.157 V at the slow
       corner, the side that the references' static charge needs there,
       against 0.2 V, and down past -0.3 V; this stands in the pending
       list.
     - ``icmrange`` (``range_up_v``, ``range_down_v``), in the record.
   * - 29
     - The CI budget of 180 CPU minutes could not come from small savings.
     - serious
     - ``convert`` keeps one calibration, one range change and the
       full-scale points; the memory cases moved to ``memory``, outside CI;
       the feedback-unit fault is caught by the ``feedback`` bench and the
       row ``feedback_balance``; the long decks read their settled samples at
       the default tolerance.
     - The CPU minutes that ``.ci/run`` prints; the note on the CI time.
   * - 30
     - A 50 mV step at the end corners left the supply range.
     - moderate
     - The supply bench steps inward: +50 mV at 1.14 V, -50 mV at 1.26 V,
       both ways at the typical corner.
     - ``supply``.
   * - 31
     - The correction compared the summing nodes with VCMI at the moment of
       its sample, and VCMI moves by 17 mV within every cycle.
     - serious
     - The summing nodes' common mode is held on VR through phi1 and the
       preamplifier compares them with VR; a correlated double sample
       removes the preamplifier's offset.
     - ``settle`` and ``memory`` print the summing nodes' change from the
       end of phi1 (``icm_*``); ``convert`` prints it at rest and full
       scale.
   * - 32
     - Leakage walks the output common-mode control node through a long
       clock stop.
     - moderate
     - Not fixed. The loop holds VCMFB where the currents balance, so a path
       from VCMFB to VBCM does not bound the walk; a DC reference for the
       output common mode itself is needed. The longest stop after which
       the first sample stays within 0.05 % is not yet measured.
     - ``clockstop`` (``phi1_error_pct``), in the record; the longest stop
       is not yet measured and stands in the pending list (``clock_stop``).
