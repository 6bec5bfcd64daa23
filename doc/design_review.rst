Design review
=============

The plan was reviewed before design work against the requirements and the plan alone. Each finding below
came with a failing case, and the plan was changed. A second reading of the plan and the specification
raised five more cases, listed after the first eight. The last column names the test or run that covers each
case, or says plainly that it is not built yet. Every figure in it comes from a schematic run with estimated
wire loads, since no block is drawn yet.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Kvco spread of -25 to +25 % moves the closed-loop bandwidth to 2.2 MHz at slow and 4.3 MHz at fast,
       outside 2.5 to 4 MHz, and a fixed pump trim can't follow the part.
     - high
     - Loop-gain calibration after band search. fb is counted at the low and high ``cal_hold`` taps, and the
       pump trim is set so that pump current times Kvco stays constant. The taps and Icp x R1 both scale
       with vdd.
     - The loop bench applies the rule to the Kvco it measures at each corner (``trim_code``). Rows
       ``bandwidth`` and ``phase_margin`` and the logic bench's trim case are not built yet (pending).
   * - 2
     - With DC-coupled stack gates an lvt NMOS diode and a pfet_01v8 diode in series leave about 0.1 V of
       headroom at slow and cold, so the oscillator does not start.
     - high
     - Every stack gate is AC-coupled through a MIM capacitor and biased from a threshold replica in the
       bias block. The tank common mode comes from the coil centre tap (``vcm``).
     - Built in ``qvco_core`` and ``bias``. A copy of ``benches/blocks/qvco_startup.sp`` at ss, high passives,
       1.71 V, -40 C started at codes 0 and 8 within 7 ns, and code 15 was still rising at 30 ns. Row
       ``startup`` at -40 and 125 C is not built yet (pending).
   * - 3
     - Both rotations balance the same energy, so start-up noise picks one, and three of eight kick phases
       settle with Q leading.
     - high
     - ``rotation_detect`` samples Q on I's rising edge, and the sequencer sets ``swap`` on the two Q
       buffers. The I buffers carry the same select, tied low, so both tanks see one load.
     - Blocks built (``rotation_detect``, ``clk_buffer``). Row ``startup`` over eight kick phases is not
       built yet (pending).
   * - 4
     - 64-cycle lock windows can't see a loop that slips one cycle every 1.6 us, and assert ``locked`` before
       phase lock.
     - high
     - ``late`` flag in the PFD, 2048-cycle lock counts, ``late`` in 4 of 16 cycles for loss of lock, and
       ``vctrl_monitor`` flags vctrl near a rail.
     - ``late`` and ``vctrl_monitor`` are built and run on their block benches. The logic bench cases
       (drift past the window, no pull-in) come with the controller (pending).
   * - 5
     - A stuck fb never returns a count, and a dead VCO lets div2_cml free-run near 4 GHz, so calibration can
       report success.
     - medium
     - A reference-domain time-out on each count, and codes 0 and 15 must differ by at least 40 counts.
     - Logic bench cases (stuck fb, frequency that ignores the code) come with the controller (pending).
   * - 6
     - The lock figure measured the static offset (30 to 50 ps from 5 % pump mismatch and the reset
       on-time), so a locked loop failed a 20 ps bound.
     - medium
     - The lock figure is the largest deviation from the mean over the last 16 cycles, with the offset printed
       beside it. fb has a receiver matched to ref's, and the reset on-time stays under 0.4 ns at slow.
     - Loop bench: ``lock_error_ps`` (rows ``lock_typical``, ``lock``) and ``static_offset_ps``, measured by
       ``vigiq.measure.lock_error`` and its tests.
   * - 7
     - A third pole set from the filter parts alone ignores 0.5 to 0.8 pF of varactor on vctrl, and the margin
       falls to 53.5 degrees at Kvco +25 % while the model prints 60.
     - medium
     - C3 is sized as the whole vctrl capacitance, R3 stays at 5 kohm or less, and the model takes the
       varactor load from a QVCO run at the locked code.
     - The loop bench measures the vctrl capacitance at the locked code (``vctrl_capacitance_pf``) and the
       behavioural oscillator of the settling run carries it. Row ``phase_margin`` is pending with the model.
   * - 8
     - 300 BSIM4 devices over 2.5 us at 5 ps steps is near 50 minutes a corner, and the ISF runs add 40
       minutes, so CI passes an hour.
     - medium
     - The first loop measures its time per step. Above 30 minutes a corner the specification's two-run form
       serves: a settling run with behavioural oscillator and divider, and ten reference cycles on
       transistors started in lock.
     - Loop bench: ``cycles_ms_cpu_per_step`` and ``full_transistor_run_minutes``, with rows ``loop_count``
       and ``loop_correction`` on the transistor cycles. The README records each run's CPU time.
   * - 9
     - The jitter row leaves out pump, PFD, divider and bias noise, and charge kicks at the tank miss noise on
       ``vcm``, which tunes the varactors like vctrl does (200 nV/rtHz on vcm is about 1.4 ps).
     - high
     - The model must add .noise of the pump, PFD, divider and bias, and the oscillator's frequency
       sensitivity to ``vcm``, ``vbgn`` and ``vbgp``, to the jitter figure.
     - Not built yet. The rule stands in the ``model`` row of the pending list.
   * - 10
     - The two ``div_input`` copies drive different loads, so their Miller capacitance on the tanks differs
       (3.5 fF a node is about 0.8 degrees), and the I/Q bench omits the divider and the detector.
     - medium
     - ``div_input`` has a cascoded first stage, so the capacitance it shows the tank hardly depends on its
       load. The qvco bench must hold div2_cml and rotation_detect.
     - ``benches/blocks/div_input_tran.spice``: 0.037 fF change a node between the lightest and heaviest load
       at typical, against 0.10 fF without the cascode, so no dummy load was added. The qvco bench is not
       built yet (pending, with this rule).
   * - 11
     - I/Q error judged on a schematic core with equal wire estimates passes while the drawn core, with
       8 fF more on one tank, fails.
     - high
     - Draw ``qvco_core`` in Magic with matched tank wiring, give it an analog configuration with DRC, LVS
       and extraction, and run ``iq_error`` and the loop on the extracted netlist.
     - Not built yet (pending ``layout`` and ``iq_error``).
   * - 12
     - A ``late`` pulse that ends with UP or DN is low again when ref samples it, so a 3 ns phase step keeps
       ``locked`` high.
     - high
     - ``late`` is captured about 1 ns after the earlier edge and held in a flip-flop for the whole cycle, so
       the reference-domain synchroniser samples one steady result.
     - ``benches/blocks/pfd_late.spice``: high for errors of 1.5 and 3 ns of either sign and low at 0.5 ns,
       steady over two cycles, at typical (slow at 0.5 and 1.5 ns only, fast not run yet).
   * - 13
     - Without the bias block in the oscillator benches an ideal ``vcm`` absorbs the stack current
       difference, which can reach the bias block's whole budget.
     - medium
     - The vcm driver is a push-pull stage sized for the measured stack difference, and the oscillator
       benches hold the bias block with its own enable.
     - ``benches/blocks/bias_tb.sp``: vcm moves 23 mV at 0.4 mA and 34 mV at 0.6 mA. The core draws
       0.32 mA from vcm at typical and 0.84 mA at fast (``qvco_tb.sp`` and a corner copy), so the fast corner
       is outside the sized range and stays open. The loop bench holds the bias block in every run. The
       tuning, qvco and startup benches are not built yet (pending, with this rule).

