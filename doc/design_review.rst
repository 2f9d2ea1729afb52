Design review findings
======================

The plan of the lane was reviewed twice before and during the first transistor cut. The reviewers worked from the specification and the plan alone, by reading and arithmetic, and each finding names a case that fails. The tables give the project's fix and the test or run that covers each finding. Where that test belongs to a part that is not built yet, the entry says so, and the part stands on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sequencer on CK312 that resets the divider stops CK312, so its own reset never ends and no time-out can fire.
     - serious
     - The divider is reset by RST_N alone, and the release passes a two-flop synchroniser on the 1.25 GHz clock. The sequencer never touches it.
     - The lane benches start from RST_N and print the first CK312 edge (``ck312_first_ns``). The logic bench case ``divider_stops_ck312_in_reset`` holds CK312 during reset and checks that the sequencer comes up once it runs.
   * - R2
     - A channel with frequency-independent L and C and G proportional to frequency has the loss of a line without its phase, so the pulse starts about 4.5 UI ahead of the line delay.
     - serious
     - Skin impedance R_s sqrt(f)(1 + j), Djordjevic-Sarkar permittivity, and the delay taken at high frequency before the vector fit.
     - ``tests/test_channel.py``: loss at 1.25 GHz within 0.1 dB, under 1 % of the main cursor ahead of the delay, SPICE pulse against the FFT of S21 within 2 % of the main cursor.
   * - R3
     - A noiseless far-end count is zero at every post code on both channels, so the preset search cannot rank codes and auto mode never leaves short mode.
     - serious
     - The far end counts at a margined slicer (0.25 UI and 20 mV either side of the eye centre) with 2 ps rms random jitter. Ties go to the middle of the longest run.
     - Logic bench cases on the nominal link model: long mode on 14 dB, short mode on 4 dB, and auto mode on each. The model bench prints the codes found at every corner.
   * - R4
     - A sign-only detector ends a step past zero, and offset, ripple and the smaller trim gain at ff_cold take the mismatch past 0.03 UI or run the trim to its end on a legal 45/55 clock.
     - serious
     - Trim range at least 6 % at tt and 5.5 % at every corner, step at most 0.4 %. Detector offset and ripple budgets. The dcc bench follows the RTL's search and flag rule.
     - Row ``dcc_even_odd_mismatch`` over six mismatch samples at 45/55 and 55/45. ``tests/test_dcc_replay.py`` gives the RTL and the dcc bench's search the same decisions and compares their codes and flags.
   * - R5
     - Bits compared before the coupling network has recovered its bias are compared on an unsettled lane, and a short run leaves fewer than 127 settled bits.
     - serious
     - High-pass corner of 20 to 50 MHz, clock started at its mid-level, compare window from the measured latency plus the pulse span, about 230 UI a run.
     - The lane benches print latency and bits. ``lowstack.checker`` refuses a window that starts early, with its own test.
   * - R6
     - The clock amplitude at the multiplexer gates, not IREF, sets the multiplexer current, and the stack may leave saturation at ss_cold.
     - minor
     - The multiplexer current is printed at every corner. A clocked replica servo is added if it moves by more than 20 %.
     - The lane and muxdrv4 benches print ``mux_current_ma`` at every corner, and the crossed-corner runs of muxdrv4 give it there. The servo was added (finding D5).
   * - R7
     - CI time grows past the estimate when the dcc bench runs one transient per decision and faults rerun lane rows.
     - minor
     - One transient per dcc sample, faults aimed at short benches.
     - The CI wall time is recorded in the README.

Second review
-------------

