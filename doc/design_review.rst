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