Review of the first loop
------------------------

The first closed loop was reviewed on its netlists and runs, and the revised plan once more by a reader who had
only the specification and the plan. Each case below was shown by a run or a worked case, and each was mended
at its cause. The last column names the run that covers it now. Every figure is from a schematic run with
estimated wire loads, from the CI run of commit 3514202 unless it says otherwise.

.. list-table:: Findings on the first loop and the revised plan
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Enable edge. The PMOS gate nets (8.4 pF each) were parked at vdd and released through the 10 uA sink on
       ``vbgp``. At ss, 1.71 V, -40 C a gate net read 1.25 V after 1 us, ``vcm`` sagged to 0.74 V, and the core
       drew almost nothing for 3 us.
     - high
     - The gate nets are no longer moved. The PMOS stacks switch on a 480 um pfet header (rail ``prail``), the
       counterpart of the NMOS footer, so only the two rails move when ``en`` rises. The bias enable, which now
       kicks the gate nets once through ``vcm``'s rise, is waited for by the sequencer (4096 reference cycles).
     - ``benches/blocks/qvco_disable.sp`` and corner copies: core current, ``vcm`` and gate nets within 5 % in
       1 to 4 ns at tt, ss and ff at -40 and 125 C. Start-up bench: every bias net settled by the first read at
       all six cases. Bias enable: a scratch run of bias and core at six corners and temperatures, worst
       17.5 us (ss, 1.71 V, 125 C). With the new ``vbgp`` mirror ``make startup-sequence`` gave 14.85 and
       16.90 us at ss, 1.71 V, -40 and 125 C, against the 32.8 us wait of ``model/rules.py`` and the RTL.
   * - 15
     - Pump charge at zero error. ``upb`` and ``dnb`` lagged by 40 to 50 ps, ``sp`` floated, and +4.3 fC a
       cycle reached vctrl: -48 ps of static offset at tt and -79 ps at slow.
     - medium
     - The PFD's drivers make each switch pair overlap: the main switch closes before the dummy opens and opens
       after it has closed, so neither node floats.
     - ``charge_pump_tran.spice`` copies with ``out`` held: +0.39, +0.93 and +0.35 fC at tt, slow and fast.
       With the filter on, the pump bench then found +0.72, +7.66 and -5.25 fC, because the UP and DN currents
       differed by 4.4 % at slow and the replica amplifier carried the difference with a 46 mV offset. The
       reference devices are now sized like the units, the amplifier is four times larger, and a slow
       integrator sets a sink on ``sn`` that nulls the difference. Pump bench after it: -0.26, -1.09 and
       -0.81 fC at tt, slow and fast, and -0.02 to -1.96 fC at three crossings (schematic, tree of the pump's
       final netlist). The model bench measures its noise with the matching loop closed (note on the pump's
       noise run). Under the kit's mismatch the matching loop now nulls the follower's own current (row 72).
   * - 16
     - Filter against bandwidth and margin. With about 1.1 pF on vctrl, tt gave 49 degrees and 2.8 MHz, and slow
       at full trim 53 degrees and 1.86 MHz.
     - high
     - Pump and filter re-designed together with the measured vctrl load counted as C2: R1 16 kohm, C1 90 pF,
       R3 130 ohm, no separate C2 or C3, middle pump current 160 uA. Widened again by case 29.
     - Rows ``bandwidth`` and ``phase_margin`` on the model bench at tt, slow and fast.
   * - 17
     - Trim centre and reach. Kvco spanned 86 to 200 MHz/V and trim 8 served the 200 MHz/V part, so the slow
       part got 62 % of its loop gain.
     - high
     - 5-bit trim: 17 fixed units plus 1, 2, 4 and 8, with bit 4 adding a companion to every unit (x1.94).
       Steps of 3.0 to 5.9 %, reach 3.65 : 1, 160 uA at code 16. Counts of 16384 cycles at the two taps that
       bracket the lock point, a settling wait after each tap change, and the trim rule shared by
       ``model/rules.py`` and a table generated into the RTL.
     - Logic bench: trim equal to the rule's for five plants from 86 to 240 MHz/V. Loop bench: trim and
       ``chord_over_kvco`` at each corner (0.979, 1.017 and 1.044 at tt, slow and fast with the taps of case 31,
       integrated schematic, trim target 188).
   * - 18
     - CML tails. At ss and -40 C ``vcm`` read 0.98 V and the tails of ``clk_buffer`` and ``div_input`` had about
       0.18 V where they needed 0.28 V, so the tail current followed ``vcm``.
     - medium
     - Each CML block makes its own tail bias from a local reference at a quarter of vbn's current density, with
       wider tails (one shared 288 um tail behind the buffer's select switches, 200 um in the receiver).
     - qvco bench: lowest tail drain 0.368 / 0.255 / 0.478 V at tt / slow / fast and 0.204 V at slow_cold,
       0.395 V at fast_hot. At slow_cold the l = 0.5 tails lost 7 % of current near their knee, so tails and
       references went to l = 1: 4.1 % (buffer) and 3.6 % (receiver) at slow_cold, swing 0.545 V (scratch copy
       of the qvco deck). slow_low_passives is open (pending ``cml_tail_hot``).
   * - 19
     - Rotation read. ``q_leads`` is valid only after amplitude and bias settle, and nothing gated the read.
     - medium
     - The sequencer reads ``q_leads`` four times, four cycles apart, after the enable-settle wait, and sets
       ``swap`` only when the reads agree; disagreement retries twice, then ``cal_fail``.
     - Logic bench: reversed rotation and the rotation-noise case. Start-up bench: the same rule, and the bench
       fails unless every bias net has settled by the first read.
   * - 20
     - Benches. No block bench set ``.temp``, benches were copied per corner with their own ``.lib``, and the
       divider's fb load was a plain capacitor.
     - medium
     - Every bench that feeds a row is a signoff bench. Block benches are one copy each with ``.temp`` set, and
       the divider benches load fb with the PFD.
     - signoff/vigiq.toml: tuning, qvco, startup, divider, pump, model, loop and logic benches.
   * - 21
     - Tuning when hot. At ff, 1.71 V, 125 C with low passives Kvco was about 39 MHz/V and band search picked a
       band that could not reach 4.0 GHz; at ss, 1.71 V, 125 C the curve turned over at 1.26 V.
     - high
     - Two groups of varactor cells a node, each AC-coupled through MIM and biased from a ladder tap (0.44 and
       0.94 of vdd), wells on vctrl, so one group is always on its steep part; the bank cut to 0.6 of its area.
       Band search uses settled runs.
     - Tuning bench: Kvco at 4.0 GHz 140-167, 135-174 and 135-158 MHz/V at tt, slow and fast, 132-160 at
       fast_hot and 145-151 at fast_high_passives, one sign everywhere; rows ``band_low``, ``band_high``,
       ``band_overlap``.
   * - 22
     - Divider when hot. At ss, 1.71 V, 125 C with low passives ``div2_cml`` stopped dividing (about 57 input
       cycles an output), so fb ran at half rate.
     - high
     - The latches ran with no tail source and a clock swing that never turned a latch off, so master and slave
       ran as a ring. Each latch now has a tail current source under its enable switch, and the clock is
       AC-coupled to the clock pair and biased from a replica.
     - Row ``divider`` at tt, slow and fast, and row ``divider_hot`` of signoff/crossings.toml at
       slow_low_passives and fast_hot (0 miscounts at 3.3 and 4.75 GHz).
   * - 23
     - Crossings. The corners alone missed the hot divider and the hot tuning.
     - medium
     - The shortest benches run at slow_cold, fast_hot, slow_low_passives and fast_high_passives
       (signoff/crossings.toml), and the case that failed is kept as a row there.
     - Divider bench at all four crossings, tuning at fast_hot and fast_high_passives, qvco at slow_cold and
       fast_hot, startup at slow_cold. The remaining crossing runs are listed in signoff/pending.
   * - 24
     - Using it. ``make`` ignored signoff sim's status, named no prerequisite, printed nothing for 14 minutes and
       rewrote the tracked plot.
     - medium
     - ``make`` judges the loop rows from signoff's table against the limits and the pending list and exits
       non-zero on a miss, prints each sub-run as it goes, writes plots to ``build/plots``, and only
       ``make plots-refresh`` rewrites ``doc/plots``.
     - The Makefile and the README's set-up section.
   * - 25
     - Fine range against the band step. A 51 MHz/V part covers 51 MHz over the 1.01 V window against a 61.5 to
       68.6 MHz step, leaving gaps.
     - high
     - Kvco at the lock point 95 to 240 MHz/V everywhere; with the smaller bank the step is 24 to 51 MHz.
     - Tuning bench: ``overlap_pct`` 318, 286 and 331 % at tt, slow and fast.
   * - 26
     - Calibration measures Kvco where the loop does not lock, so the loop gain lands at 0.71 of target.
     - high
     - Kvco is counted between the taps that bracket the lock point on its side, chosen from the band search's
       residual.
     - Loop bench ``chord_over_kvco`` 1.01 / 1.13 / 0.99 at tt / slow / fast (the slow figure is over the plan's
       10 %, see case 31); model bench Kvco as counted against the slope at the lock point within 0.1 to 7 %.
       Logic bench: taps follow the residual in every cold start.
   * - 27
     - Calibration resolution and target. A 4096-cycle difference of 15 counts is good to 13.5 %, and a 4-bit
       trim reaches 2.4 : 1.
     - high
     - 16384-cycle counts, the 5-bit trim above, a settling wait of 64 units of 16 cycles after each tap change,
       and the target from the model with the sampling delay and third pole.
     - Logic bench: count difference within 2 counts of the plant's. Model bench prints the trim target that
       centres the bandwidth (``trim_target_for_centre``).
   * - 28
     - Phase step against the pump window. A 0.5 ns step moves vctrl by 0.30 V with the larger C1, and a lock
       point 0.2 V off the middle clips.
     - medium
     - The loop bench's step is 0.2 ns. R3 is 130 ohm, so the pump node and vctrl move together (the pole of R3
       lies above 4 GHz) and the pump node needs no MIM of its own.
     - Loop bench: ``vctrl_excursion_mv`` 43 / 27 / 61 and ``pump_window_margin_mv`` 384 / 327 / 466 at tt /
       slow / fast.

