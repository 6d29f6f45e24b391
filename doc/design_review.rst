Design review
=============

The plan was reviewed twice before any circuit existed. Each finding below gives the case that
failed on paper, its severity, what was built to fix it, and the bench and row of
``signoff/scabgr.toml`` that now covers it. Rows marked *project* are the project's own rows in
that file; the others are the specification's. Figures quoted here are schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - M2 drained into the PMOS diode node, so its VDS moved with VDD and DIBL shifted VREF by
       4 to 5 mV from 2.7 to 3.6 V.
     - high
     - Both pair devices are cascoded (``xmc1``, ``xmc2`` in ``ptat_core``), M1's diode is taken
       from its cascode drain, and the cascode gates sit I0 x Rb (about 0.25 V) above the gate line.
     - ``line`` bench, row ``line`` at every corner (0.15 mV at tt, 0.21 mV at ss_cold); row
       ``core_saturation`` (*project*) at 2.7 V, 110 mV of least margin at ss_cold.
   * - 2
     - The untrimmed budget took a mirror error as e x VT instead of e x (VT + ID/gm), and with the
       pnp beta and resistor heads ss_cold reached 2.6 % at 3 sigma.
     - high
     - PMOS mirrors of W x L = 1600 um2 (w=100 l=16), NMOS pair W/L = 25 with W x L = 1600 um2,
       all resistors from one unit (w=3 l=7.76) heads included.
     - ``untrimmed`` bench, row ``vref_untrimmed`` (30 samples at each corner); 1.22 % at tt.
   * - 3
     - At ss_cold the pin never crosses 2.7 V behind the 10 ohm source, so settling had no start.
     - high
     - Settling is counted from the source, ahead of its impedance, reaching min(2.7 V, corner VDD);
       that moment is printed as ``supply_start_us``.
     - ``startup`` bench, row ``startup`` at both ramps and every corner; the test
       ``test_settle_after_supply_ramp`` and ``test_supply_start_ramp_ending_at_level`` in ``tests/test_measure.py``.
   * - 4
     - Body effect of the pair (its sources on the emitters) left no headroom for the cascodes at
       ss_cold.
     - medium
     - Pair, cascodes and the cascode-bias sink share one isolated p-well tied to Q1's emitter;
       L = 8 um; PMOS overdrive 0.14 V at ss_cold.
     - ``line`` and ``startup`` at ss_cold (run once, results in the README); row
       ``core_saturation`` (*project*).
   * - 5
     - su_off only clamped the gate lines, so VREF and VBE decayed for milliseconds and the release
       was timed from 0.84 V.
     - high
     - su_off also discharges the string top and VREF through 5 V NMOS switches in ``startup`` and
       pulls the sense node low, so the injector restarts the core on release.
     - ``testmode`` bench, rows ``vref_clamped``, ``bias_channel_clamped`` and
       ``release_settle`` (*project*).
   * - 6
     - A registered trim multiplexer left the trim at 0000 after reset until a latch.
     - high
     - The TRIM pins are VDD-domain pins that reach the tree through ``trim_select`` with no
       register; the word's trim_val acts only while trim_ovr is set.
     - ``top`` bench with the pins at -5, rows ``vref_typical`` and ``trim_pins_span``
       (*project*). The controller's own reset and override cases are in ``ctrl_sim`` (rows
       ``ctrl_bench`` and ``ctrl_reset``).
   * - 7
     - With VDD up and RST_N already high, VDDL rising handed random flip-flop states to the
       analog side.
     - medium
     - ``vddl_detect`` holds every control line at 0 until the shifted RST_N has been low with
       VDDL up (see also cases 3 below).
     - ``testmode`` row ``vddl_cycle_keeps_reset_state`` (*project*); ``ctrl_path`` row
       ``control_lines`` (*project*).
   * - 8
     - Trimming to 1.230 V instead of the zero-TC voltage tilted the tt curve to 31 ppm/C.
     - medium
     - Code 0 sits on unit 102 of the string, the tt zero-TC tap; the nominal is the tc bench's
       VREF at code 0 and tt, 1.228676 V, in ``benches/nominal.spice``.
     - ``tc`` bench, rows ``tc_box`` and ``tc_box_typical`` (19.5 ppm/C at tt).
   * - 9
     - 1.5 uA a side with Cc of 4 pF put the GBW at 1.3 to 1.6 MHz and left 55 degrees at ff_hot.
     - medium
     - Cc = 5 pF with 1.5 uA a side (0.87 MHz at tt), Rz = 25 kohm, and an output pole more than
       2.5 times the GBW at every corner.
     - ``loop`` bench, row ``buffer_pm`` at every corner (69 degrees at ff_hot).
   * - 10
     - The CPU and current tables did not add up.
     - low
     - Tables redone; the vddl_detect pull-up draws 55 nA with VDDL up.
     - Row ``supply_current`` (33.4 uA at tt) and the CI run time.