Every case below held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The training pattern's polarity, the sense of DCD_OUT and the direction of TRIM were undefined. An RTL that sends ``8'b10101010`` and a dcc bench that assumes a first bit of 1 see opposite signs, so the loop runs the wrong way and a correctable clock raises the failure flag.
     - serious
     - TRIM is defined in the port table (code 16 gives no correction, a higher code lengthens the CK_P high phase). The training byte is ``8'h55`` (D[0] = 1, so the even bit is 1). The dcc bench is to take its multiplexer data from the RTL's byte and replay its decisions through the RTL.
     - The trim now acts at the multiplexer gates (finding D3). The dcc bench sends the RTL's byte and follows its search, ``tests/test_dcc_replay.py`` compares the two, and the logic bench runs the loop on both clock duties.
   * - S2
     - D[7:0] had no capture edge or timing budget, and the lane bench clocks its flip-flops directly, so a late RTL clock tree can change D while the tree samples it.
     - serious
     - D[7:0] is captured on the rising edge of CK312 in a full-cycle path from the launching edge. Setup and hold at the lane pins are given in the datasheet.
     - Setup and hold were measured on the data-path bench. ``flow/lane_logic.sdc`` constrains D[7:0] to the next CK312 rising edge with 0.25 ns of setup and -0.1 ns of hold, the routed logic's D arrives 0.442 to 1.187 ns after CK312 over both corners, and ``make data-arrival`` ran the lane at tt and ss_hot with D arriving earlier and later than that window, without error.
   * - S3
     - Training on one polarity of the clock pattern turns driver offset into a clock skew that the row does not see, adding about 0.005 UI to a budget already at 0.0275 UI.
     - minor
     - Run the search on both polarities and average the codes, and compute the row's mismatch from both polarities.
     - The RTL and the dcc bench's search train on 8'h55 and 8'hAA and average the codes. The dcc bench computes the mismatch from both polarities.
   * - S4
     - A far-end error count is not tied to the code in force when it was counted, so a count that began during training moves auto mode to long mode and late counts are credited to the next preset.
     - serious
     - A readable candidate number that changes once a code and PRBS7 are in force. The far end restarts its count on reading it and returns it with the count, and the RTL ignores any other number.
     - The logic bench case ``stale_candidate_numbers_ignored``.
   * - S5
     - Drawn cells are extracted on their own, so the nets between blocks (clock trunk, latch-to-latch, multiplexer-to-driver) would lose their wire estimates and the extracted lane would run faster than the real one.
     - serious
     - A net between blocks keeps its estimate in the parent netlist until that net itself is drawn and extracted. Only estimates for wiring inside a drawn cell are removed.
     - ``cells/lane.sp`` and ``cells/retimer.sp`` carry the estimates on the nets between blocks. No estimate lay inside the drawn multiplexer, coupling network or CML latch, so none was removed when their extracted netlists replaced the schematics in every lane bench.

Review of the first transistor lane
-----------------------------------