Review of the changed plan
--------------------------

The changes made while building the controller, the model and the row benches (the two-group varactor, the PMOS
header, the CML tail references, the divider's tail sources, the filter without C2, the 5-bit trim and the
controller's rules) were given with the specification to one fresh reader, who worked cases through them by
hand and with a phase-domain script, without simulating the circuits. Its findings and their fixes are below.

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
   * - 29
     - Without C2 the loop-gain window is narrower than the calibration's error. At 160 uA and 150 MHz/V the
       crossover is 1.71 MHz and the closed loop 2.84 MHz, with R1 and the vctrl load putting a pole at 2.3 times
       the crossover. Around the target the gain may move only -15 to +11.6 % before bandwidth or margin fails,
       while chord against slope (10 %), the count (3.6 %) and half a trim step (2.95 %) add to 16.5 %.
     - high
     - R1 12 kohm and C1 120 pF with about 240 uA at the middle of the trim, and the count target re-centred,
       which widens the window to about +-24 %.
     - Built: R1 12 kohm, C1 120 pF (24 plates, about 60000 um2), R3 130 ohm, 240 uA at code 16. The loop model
       gives -19.8 to +24.7 % with the hand doublet, and the model bench measured the gate network's doublet
       at 1.0 to 1.5 MHz (``model-varactor-doublet`` note), so the count target moved to 206 from the bench's
       centring targets. Rows ``bandwidth`` and ``phase_margin`` on the model bench.
   * - 30
     - Coverage under the plan's own 6 % shift: the tt bands span 3.63 to 4.32 GHz, and 4.32 GHz less 6 % is
       4.06 GHz, under 4.1 GHz.
     - medium
     - About 35 fF less fixed capacitance a tank node, to centre the range.
     - Tuning bench: the top band reaches 4.32, 4.41 and 4.27 GHz at tt, slow and fast, and 4.25 GHz at
       fast_high_passives, so the measured spread stays inside the rows. The remaining crossings are open
       (pending ``crossings``).
   * - 31
     - The calibration taps sit vdd/12 from the middle, 18.5 MHz at 130 MHz/V, while a 51 MHz band step leaves
       lock points up to 25.5 MHz away. The 256-cycle residual resolves 15.6 MHz, coarser than half the smallest
       step, so the side of the lock point is a guess near the middle.
     - medium
     - 1024-cycle band-search counts (3.9 MHz a count), and taps at 4/12 and 8/12 of vdd with the adjacent pair
       picked from the residual.
     - Built. Logic bench cases ``cold_start_half_step_above`` and ``_below`` (lock points 0.18 V from the middle,
       chord 1.015 times the slope), which failed with the old taps and counts, and a bracket check in every
       calibrated case. Loop bench ``chord_over_kvco`` 0.979, 1.017 and 1.044 at tt, slow and fast.
   * - 32
     - The upper varactor group's gates sit at 0.94 of vdd (1.78 V at 1.89 V), AC-coupled to the tank, with
       source and drain on vss, so the gate-to-drain voltage reaches about 2.0 to 2.4 V with the tank swing,
       beyond a 1.8 V device's rating.
     - medium
     - Source and drain on the well (vctrl), or a lower top tap, with the swing confirmed on the start-up bench.
       Built: the upper group's source and drain sit on a ladder tap at 0.22 of vdd and its gate tap at 0.86.
     - Scratch transients at fast and fast_high_passives: gate to source and drain 1.73 and 1.79 V, gate to well
       1.77 and 1.86 V, under the 1.95 V that the PDK's documentation gives for the 1.8 V pfet. Tuning bench at
       three corners and four crossings, one sign of Kvco everywhere (``qvco-varactor-stress`` note).

Review of the second revision
-----------------------------

The second revision (240 uA and the 12 kohm, 120 pF filter, taps at 4/12 and 8/12 of vdd, 1024-cycle band
counts, the bias wait and the ``vbgp`` mirror) was given with the specification and the plan to one more fresh
reader, who worked cases with small scripts and no circuit simulation.

.. list-table:: Findings on the second revision
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Coverage under the plan's 6 % spread: 4.32 GHz less 6 % is 4.061 GHz, under 4.1 GHz.
     - high
     - None in the circuit. The spread is the plan's estimate, and the measured bands are held instead.
     - Tuning bench at tt, slow and fast and at the four crossings: top band 4.28 to 4.41 GHz, bottom band
       3.50 to 3.77 GHz (``tuning-varactor-bias`` note, schematic).
   * - 34
     - Band-search limits set for 256-cycle counts: kept as counts, a 4-count error limit fails 39 % of a
       51 MHz step; kept as frequency, the span limit fails every corner.
     - high
     - ``BAND_ERROR_MAX`` 16 counts (62.5 MHz) and ``BAND_SPAN_MIN`` 64 counts (250 MHz) at 1024 cycles; the
       counter is 16 bits.
     - Logic bench, 18 cases, including the half-step cold starts and the frozen-code and out-of-range cases.
   * - 35
     - The gain window was computed at nominal R1 only: with R1 +15 % and 2.6 pF on vctrl, +15 % of
       calibration error gives 54.6 degrees.
     - medium
     - Count target re-centred from the model bench at the three corners (206), where R1 and C1 take their
       corner values.
     - Rows ``bandwidth`` and ``phase_margin`` at slow (high R and C) and fast (low R and C); the model bench at
       the crossings is not run yet (pending ``crossings``).
   * - 36
     - R1 C1 is now 1.44 us, so the 1.2 us settling run leaves 2 to 3 % of the phase step.
     - medium
     - Longer settling run with C1 preset to vctrl.
     - Open (pending ``loop_settling_length``).
   * - 37
     - The bias wait of 24.6 us kept only 1.4 times the 17.5 us settling, and no crossing was run.
     - medium
     - The wait is 4096 cycles (32.8 us).
     - ``make startup-sequence`` at ss, 1.71 V, -40 and 125 C: 14.85 and 16.90 us with the new mirror, then the
       reads at the controller's times (``startup-sequence`` note). Other corners are open (pending
       ``startup_bench_drift``).
   * - 38
     - At a Kvco floor of 95 MHz/V a lock point half a step from the middle lies 0.29 V away, past the 0.285 V
       tap spacing at 1.71 V.
     - low
     - None. The measured Kvco at the lock point is 125 MHz/V or more wherever the band search picks a code,
       which keeps such a point within 0.22 V.
     - Loop bench ``chord_over_kvco`` at each corner; tuning bench Kvco (pending ``kvco_fast_hot_top`` for the
       one code under 95 MHz/V).