Second review
-------------

Each case below held for the plan as it was written. The shortest run that shows it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With VDDL up before VDD (or through a VDD dropout), the hold latch had no defined power-up
       state, could come up holding, and the test port and trim pins were then ignored.
     - high
     - The latch is set-dominant on the raw VDDL-low signal and powers up released, by 200 fF MIM
       caps on its two nodes. Without the caps, ``ctrl_path`` at ff_hot showed the hold set after a
       1 ms VDD ramp with VDDL up.
     - ``testmode`` rows ``testport_after_vddl_first`` and ``vdd_dropout`` (*project*), with the
       TRIM pins at -5; ``ctrl_path`` row ``control_lines``.
   * - 2
     - The hold forced the trim lines to 0, so with VDDL down a trimmed part ran untrimmed and its
       start-up settled to the wrong value.
     - high
     - TRIM[3:0] are in the VDD domain and ``trim_select`` picks pins or trim_val after the level
       shifters; the hold forces trim_ovr to 0, so the pins act with VDDL down.
     - ``startup`` bench runs with VDDL at 0 and the pins at -5, so its final value is the trimmed
       one; ``ctrl_path`` row ``control_lines``.
   * - 3
     - The hold forced the shifted RST_N low, which released the hold as soon as VDDL came back,
       without a reset.
     - high
     - The RST_N shifter is forced to 1 by the raw VDDL-low signal, never by the hold.
       With the old connection, ``testmode`` gave ``vddl_cycle_err_pct`` = -100 % (VREF clamped
       by the stale su_off) at tt.
     - ``testmode`` row ``vddl_cycle_keeps_reset_state`` (*project*), which loads su_off = 1
       before VDDL is cycled with RST_N high.
   * - 4
     - No row judged the test port's channels or the path from the TRIM pins to VREF.
     - medium
     - Project rows on each channel, the clamp, the release and the trim path.
     - *project* rows ``trim_pins_span``, ``atest_vbe``, ``atest_ptat``, ``atest_bias``,
       ``vref_clamped``, ``bias_channel_clamped``, ``release_settle``, ``control_lines``.

Review of the first cut
-----------------------

