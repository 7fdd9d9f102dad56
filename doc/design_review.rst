Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand against the
specification and the locked limits. No simulation was run for the review itself. Each row below
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Where the covering part is not built yet, the row says so and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold at code 255: a standard-threshold cascode or switch leaves the cascode and source
       margins negative, because pfet_01v8 has a long-channel threshold near 1.16 V cold.
     - high
     - Switches and every cascode are pfet_01v8_lvt. Levels come from the devices bench, and the VBC
       diode is an LVT device so that X tracks the cascode threshold.
     - devices bench at three corners; dc bench at ss_cold printing each CD and every device's
       margin (saturation_margin row).
   * - R2
     - ss_cold: VREG below the folded cascode's output floor, so the loop rails and XR stays above XA.
     - high
     - The reference cascode is LVT in its own n-well tied to XR. The loop bench puts VREG at
       0.497 V at ss_cold, and the sizing rules check that the OTA's output devices stay saturated.
     - dc bench printing VREG; startup bench at every corner (startup_regulation row); the OTA
       block bench releases VREG from either rail.
   * - R3
     - Every corner: a NAND set-reset latch after a PMOS StrongARM reads 1 after every decision,
       so the search ends at code 0 or 31.
     - high
     - NOR set-reset latch; the control logic reads CMP_OUT two cycles after the comparator clock.
     - comparator bench at +-2 mV and +-20 mV, read after reset; trim bench.
   * - R4
     - ff_hot, load -10.8 %: a search started from the reset code 14 leaves bits 3 to 1 untested
       and ends 9.5 % off.
     - medium
     - Reset loads 14 only as the untrimmed code; trim_start loads 10000, and trial k keeps the
       decided bits, sets bit k and clears the bits below it.
     - trim bench at every corner; the logic command bench over every target from below code 0 to
       above code 31 against a round-to-nearest search (failures = 0 in the CI run of ae026c5).
   * - R5
     - Any corner, 10 samples: a 6 um2 cascode gives 8.6 mV of spread at 3.5 sigma, which with
       3 mV of OTA offset breaks the 10 mV drain-difference limit.
     - medium
     - OTA offset at most 2 mV at 3 sigma; 25 um2 of LVT cascode per unit, scaled by weight.
     - drain_difference row with 10 samples, the measurement printing X - XR per segment;
       ``make mismatch_200`` over 200 samples at tt (``doc/records.md``: largest 5.09 mV, sigma
       0.75 mV).
   * - R6
     - Model bench at ss_cold without regulation: XR moves 20 to 50 mV from XA and unit currents
       0.1 to 0.4 % off, up to 1 LSB at full scale.
     - medium
     - The model's block run holds the unit array with the trim array, the OTA and the switch pairs.
     - model bench (``benches/model_blocks.sp``): error_lsb at most 0.081 LSB over the three corners
       in the CI run of ae026c5.
   * - R7
     - Whole run: the plan's per-run caps added to about 170 CPU-minutes.
     - medium
     - The latch clock is gated low during the search; the dc sweep holds each code for 16 ns to
       24 ns in one transient instead of solving 256 operating points. The whole CI run of ae026c5
       took 131.7 CPU-minutes on two cores; single dc, trim and power runs stay over the plan's
       caps, which stands in ``signoff/pending``.
     - per-bench run times recorded in the README.
   * - R8
     - ss_cold, 0 to 255: settling is 18.5 ns from the falling edge that opens the latches but
       43.5 ns from the rising edge that registers the code.
     - low
     - t = 0 is the falling CLK edge; the half-cycle latency is stated with the results.
     - settle bench, timed from the falling edge of the CLK pin.
   * - C1
     - ss, -40 C, 1.62 V with the load 17 % low: trim raises the current to about 1.25 of nominal,
       the source overdrive grows while the fixed IBC keeps VBC in place, so the source margin
       shrinks.
     - medium
     - None needed. The VBC diode is an LVT device fed from IBC, and the margin it leaves holds
       at this crossing once the trim range reaches it (R14).
     - dc and trim benches at that crossing with five mismatch samples, ``make crossings``
       (``doc/records.md``): codes 26 to 27, least saturation margin 87 mV at a unit source,
       full-scale error after trim at most 1.0 %.
   * - C2
     - Cascodes drawn in a row beside the array: a 2 mV threshold gradient across the row adds
       about 1 mV at the end segments, which no schematic or extracted run can show.
     - medium
     - The layout must split the segment and reference cascodes into unit devices placed
       symmetrically about the array's centre, with end dummies, and pair the bit-0 cascode with
       the spare next to the centre.
     - unit_array layout (``doc/unit_array_layout.md``): every cell holds its source unit above its
       own cascode unit, so each segment's cascode has the centroid of its sources, with a ring of
       dummy cells; bit 0 sits beside the spare next to the centre. LVS in
       ``signoff/unit_array.toml`` merges the units to the schematic's widths.
   * - R9
     - ota_polarity planted: with the OTA inputs exchanged VREG rails and XR stays away from XA,
       but the start-up post raised "still moving" before printing, so the fault was an error and
       no catch.
     - high
     - Posts print their figures whenever the simulation ran. A loop that never settles prints
       settled_us as the time to the end of the run. Only a missing or garbled trace exits non-zero.
     - start-up post test with XA - XR held at 0.3 V (prints 300 mV, exits 0); the ota_polarity
       fault caught by startup_regulation in ``signoff run``.
   * - R10
     - Extracted array: Magic lists source and drain in either order, so the measurement lost units
       written source second and read a false overdrive on them.
     - high
     - Roles come from the unordered pair of channel nets, with a PMOS source at the higher
       voltage. VGS and VDS come from node voltages, and the measurement fails unless it finds 255
       units, 16 reference units and a unit drain on each of the 19 segment nets.
     - listing case with a unit and a reference unit written drain for source
       (``tests/cases/listing_array_reversed.txt``); the counts printed by every dc run on the
       extracted array.
   * - R11
     - The whole sign-off run took 212 CPU-minutes on the schematic, 106 minutes on two cores, and
       the extracted array adds devices.
     - high
     - dc bits from plain sources with 16 ns windows, fewer clock cycles per trim trial, only the
       nodes a post reads. See the note on the dc bench's run time.
     - ``.ci/run`` with its CPU-minutes per configuration in the README. What stays over budget is
       listed in ``signoff/pending``.
   * - R12
     - The model's 16 codes 16k + 8 never switch bits 0 to 2, so a model with bits 1 and 2
       exchanged agrees to 0.00 LSB.
     - medium
     - Codes 16k + ((5k + 3) mod 16), both outputs compared, in LSB of the top's own endpoint line.
     - ``tests/test_model_bench.py``: on the parameters that the model bench wrote at tt
       (``tests/cases/model_tt.params``), exchanging the currents of bits 1 and 2 gives an
       error_lsb of 2.0 at the new codes and 0.0 at the old ones. The decoder_order fault (S3 on the
       threshold of S4) gave error_lsb = 16.02 at tt on a patched copy, and is a ``[[fault]]`` of
       ``signoff/nunitsteer.toml`` caught by model_agreement.
   * - R13
     - A model without the half-step cell truncates where the transistors round, so the logic bench
       fails on correct logic at targets near half a step.
     - medium
     - The model has a TRIAL input that removes the half-step current. The model bench takes that
       current from an operating point of the block run with TRIAL high (half_step_ua, 3.62 uA at
       tt).
     - logic bench around the model (``tests/logic/nunitsteer_ctrl_tb.sv``, the logic command
       bench): targets at 0.4, 0.5 and 0.6 of a step above every code, at seven comparator offsets,
       each checked against a round-to-nearest search. A target exactly halfway accepts either
       code.
   * - R14
     - ss, -40 C, 1.62 V with low resistors: the search needed code 31 and stayed 1.25 % short of
       0.5 V before mismatch.
     - medium
     - ITRIM is 31.4 uA x (54 + code) / 64, reset code 10: codes 0 to 31 span 0.84 to 1.33 of
       nominal in steps of 1.56 %, and the half step grows to 0.78 %.
     - dc and trim benches at that crossing with five mismatch samples (codes 26 to 27) and at
       ff, -40 C, 1.98 V with high resistors (code 4), ``make crossings``, recorded in
       ``doc/records.md``.
   * - R15
     - ss_cold, 1 us ramp, rst_n 0.1 us after it, trim_start high: VBC slews from the supply on the
       4 uA of IBC, XA sits at VDD, the OTA drives XR to VDD and VBP collapses; the search stored
       code 24 with trim_done high and the output overshot to 1.45 times its final level.
     - high
     - PD and HOLD from the logic. HOLD keeps VBP at VDD and parks VREG at VSS while the bias comes
       up, a start path in trim_array (eight copies of the VBC diode with their own sink, joined to
       VBC only while HOLD is high) brings VBC up, and the search waits for ready.
     - poweron bench at every corner (poweron_fs_error and poweron_early_strobes rows); startup bench's
       overshoot_pct (startup_overshoot row); the failing run is kept in
       ``doc/design_notes/poweron-dead-reference.md``.
   * - R16
     - A single PD control that both holds the array and stops the bias leaves VBC 5.7 us to come
       down after PD falls, so the search strobes into the same failure.
     - high
     - HOLD is separate from PD: the bias runs while HOLD holds the array, and the bias wait is set
       from the bias-up time that the startup and powerdown benches print with the array held.
     - startup bench (bias_up_us) and powerdown bench (bias_up_us from the drifted power-down state);
       poweron bench at every corner.
   * - R17
     - A trim_start edge inside the wait starts an early search or is lost; power_down during a trial
       leaves the trial code; a SAR that counts in power-down stores stale decisions.
     - medium
     - One request flag set at reset release with trim_start high or on any edge and kept through
       power-down; a search only with ready high; power_down aborts a search and restores the stored
       code, trim_done and trim_saturated, and sets the request again.
     - logic bench: edges in the bias and ready waits, power-down in both waits and at the strobe,
       the edge after it and the decision of every trial, reset during a search (logic_bench row).
   * - R18
     - The half step is a fixed half of a nominal step, so with 9 mV of comparator offset the
       full-scale error reaches 3.47 %.
     - medium
     - Comparator offset at most 5 mV and trim DNL at most 0.5 step, locked as block limits.
     - the trim row on the whole DAC now; the block rows of strongarm_comparator and trim_array come
       with their drawn blocks and stand in ``signoff/pending`` until then.
   * - R19
     - IREF taken from VDD is counted in the power-down current and loses its DC path; the CLK
       buffers and the transparent latches still switch; with IBC off VBC drifts up, so every wake
       repeats R15.
     - medium
     - IREF keeps its diode to VSS in power-down; PD gates CLK at the pin; the input register is
       frozen; the wake runs the same HOLD and waits as the power-on.
     - powerdown bench at every corner, started from the power-down operating point with VBC where
       its diode leaves it and IREF on its own source (pd_current, wake_time, wake_error and
       wake_overshoot rows).
   * - R20
     - The added benches cost about 40 CPU-minutes, near 171 in all.
     - medium
     - Each sequence bench was timed at one corner before it was written out; the trim bench runs
       the logic with short waits because PD and HOLD are low at the DAC there.
     - the two-core ``.ci/run`` with its CPU per configuration in the README; the cpu_budget row of
       ``signoff/pending`` states any excess.
   * - R21
     - trim_saturated on every search that ends at code 0 flags a correct code; a check of "no strobe
       before ready" misses a wait that is merely too short.
     - low
     - One more strobe at an end code decides trim_saturated; the logic bench counts cycles from
       bias enable itself.
     - logic bench at targets just inside and just outside both ends; poweron_wait fault caught by
       logic_bench. As first built, the extra strobe at code 31 saw code 30.5, because SEARCH kept
       the half step off, so every search that stored 31 was flagged; R23 and R26 cover the change.
   * - R22
     - A planted fault in a drawn block's schematic changes nothing that the DAC benches simulate:
       once segment_row is drawn, decoder_order on the decoder's schematic generator leaves
       model_agreement passing, and ota_polarity has the same gap once the OTA is drawn.
     - high
     - A fault in a drawn block patches its schematic and its layout script alike and builds both
       (``make netlists layout``).
     - ota_polarity: tests/faults/ota_polarity.patch exchanges the input pair in
       xschem/regulating_ota.sch and in layout/regulating_ota.py and builds with
       ``make netlists layout``. In the two-core CI run of 0281ca6 (2026-12-26 from 20:24 UTC) the
       faults check rebuilt both views (build.log: xschem and layout/regulating_ota.py), ran the
       loop bench on the extracted faulty OTA and caught it on ota_phase_margin: phase margin
       -109899, -11.0 and -1793.5 deg with XR 138.5, 151.8 and -689.1 mV from XA (tt, ss_cold,
       ff_hot), against 62.9, 65.3 and 60.7 deg without the fault. decoder_order still patches
       only the decoder's schematic generator, because the segment row is not drawn yet
       (segment_row_block in ``signoff/pending``); it was caught on model_agreement in the same run.
   * - R23
     - The model still removes the half step on SEARCH, so with TRIAL in the transistors its
       confirming strobe at code 31 reads 30.5, and the logic bench either passes flags that the
       transistors no longer give or fails correct logic for loads between 30.5 and 31.
     - medium
     - The model takes TRIAL for the half step and keeps SEARCH for the latch clock. The block run
       probes the half step with TRIAL high.
     - logic bench at targets 0.1 step either side of code -0.5 and of code 31.0 (targets -0.4,
       -0.6, 30.9 and 31.1), against the boundaries the Trim section of the datasheet states;
       ``tests/test_model_known.py`` with TRIAL high, and with SEARCH high alone.
   * - R24
     - The glitch budget cannot close with the switches as built: at 127 to 128 four binary pairs
       leave IOUTP and one unary pair arrives, about 8 fC (8 pV*s) net, and the P side's NOR sits
       one inverter deeper than the N side, 30 ps (tt) to 70 ps (ss_cold), 2 pV*s alone.
     - medium
     - The glitch budget counts the net switch charge at the carry and the delay between the two
       directions; switch_skew runs 127 to 128 and back and compares segments leaving and arriving.
     - not built yet: the glitch bench on the whole DAC and the switch_skew row on segment_row come
       with the drawn segment row and stand in ``signoff/pending``.
   * - R25
     - The routed logic on the macro's one VDD ring draws about 24 uA in power-down with CLK
       running (some 47 flip-flops), against the 1 uA row, while the row, run with the logic in
       d_cosim, still passes.
     - medium
     - The routed logic gets its own supply pins (DVDD, DVSS); pd_current is VDD's current, and the
       datasheet gives the logic's clocked current beside it.
     - not built yet: the macro's configuration and the datasheet's power-down table come with the
       macro and stand in ``signoff/pending``. Today the powerdown bench reads the DAC's own VDD
       (vdac), apart from the logic, which runs in d_cosim.
   * - R26
     - With TRIAL low for both confirming strobes, a load 0.3 step below code 0 stores 0, the
       nearest code, with 0.5 % error, and is flagged.
     - low
     - trial = search and not (confirm and trim[0]): code 0 confirms at s x 50.5, the exact
       boundary, and code 31 at s x 82, so the top end flags from code 31.0, half a step early, as
       the datasheet states. The code-31 strobe settles 16 cycles after the half step turns on
       (doc/design_notes/trim-top-end-confirm.md).
     - logic bench at the targets of R23, with trial checked on every edge; trim bench at tt with
       IREF lowered (``make trim_top_end``, doc/records.md).
   * - R27
     - A trim holds only at its search's temperature and supply, and a register faster than
       0.3 ns shrinks the decoder hold margin.
     - low
     - The datasheet's Trim and Timing state both.
     - no bench: each search is read at its corner.