Review of the re-centred tank
-----------------------------

The drawn core ran 12 % slow, and the tank was re-centred with a 1.1 nH coil, a bank 1.4 times larger and 14
varactor cells a group (``core-extracted-frequency`` note). The change, its reason and its tuning figures at
tt were given with the specification and the plan to one more fresh reader before the drawing was changed.

.. list-table:: Findings on the re-centred tank
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The band search's span check (codes 0 and 15 at the middle tap) was sized for the planned 3.55 to
       4.45 GHz bank; a narrower bank could read as an oscillator that does not follow the code.
     - high
     - None needed. With 1024-cycle counts the span limit is 64 counts, and the re-centred tank gives about
       130 counts at the middle tap (4.24 against 3.72 GHz at tt).
     - Band search in the loop and model benches at tt, slow and fast on the extracted core; logic bench,
       18 cases, with the rules unchanged.
   * - 40
     - Coverage of 4.1 GHz keeps less margin than the plan's 6 % corner spread, and the wiring now has its own
       capacitance corner.
     - high
     - None in the circuit. The measured bands are held instead, with the extracted core at each corner.
     - Rows ``band_low``, ``band_high`` and ``band_overlap`` on the extracted core at tt, slow and fast. The
       crossings are not run on the extracted core (pending ``crossings``).
   * - 41
     - The tank's parallel resistance falls with the inductance, so the start-up margin falls and start-up
       slows, worst at slow, 1.71 V, Q = 10, both temperature ends.
     - high
     - None yet; the amplitude is 13 % under the old schematic's.
     - Row ``startup`` (eight kick phases, -40 and 125 °C) on the extracted core at every corner, and the
       loop bench's transistor cycles.
   * - 42
     - Fourteen varactor cells raise the vctrl load, which the filter counts as C2, so the phase margin
       falls.
     - high
     - Magic put the tap rings of vss on one varactor finger as a 535 um2 junction to vctrl; the merged
       netlist gives each varactor finger its own junction (``qvco-layout-merged-fingers`` note).
     - Rows ``phase_margin`` and ``bandwidth`` from the model bench with the measured vctrl load at every
       corner.
   * - 43
     - A capacitance-only extraction and a coil model with uncoupled halves hide wiring resistance, the leads
       to the coil and the coil's common-mode inductance; with 0.55 nH a half these matter more.
     - medium
     - Not done.
     - Open (pending ``extraction_resistance``).
   * - 44
     - I/Q symmetry was asserted, not shown; the crossing of the stack gates is not a mirror image.
     - high
     - Gate buses ordered so that every coupling repeats for each quarter turn (``core-gate-bus-coupling``
       note).
     - Row ``core_iq_error`` (no mismatch) at tt, slow and fast; the four tank nodes carry 1005.17 fF each in
       the extraction; row ``iq_error`` with 20 samples at every corner.
   * - 45
     - Less swing reaches the buffers, the divider input and the rotation detector.
     - medium
     - None yet.
     - Rows ``iq_error``, ``duty_low`` and ``duty_high`` on the extracted core, ``loop_count`` from the
       transistor cycles, and ``startup`` (the detector's reads) at every corner. The divider bench is still
       driven from a source.
   * - 46
     - The stacks' pulse window and the phase noise change with the amplitude.
     - low
     - None.
     - Row ``jitter``: the model bench takes the ISF and the device noise from the extracted core at every
       corner.

Repairs after the drawn core
----------------------------

These faults were found by the benches, not by a reviewer, while the flow and the release were built. None
of them changes the architecture.

.. list-table:: Repairs after the drawn core
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The controller's count arithmetic (band search span and distances, the gain calibration's difference
       and trim table) ran in one reference cycle and missed setup by 2.59 ns at ss, 100 °C, 1.60 V with the
       5 % derate.
     - high
     - The fb counter raises ``done`` a cycle after the count, both consumers register what they derive from
       it, and the flow lets ABC map the adders (``logic-count-timing`` note).
     - Rows ``logic_setup``, ``logic_hold`` and ``logic_route`` (flow bench, CI run of commit 92d1704: 0.576 ns,
       0.107 ns, 0) and ``logic_bench`` (18 cases).
   * - 48
     - The model bench took the pump's noise with both switches on at the output, which left the UP and DN
       matching loop open, so its integrator reached the output with open-loop gain and the jitter row
       missed at slow (2.23 ps).
     - high
     - The noise run holds the pump between pulses, both sides on the dummy, and senses both dummy-side
       switch currents in a netlist copy (``model-pump-noise-loop`` note).
     - Row ``jitter`` (model bench, CI run of commit 92d1704: 0.51, 0.58 and 0.75 ps at tt, slow and fast).
   * - 49
     - The I/Q error under mismatch grows as the tank amplitude falls, and misses 2° at slow (2.45°, two of 20
       samples over).
     - high
     - Seven single-knob attempts failed (``iq-buffer-offset`` note). The budget of row 51 then found the clock
       buffers' input pairs and loads to be the largest shares, and the buffer was resized against them.
     - Row ``iq_error`` with 20 samples at each corner: 1.47, 1.83 and 1.28° at tt, slow and fast (CI-like run
       of commit 90986b2), and 1.39° on a second draw at slow (``signoff sim``).