The first cut was read again once it held every row, with deliberate slips planted in a private
copy and runs at corners it had not been tuned on. These findings are about what the benches
could not see and what would break once the core is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 11
     - Switching the test copy left its drain floating, so it fell into triode and moved charge
       on pg and pcas. The bias outputs jumped by +23 % and -8 % for 3 us and VREF by about 4 %.
     - high
     - The copy always flows, into 4R or ATEST, steered by two switches that a slow cross-coupled
       NAND pair ramps make-before-break (``test_mux``). The shifters' and decode gates' edges were
       slowed, since their supply pulses gave the outputs nanosecond kicks behind 10 ohm.
     - ``testswitch`` bench, rows ``testswitch_vref`` (at most 1 %) and ``testswitch_bias``
       (at most 2 %) (*project*).
   * - 12
     - The injector drove the gate line above its final value, so VREF overshot by 7 to 12 % on a
       ramp and by about 25 % on every su_off release.
     - medium
     - Injector at W/L = 1/48 (1 to 3 uA, below I0), so the core comes up from below.
     - Rows ``startup_overshoot`` and ``release_overshoot`` (*project*), at most 5 %, both ramps.
       The release still missed it at four cold crossings until the buffer's second-stage gate
       was preset during su_off (``doc/notes.md``); ``doc/crossings.md`` has the crossings.
   * - 13
     - ``ctrl_path`` built its own copy of the shifters and hold logic, so a slip in the macro's
       wiring did not reach it.
     - high
     - The bench instantiates ``spice/scabgr.spice`` and reads its nets. With the RST_N shifter's
       force input tied to vdd it reads 76 wrong lines at tt.
     - Row ``control_lines`` (*project*), and the planted fault ``rstn_force_tied_high``.
   * - 14
     - The VDD dropout followed a reset, nothing checked the clamp before the VDDL cycle, and
       figures that compared two equal measures read exactly 0.
     - medium
     - The dropout runs with an override loaded and no reset, the clamp is read before the VDDL
       cycle, and a reset after it must let a new override move VREF by 8 codes.
     - Rows ``vdd_dropout``, ``vref_clamped_before_cycle``, ``testport_after_reset`` and
       ``vddl_cycle_keeps_reset_state`` (*project*), each shown to move on a slip in a private copy.
   * - 15
     - Settling of a dead reference read 0 us.
     - medium
     - ``vref_settle_time`` raises when the final value is outside 1.14 to 1.26 V.
     - ``tests/test_measure.py``, a flat 5 mV waveform.
   * - 16
     - ``line.sp`` probed devices inside ``ptat_core``, which are renumbered on extraction.
     - high
     - Replicas of each device in the bench, with their terminals forced to the labelled nets,
       give VDS and VDSAT at the run's own corner. No bench probes a device inside a drawn cell.
     - Rows ``line`` and ``core_saturation`` on the extracted core.
   * - 17
     - The p-well capacitor's reason (leakage of the kit's pw2dn diode) was false, and the ideal
       capacitor coupled VDD into Q1's emitter.
     - medium
     - The comment and the design note are corrected, and the ideal capacitor is gone. The deep
       n-well is a net of its own on VDD, and the extraction carries the junction.
     - LVS of ``ptat_core`` in ``signoff/scabgr_core.toml``; ``psrr`` at every corner.
   * - 18
     - VREF could not bias the deep n-well, since on a ramp or release it starts at 0 while e1 is
       already up.
     - medium
     - The deep n-well stays on VDD. A filter through a PMOS diode was tried for supply rejection
       and left the well 0.59 V below e1 on a 10 us ramp, so it was dropped.
     - Rows ``dnw_above_pwell_startup`` and ``dnw_above_pwell_release`` (*project*).
   * - 19
     - The model's PTAT term cannot reach 2 mV.
     - high
     - The model takes VBE of Q3 in its usual form and the string's code-0 drop as a cubic in
       temperature, both fitted from the output branch on the core, and I0 from a bench copy of
       the mirror. The buffer's offset is fitted alone. The largest difference from the macro's
       transistors is 0.08 to 0.10 mV.
     - ``model`` bench, row ``model_agreement`` at every corner (at most 2 mV).
   * - 20
     - No figure of the model can move.
     - medium
     - The model bench also prints the model's own VREF at 27 C and code 0 against the nominal,
       and its box TC at the code it trims to. Code 0 one unit high moves the first by 4.95 mV.
     - Rows ``model_vref_code0`` (within 2 mV) and ``model_tc`` (*project*). The planted fault
       ``code0_tap_one_high`` is caught on the ``untrimmed`` bench by row ``vref_code0_nominal``
       (*project*), whose nominal part reads 0.40 % high with it.
   * - 21
     - SCK edges slower than the cell library allows.
     - low
     - The SDC gives SCK at 10 MHz, SDI, SLATCH and RST_N launched off SCK's falling edge and a
       1.4 ns input transition, inside the library's 1.5 ns. In the benches the serial pins change
       with SCK's falling edge, through 500 ohm and 0.4 pF from 1.5 ns source edges (about 1.3 ns
       from 10 to 90 %) in place of 2 kohm and 1 pF.
     - ``ctrl_flow`` bench, rows ``ctrl_setup_slack``, ``ctrl_hold_slack`` and ``ctrl_route``;
       ``tests/test_stimulus.py`` for the benches' edges.
   * - 22
     - ``vref_buffer``'s xm8 in the 2 to 4 um PMOS bin, three false comments, and a phase margin
       that was not wrapped.
     - low
     - xm8 is w=200 l=4, the comments are corrected, and ``phase_margin`` wraps into
       (-180, 180] degrees.
     - Row ``buffer_pm``; ``tests/test_measure.py``, an unwrapped -409 degrees reads 131.