The first-cut lane was read as a whole, with its netlists, benches, pending list and a clean-clone CI run. The findings changed the plan where the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The latch tree lost bits at the slow corners (26 errors in 164 bits at ss_hot, no alignment at ss_cold), because the 4:2 flip-flops took the 8:4 streams on the CK625 rise only 800 ps after the CK625 fall that made them, and the divider delay to CK312 (about 490 ps at ss_hot) sat inside that window.
     - serious
     - The 4:2 flip-flops capture on CK625 falling, the edge that makes the next CK312 edge, so a divider delay lies inside a handoff's window and never between its edges. The CK1250 retiming flip-flops are reset-free on a local clock buffer.
     - Rows ``lane_14db_errors`` and ``lane_14db_bits`` at every corner. Project rows ``margin_setup``, ``margin_hold`` and ``margin_late_hold`` (at least 150 ps) from the margin bench at every corner.
   * - D2
     - The data path was designed and checked at tt only.
     - serious
     - Block benches run at every locked corner while designing, and ``make crossed`` runs each block's shortest bench at the crossed corners.
     - The crossed-corner table in the datasheet.
   * - D3
     - A duty trim ahead of the coupling networks is removed by them (45.0 % to 48.7 % at the multiplexer output over every code at tt).
     - serious
     - A 5-bit gate trim DAC offsets VBCK_P against VBCK_N behind the coupling networks, and the clock buffer has no trim.
     - Row ``dcc_even_odd_mismatch``. The trim range and step at every corner in the datasheet.
   * - D4
     - The multiplexer's output edge into the driver is 96 to 102 ps (20-80 %) at tt against an 80 ps budget.
     - minor
     - Not met. The gate clock's own edge is 76 to 82 ps, and smaller driver pairs, lower loads and a faster clock buffer each left the output edge at 87 ps or more. The eye margin at the slow corners is shown instead.
     - muxdrv4 prints the edge at every corner (106 to 113 ps) with its eye (474 mV at ss_hot against 200 mV). lane14 prints the far-end eye at ss_hot and ss_cold.
   * - D5
     - The multiplexer current fell 20 % from tt at ss_hot, and a crossed corner (ff at 1.26 V and -40 C with worst-case passives) raised it by 21 %.
     - minor
     - VBCK comes from a replica servo whose replicas sit on the main multiplexer's gates, with their average current held to four IREF units.
     - muxdrv4 and the lane benches print the multiplexer current at every corner. The crossed-corner runs of muxdrv4.
   * - D6
     - A lane run costs 2.1 CPU s a simulated UI, twice the plan's figure.
     - minor
     - Measured first: the transistor count sets the cost (latch tree 45 %, bit source 31 %). Skipping gmin stepping and using KLU bring it to 1.56 CPU s a simulated UI at tt. The plan's figure is still missed.
     - The lane-cost entry in ``doc/failures.rst``. CI wall time in the README.
   * - D7
     - Design runs held their own copy of the locked corners.
     - minor
     - ``lowstack/corners.py`` reads the corners from ``signoff/lane.limits.toml`` and holds the crossed corners in one table.
     - ``tests/test_crossed.py`` and the crossed-corner runner.
   * - D8
     - ``make lane`` exited with an error on a clean clone, because ``signoff sim`` failed on a row with no figure.
     - serious
     - Every lane14 row now has its figure. ``make lane`` fails only when the lane itself fails.
     - ``make lane`` from a clean clone.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A detector that averages the pad voltage nulls 9 to 15 mV before the crossings balance, because the gate offset makes the even and odd swings unequal.
     - serious
     - A limiter ahead of the detector's RC. The dcc bench prints the detector null and the crossing null apart.
     - Row ``dcc_even_odd_mismatch`` and the two nulls printed by the dcc bench.
   * - C2
     - A dcc sample with ten 60 ns decisions costs about 9 CPU minutes.
     - serious
     - The detector starts at its operating point, both polarities run in one transient, and each code is strobed as the gate bias settles.
     - The dcc bench's CPU time per sample, recorded in the datasheet.
   * - C3
     - A 5-bit trim centred on code 16 cannot give 6 % of range with a 0.4 % step.
     - serious
     - Range set from need (at least 4.5 % at every corner), step at most 0.3 % at the corner of highest gain, and each clock's code at least 1 % of duty inside the ends.
     - The trim range and step at every corner in the datasheet.
   * - C4
     - The 8:4 to 4:2 window is 800 ps, and latch pairs on one clock edge hold by one clock-to-Q.
     - minor
     - Each handoff's window is stated in the datasheet. Setup is held at the slow corners and hold at the fast one.
     - The margin bench at every locked corner and at the crossed corners.
   * - C5
     - A clock transistor is barely off at the top trim code at ff_cold.
     - minor
     - The off-state current is printed at the end codes at ff_cold.
     - muxdrv4 at ff_cold: 82 uA at code 16 and about 200 uA at codes 0 and 31, about 5 % of a device's on-current.
   * - C6
     - The CI estimate left out solver retries.
     - minor
     - The lane benches print ``solver_retries``.
     - CI wall time in the README.