Review of the controller, model, drawn core and flow
----------------------------------------------------

The project was read again after the controller, the model, the drawn core and the flow landed, with short
runs of one bench at one corner where a case needed a figure, and the I/Q row was rerun on other mismatch
draws (rows 50 to 59). One fresh reader then worked cases through the plan's third revision (rows 60 and
61). Rows 50 to 53 and 60 are built. The others are open and stand in signoff/pending under the keys named.
Rows 62 and 63 were found by the benches, not by a reader, after the clock buffers grew. Rows 64 to 69 were found by the stress bench, which holds every 1.8 V device of the oscillator section to the kit's 1.95 V over the enable edges and band codes 0 and 15 at both ends of the vctrl window.

.. list-table:: Findings on the controller, model, drawn core and flow
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - The qvco bench fixed band codes 4, 5 and 4 with vctrl at vdd/2, picked on an earlier tank, while the
       controller's rules picked 5, 6 and 5. The I/Q and duty rows judged a code the product never locks on,
       and the I/Q error follows the tank amplitude, which moves with the code.
     - high
     - Every run of the qvco and core benches first runs the band search and the three taps by the
       controller's rules on its own circuit, in the same ngspice session and so with the same mismatch
       draws, and then measures at that code with vctrl at the fitted lock point. A run more than half a band
       step from 4.0 GHz fails (``iq-qvco-bench`` note).
     - Rows ``iq_error``, ``duty_low``, ``duty_high`` and ``core_iq_error`` at tt, slow and fast.
       ``tests/test_qvco.py`` runs the calibration on a known tuning curve.
   * - 51
     - The I/Q error at slow was not budgeted (2.45°, two of 20 samples over 2°). Single-knob attempts were
       judged on redrawn samples, whose draws change with the device count.
     - high
     - An I/Q budget by source, from deterministic shifts of one device at a time times the kit's Pelgrom
       sigma (``vigiq/iq_budget.py``, ``make iq-budget``). The clock buffers' input pairs carried most of the
       variance and their loads the next share, so the pairs went to four times the gate area and each load
       to three branches, with 1.9 mA tails (``iq-buffer-offset`` note).
     - ``make iq-budget`` at slow before and after the change. Row ``iq_error`` with 20 samples at every
       corner, and a second draw of 20 at slow.
   * - 52
     - Bank switches over rating. A switched-out bank node is held at vdd and the tank swing couples onto it,
       2.14 to 2.39 V across the off switch and its pull-down.
     - high
     - Each pull-up runs from its bank node to its own tank node, so a switched-out node swings about vcm
       (1.50 V peak at fast). The pull-ups' wells sit on the tank too (``qvco-bank-switch-rating`` note).
     - Row ``device_rating`` (stress bench) at tt, slow, fast and the four crossings (CI-like run of commit
       c2075d2). Tuning bench at tt, slow and fast in that run, and at the crossings (``signoff sim``, note
       on the bank switch rating): the bands still cover 3.9 to 4.1 GHz with over 200 % overlap, with only
       1.4 MHz to spare at the top at fast_high_passives. The switched-in nodes still break the rating at
       fast (row 69).
   * - 53
     - vbgp parked at vdd. At each enable, vcm's step lifts vbgp and the pmos gate nets to 2.55 to 2.6 V.
     - high
     - While the bias is off, vbgp is tied to vcm and the pmos replica's supply is switched off, so the gate
       nets ride with the tanks through both edges (``bias-vbgp-park`` note).
     - Row ``device_rating`` at every corner and crossing, cases ``bias_rise`` and ``bias_fall``. Row
       ``startup`` at tt, slow and fast. The controller's sequence at ss and 1.71 V, both temperature ends,
       before the vcm ramp of row 64.
   * - 54
     - The pump's matching loop loses its input headroom in the top 0.25 V of the window, UP less DN -6 to
       -11 %.
     - medium
     - The integrator has an lvt NMOS and a pfet pair folded into one cascoded mirror, so its input covers
       0.35 V to vdd - 0.35 V, and ``match`` is held on ``vn`` while the pump is disabled
       (``charge_pump-matching-range`` note).
     - Rows ``pump_match`` and ``pump_dummy`` (``pump_match`` bench) at tt, slow and fast: UP less DN within
       0.44 % and the dummy within 1.5 mV of ``out`` from 0.35 V to vdd - 0.35 V, settled 0.10 to 0.43 us
       after ``en`` without ringing. Row ``spur``, also taken at vdd - 0.45 V. Mismatch in row 72.
   * - 55
     - The PFD's gain near lock is left out of the model, which takes the UP side's DC current (253 to 261 uA
       a second of error against 240 uA at tt).
     - medium
     - Not built yet.
     - Open (pending ``pfd_gain``).
   * - 56
     - The model in the phase-step comparison takes its pump current from the settling run that it is then
       compared with.
     - high
     - Not built yet.
     - Open (pending ``model_comparison``).
   * - 57
     - The lock rows see the spread of the last 16 cycles only, so a dead pump holding -200 ps passes.
     - medium
     - Not built yet.
     - Open (pending ``static_offset`` and ``loop_settling_length``).
   * - 58
     - The reset test's resets all fall inside the 4096-cycle bias wait.
     - medium
     - Not built yet.
     - Open (pending ``reset_states``).
   * - 59
     - The logic bench has no loop-gain calibration that fails, and its plants carry the first loop's Kvco.
     - medium
     - Not built yet.
     - Open (pending ``logic_gain_failure``).
   * - 60
     - The I/Q split against the row. 0.65° rms a pair meets 2° over 20 samples of four pairs only about five
       times in six, and 20 samples cannot show 0.65°.
     - high
     - The plan's figure is 0.5° rms a pair with a mean within 0.2°. Each pair's mean and rms at each corner
       are gathered from the qvco bench's samples after every sign-off run.
     - ``make iq-stats`` (part of ``make check``). The redesigned path budgets 0.61° at slow, above the plan's
       0.5°, because the drawn core alone gives 0.42° and the tank cannot absorb more buffer capacitance
       (``iq-buffer-offset`` note).
   * - 61
     - Kpd outside the calibration. The trim rule cancels supply, resistor corner and Kvco, but not the PFD's
       gain over the pump current.
     - medium
     - Not built yet.
     - Open (pending ``pfd_gain``).
   * - 62
     - With the larger clock buffers the lowest band at slow grows by only 1.6 % a ns from a 0.2 pC kick on I,
       so the loop bench's tuning run at code 15 read no frequency in 16 ns.
     - medium
     - The loop bench's tuning runs kick both tanks near their final swing, as the model bench does
       (``loop-tuning-runs`` note). The start-up margin of the lowest bands is not shown.
     - Loop bench at tt, slow and fast (CI-like run of commit 90986b2). Open (pending ``startup_low_band``).
   * - 63
     - With the larger clock buffers ``vbgn`` settled 24.2 ns after the enable edge at slow and 125 °C, past the
       start-up bench's first read at 24 ns.
     - medium
     - The bench reads from 32 ns (``startup-extracted-settle`` note).
     - Row ``startup`` at tt, slow and fast, both temperature ends (CI-like run of commit 90986b2).
   * - 64
     - Every net coupled to a tank took vcm's 1 V step at the bias enable on top of its park: the varactor
       gates 2.65 to 2.8 V, the switched-out bank nodes 2.4 to 2.67 V and the ladder switch 2.66 V at fast,
       and a fast fall of vcm pulled the same nets under vss.
     - high
     - vcm ramps over about 0.5 us at the rise (12.9 pF on the follower's gate) and drains over several us
       at the fall (an 8 um park). The varactor ladder has no switch and stays biased
       (``qvco-disabled-nets-kick`` note).
     - Row ``device_rating``, cases ``bias_rise`` and ``bias_fall``, at every corner and crossing.
   * - 65
     - The rotation detector's tail nodes float while it is off, and a falling vbn pulled them to -0.36 V,
       1.988 V across the enable switches at fast.
     - high
     - Each tail node is parked on vss by a minimum nfet (``rotation_detect-tail-undershoot`` note).
     - Row ``device_rating``. Row ``startup`` at fast, with the regenerated readout fault still caught.
   * - 66
     - The clock buffers' select gates rose 0.14 V over vdd with the tail ripple at fast.
     - high
     - An equal 0.8 pF MIM cap on each select gate (``clk_buffer-select-coupling`` note).
     - Row ``device_rating``. Rows ``iq_error``, ``duty_low`` and ``duty_high`` in CI.
   * - 67
     - div2_cml's ``outb`` drives only its wire, and each input edge kicked it 120 mV over vdd at fast.
     - medium
     - A 28 fF MIM load on ``outb`` (``div2_cml-converter-overshoot`` note).
     - Row ``device_rating``, row ``divider``. The stress bench's oscillator cases release the divider, so
       ``out`` is seen while the divider counts (row 70).
   * - 68
     - Parked nodes of the bias block (the divider feet, the vbgp sink mirror) were kicked 70 to 180 mV past a
       rail by the enable edges.
     - medium
     - A small MIM cap on each (``bias-vbgp-park`` note).
     - Row ``device_rating``, cases ``bias_rise`` and ``bias_fall``.
   * - 69
     - A switched-in bank node follows the tanks' common mode, which swings about 0.2 V at twice the clock
       frequency, and dips 0.14 V under vss. At fast the bank switches' gates then stand 2.02 to 2.05 V over
       it, and the pmos ``ext`` devices see 1.97 to 1.99 V in the start-up overshoot.
     - high
     - The two tanks' common modes rang against each other through vcm. Each coil's centre tap now reaches
       vcm through about 10 ohm of n-diffusion, which damps that mode (``qvco-tank-common-mode`` note).
     - Row ``device_rating`` at tt, slow, fast and the four crossings. Rows ``band_low``, ``band_high`` and
       ``band_overlap`` at every corner.
   * - 70
     - div2_cml's ``out`` reached 1.949 V at fast while the divider counted, from the converter's gate-drain
       kick, and no stress case ran the divider counting.
     - medium
     - The oscillator cases release the divider at 21 ns, and each slicer output carries a 12 fF MIM load
       (``div2_cml-converter-overshoot`` note).
     - Row ``device_rating`` at every corner and crossing. Row ``divider`` at slow and 4.75 GHz, where a
       larger load miscounted.
   * - 71
     - The controller drops en_bias and en_osc on one clock edge, but the stress bench ran the bias fall with
       the core already off and the core's fall with the bias on.
     - medium
     - A case in which both fall together at code 8 (``stress-results`` note).
     - Row ``device_rating``, case ``fall_together``, at every corner and crossing.
   * - 72
     - With the kit's mismatch the matching loop left UP less DN at 1 to 3 %. Its integrator compared
       ``dummy`` with ``out``, so the follower kept carrying its own offset times about 0.4 mS, and the 25 uA
       range ran out at fast.
     - high
     - The loop nulls the follower's current across a 10 kohm kit resistor, with no integrator gate on
       ``out``, a 65 uA range and an eight-unit reference copy. An offset budget by device group
       (``make pump-budget``) judges it (``charge_pump-mismatch-budget`` note).
     - ``pump_match`` bench with two samples a corner (commit 36017fe): UP less DN within 0.25 % in all six
       draws. ``make pump-budget``: at most 0.58, 0.63 and 0.55 % at 3 sigma at tt, slow and fast over codes 0
       and 31 at both window ends. Rows ``pump_match``, ``pump_dummy``, ``spur`` and the model's filter fit.

Review of the quadrature path, ratings and pump
-----------------------------------------------

The project was read again after the clock buffers were sized by the I/Q budget and the ratings and the
pump's matching loop were repaired, with runs on a clean clone at corners that the project does not run.
The rows here are the cases of that review that bear on the tank and the operating points. Its cases on
the ratings, the pump's gain and CI time are not in this table yet, and stand in signoff/pending under
``crossings``, ``bias_cm_current``, ``pfd_gain``, ``model_comparison``, ``static_offset`` and ``ci_time``.

.. list-table:: Findings on the quadrature path, ratings and pump
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 73
     - The loop bench's transistor cycles at fast failed gmin and source stepping, and ngspice went on from its
       transient op, which left the switched-out bank nodes at 0.51 to 0.62 V instead of 0.92 V. The
       oscillator ran 3.5 MHz slow and the model step error read 19.9 %. At ss, 1.89 V, -40 C the settling
       run's op fell back the same way and dropped the ``.ic``. The first fb edge after the divider's release
       came 6 ps early, and the comparison took it as part of the step.
     - high
     - A fallback to a transient op in any log or pipe batch fails the run under its deck's name
       (``vigiq/spice.py``). Every loop deck starts from an op pass of itself, whose node voltages become its
       ``.nodeset``, and a deck that holds the charge pump gets a pre-pass without it first. The comparison
       takes its step from fb's steady edges and reads the first edge's shift apart (``loop-transient-op``
       note).
     - ``tests/test_spice.py`` and ``tests/test_loop.py``. Row ``model_agreement`` at every corner. The loop
       bench at fast (``signoff sim``, 8.3 % on commit 039134e) and once outside CI at ss, 1.89 V, -40 C
       with high R and C (11.5 %, vctrl at its preset).
   * - 74
     - At tt, 4.0 GHz was reached only on codes 0 to 3, and the range ran from 3.557 to 4.149 GHz. On the
       extracted core the top at fast with high passives was 4.0989 GHz, with no room for the coil's leads and
       the tank's wiring resistance, which are still estimates.
     - high
     - The coil goes from 1.1 to 1.02 nH and the bank capacitors to 1.1 times their area, so that every corner
       and crossing reaches 3 % beyond 3.9 and 4.1 GHz. At tt the rules pick code 5 (``tuning-range-centre``
       note).
     - Own rows ``band_low_margin`` (at most 3.783 GHz) and ``band_high_margin`` (at least 4.223 GHz) at tt,
       slow and fast and at the four crossings, ``crossing_band_overlap`` at the crossings, and
       ``band_code_centre`` (at least four codes from either end) at tt, all on the tuning bench.
       ``tests/test_tuning.py`` runs the band search on known curves.
   * - 75
     - The I/Q spread a pair ran 0.45 to 0.67° in the CI samples against the plan's 0.5°, and the budget left
       out the kit's geometry factor on nfet threshold mismatch.
     - medium
     - The budget now takes each device's sigma as the kit draws it. In the kit's continuous models only
       nfet_01v8 scales its draw by a geometry factor (1.215 at 3/0.5 µm); the draws of nfet_01v8_lvt and
       pfet_01v8 are added after their factors, so the stacks' sigmas do not change. With the factor the
       clock buffer's reference sink, one unit device, was the largest share at tt and fast, and it now takes
       four. The budget was run at tt, slow and fast on the re-centred tank (``iq-buffer-offset`` note). The
       stacks were not enlarged.
     - ``make iq-budget`` at tt, slow and fast, and ``tests/test_iq_budget.py``. The plan's 0.5° a pair is
       met at tt and fast and missed at slow (0.394, 0.604 and 0.358°) and stands in signoff/pending (``iq_pair_budget``).
   * - 76
     - The coil's inductance scales every corner alike and cannot widen the range, and the crossings'
       extremes left too small a ratio for 3 % at both ends.
     - high
     - On the extracted core the extremes spanned 1.1150 against the 1.1163 needed, and the bank's span grows
       by about 1 %, which leaves 0.6 % beyond the 3 % at the top and 0.5 % at the bottom. The plan's 1.5 %
       was not taken, because with a bank 1.2 times its area codes 14 and 15 at slow fall under the tuning
       bench's 0.2 V from its kick (``tuning-range-centre`` note). A fresh reader reviewed that change (rows
       77 to 83).
     - Rows ``band_low_margin``, ``band_high_margin`` and ``crossing_band_overlap`` at every corner and
       crossing.