Review of the finished specification
------------------------------------

Once every row of the specification held with the core drawn, the macro was read again as a
whole, and the cases that no bench ran were simulated beside it: the trimmed TC over mismatch,
the output noise, IBIAS over its compliance and a supply step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 23
     - The trimmed TC was shown for the nominal part only, which trims to code 0. Over 30
       samples a corner each trimmed at 27 C to its own code, mean + 3 sigma is about
       41 ppm/C.
     - medium
     - ``make tc-mismatch`` runs the ``tc`` bench over 30 fixed-seed samples a corner in both
       modes and splits each sample's error into a constant and a PTAT part, which the model's
       trim record draws from. Three attempts to bring mode 0 to 30 ppm/C at mean + 3 sigma are
       in ``doc/notes.md``. None reached it with the specification's 3x3 array.
     - ``doc/tc_mismatch.md`` and ``doc/tc_mismatch.toml``; ``doc/trim_record.md``; the
       datasheet's TC rows.
   * - 24
     - The VDDL level of the release was read on the shifters' outputs, while the lines are let
       go when hold falls. The order of the RST_N shifter after the data shifters rested on
       17 mV that nothing set.
     - low
     - ``level_shift_rstn`` flips about 0.1 V of VDDL after the data shifters by construction,
       and ``vddl_threshold`` is read where hold falls.
     - ``release_order`` bench, rows ``release_order`` at every corner and
       ``release_order_mismatch`` over 30 samples at tt (at least 50 mV, *project*);
       ``vddl_threshold``.
   * - 25
     - The production test selected the bias channel before ATEST was forced, into an open pin.
     - low
     - Step 5 of the procedure forces ATEST to 1 V first and releases it after the channel is
       deselected, in the order that ``testswitch`` runs.
     - ``testswitch`` bench, rows ``testswitch_vref`` and ``testswitch_bias``.
   * - 26
     - VREF's noise was not characterised.
     - medium
     - A ``noise`` bench runs ``.noise`` on the whole macro with the sparse solver in both
       modes and sorts ngspice's per-device list into device groups. VREF has 905 to 917 nV/rtHz
       at 1 kHz and 111 to 122 uV rms from 10 Hz to 100 kHz at the three corners, with Q1, the
       Q2 units and the core's mirror and pair the largest groups.
     - Rows ``vref_noise_rms``, ``vref_noise_1khz`` and their mode-1 rows (*project*); the
       datasheet's noise table.
   * - 27
     - A leftover ``ptat_core.tcl.orig`` was committed, and the core cell is 4.3 times its
       device footprint.
     - low
     - The leftover is gone. ``vref_buffer`` and ``bias_out`` are placed closely, at 1.05 and
       1.41 times their device footprints.
     - ``signoff/scabgr_buffer.toml`` and ``signoff/scabgr_bias.toml``; the datasheet's area
       table.

Review of the curvature mode
----------------------------