Review of the changed tuning range
----------------------------------

One fresh reader worked cases through the plan with the tuning range changed as in row 76, by reading the
specification and the plan alone.

.. list-table:: Findings on the changed tuning range
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 77
     - At slow the band search counts code 15 first at the middle tap over 1024 reference cycles. Code 15
       there decays from the tuning bench's kick with a time constant of about 9 ns (about 17 ns before the
       change), so the count reads a dead fb and the controller ends in ``cal_fail`` at slow.
     - high
     - Not built. Every code that the controller can visit must hold an oscillation at every corner. The
       levers tried at slow (wider bank switches, more nmos or pmos stack overdrive) are in the
       ``tuning-range-centre`` note; none holds code 15 at the middle tap at a cost the power row allows.
     - Open in signoff/pending (``startup_low_band``).
   * - 78
     - No CI run sees row 77. The loop bench and the model take band codes from kicked runs, which give a
       frequency for a decaying oscillation.
     - high
     - Not built. A tuning bench that fails any code whose swing decays from its kick comes with the fix of
       row 77, since today's design would fail it at slow.
     - Open in signoff/pending (``startup_low_band``).
   * - 79
     - With the bank at 1.1 times its area codes 14 and 15 also decay at slow, only more slowly than at 1.2
       times. The choice between the two rests on the tuning bench's 0.2 V, not on a held oscillation.
     - medium
     - Granted. The choice is the largest bank whose every code still passes the tuning bench at every corner.
       Codes 12 to 15 at the middle tap and 11 to 15 at the bottom decay at slow (the note gives the swings).
     - Open in signoff/pending (``startup_low_band``).
   * - 80
     - The tuning rows at slow credit range and overlap to bands that do not hold an oscillation.
     - medium
     - At slow the lowest code that holds at the bottom of the window is code 10, which reaches 3.767 GHz, so
       the 3 % margin at the bottom is met by a band that runs. The rows themselves still take code 15.
     - Tuning bench at slow (``signoff sim``, the note's figures). Open in signoff/pending
       (``startup_low_band``).
   * - 81
     - The margins that short runs predicted were 0.57 % at the top and 0.34 % at the bottom, not about 0.5 %
       at each end.
     - low
     - Measured on the tuning bench: 4.2487 GHz at fast with high passives (0.6 %) and 3.7646 GHz at fast and
       hot (0.5 %).
     - Rows ``band_high_margin`` and ``band_low_margin`` at every corner and crossing.
   * - 82
     - The cost of 30 % more nmos overdrive, 6.8 mW at tt, is more than square law on the core's 4.0 mA
       budget gives (5.0 mW).
     - low
     - Measured, not computed: the tuning bench's supply current at tt rose from 15.5 to 19.3 mA at code 5
       with that overdrive (scratch run), because the nmos stacks' extra current also pulls the tank's common
       mode down.
     - ``tuning-range-centre`` note.
   * - 83
     - The figures that follow the coil (Kvco, overlap, swing) were not restated for 1.02 nH.
     - low
     - Restated from the runs: Kvco 115 to 168 MHz/V at the codes that reach 4.0 GHz, overlap 229 to 338 %, and
       the README's tables from the CI run that they name.
     - Rows ``band_overlap`` and ``crossing_band_overlap``, the tuning bench's Kvco figures, the README.

Repairs after the re-centred tank
---------------------------------

These faults were found by benches, not by a reader: row 84 by the stress bench once the bank had grown,
row 85 by the band step bench.

.. list-table:: Repairs after the re-centred tank
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 84
     - With the bank at 1.1 times its area, the bit-3 switches and pull-downs reached 1.963 V gate to bulk at
       fast_high_passives when en fell in band15_low, because the switched-in bank nodes dipped below vss
       with the tanks' common-mode step.
     - high
     - Bank pull-downs of 1.5/0.5 µm in place of 0.42/0.5 µm hold the nodes at vss (1.947 V). A capacitor on
       band3 was tried first and only moved the stress to the rise of en (``qvco-bank-pull-down`` note).
     - Row ``device_rating`` at every corner and crossing.
   * - 85
     - After band search's step to code 15 at fast_hot, 0.16 V at div2_cml's clock gates left its latches
       stopped, and fb ran at 16 cycles.
     - high
     - 8 µm latch pairs; larger slicers (``div2_cml-weak-clock`` note).
     - Row ``divider_band_step``, the ``divider`` bench's weak case.