The curvature mode, the noise bench and the drawn buffer and bias outputs were read, and a clean
clone's sign-off was timed. Findings 34 and 35 need the core's second version, which comes after
the remaining blocks are drawn; until then their rows point at the records that give both modes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 28
     - The production test trimmed and screened every part against mode 0's figures. With CURV
       high at tt, VBE on ATEST read 700.5 mV against the 722 ± 10 mV window of step 3, and the
       trim search picked code +4 against mode 1's nominal.
     - high
     - CURV is in the pin table and held at its final level from power-up through the test, and
       each step's target and window is given for each mode (VBE 700 ± 10 mV with CURV high). A
       ``production`` bench runs steps 1, 2, 3 and 6 through the serial port in both modes and
       finds the same part's code again with the trim bench's search.
     - Rows ``production_trim_code``, ``curv_production_trim_code`` (the test's code less the
       trim bench's, 0 at every corner), ``production_vbe`` and ``curv_production_vbe``, all at
       27 C (*project*).
   * - 29
     - CURV had no defined level short of the rails and none when open. Q5's bases ran from
       the first inverter, so a pin at 2.2 V moved VREF by 12.3 mV at tt.
     - medium
     - ``curv_input``: a pull-down of ten long NMOS devices (0.80 to 1.21 uA), a Schmitt
       trigger that switches at 52 to 56 % of VDD rising and 38 to 43 % falling at the CI
       corners, and an inverter of its own for Q5's bases, whose drop is 13 to 21 uV. The block
       is the macro's last instance, so every other block keeps its mismatch draws.
     - ``curv_pin`` bench, rows ``curv_pin_open``, ``curv_pin_low_level``,
       ``curv_pin_high_level``, ``curv_pin_held`` (at most 0.1 mV),
       ``curv_pin_threshold_rise`` and ``curv_pin_threshold_fall`` (*project*); fault
       ``curv_pulldown_missing``; ``doc/crossings.md``.
   * - 30
     - The TC record over mismatch was not committed, and the model's trim record could not show
       the spread of the hinge knees.
     - medium
     - ``doc/tc_mismatch.md`` holds both modes at three corners. A knee record runs the 30
       samples again at tt and fits each sample's mode-1 difference with the model's two
       hinges: 2.4 K and 4.1 K of knee spread (1 sigma), correlated with each other and with
       the constant error. The trim record draws each mode-1 part's knees from that, given its
       constant and PTAT parts, and gives 43.9 to 46.6 ppm/C at mean + 3 sigma in mode 1.
     - ``doc/tc_mismatch.md``, ``doc/knee_spread.toml`` (``make knee-record``) and
       ``doc/trim_record.md``.
   * - 31
     - The crossings had not been rerun with the mode.
     - low
     - ``make crossings`` runs the ``tc`` bench at eight crossings and the ``line`` and
       ``curv_pin`` benches at their crossings, and gives both modes and each trim code side by
       side.
     - ``doc/crossings.md``.
   * - 32
     - The mode-1 noise rows capped mode 1 from mode 0's worst corner, which at tt allowed 15 %.
     - low
     - The noise bench prints the ratio of mode 1 to mode 0 on the same part at each corner.
     - Rows ``curv_vref_noise_rms`` and ``curv_vref_noise_1khz``, at most 1.10 (*project*).
   * - 33
     - Sign-off took 48 minutes on 8 cores. The trim bench solved 34 operating points from
       scratch for each of its 90 samples, and the code-0 and curvature faults reran the
       ``model`` and ``tc`` benches at every corner with two cores each.
     - medium
     - The trim bench and the ``tc`` bench's mode 0 solve only the codes that bracket the
       nominal, which gives the same codes and errors. The two faults are caught by rows on the
       nominal part's code-0 VREF on the ``untrimmed`` bench. Every row, sample, corner and
       fault is kept.
     - The time of ``.ci/run`` on a clean clone; ``doc/notes.md`` has the times of each bench
       before and after.
   * - 34
     - On real parts the mode gains nothing at mean + 3 sigma (40.0 to 41.7 ppm/C against 41.2
       to 44.4 in mode 0), since a trim at 27 C turns a constant error into a slope.
     - high
     - Not repaired yet. The core's second version, with a fine trim that scales VREF as a
       whole, comes after the remaining blocks are drawn.
     - ``doc/tc_mismatch.md``, both modes at three corners; the second core's record later.
   * - 35
     - A process shift of VBE at the sf crossings is trimmed with a PTAT step, which takes the
       nominal part's mode-1 TC from 3.4 ppm/C at code 0 to 15.2 at code +1 at sf_cold.
     - high
     - Not repaired yet, as finding 34.
     - ``doc/crossings.md``, which gives both modes' code and TC at every crossing; the second
       core's rows later.
   * - 36
     - Mode 1's line failed at the hot 2.7 V crossings, where the pin held at 2.7 V ends at
       0.75 VDD.
     - high
     - The receiver of finding 29 holds the mode at any fixed level above its switching point.
     - Row ``curv_line`` at every corner and at the crossings (``doc/crossings.md``); row
       ``curv_pin_held``.
   * - 37
     - The testswitch rows, the VBE channel's offset and VREF's load were stated without their
       conditions.
     - low
     - The README and the datasheet give the conditions; no circuit changed.
     - None run; documents only.
