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
     - The lane benches print latency and bits. ``lowstack.model.checker`` refuses a window that starts early, with its own test.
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
     - Measured first: the transistor count sets the cost (latch tree 45 %, bit source 31 %). Skipping gmin stepping and using KLU brought it to 1.56 CPU s a simulated UI at tt. With the block decks settled without a step limit and the runs sized for 136 compared bits, the lane runs took 0.89 to 0.92 CPU s a simulated UI at tt and up to 1.18 at ff_cold in the clean-clone CI run on commit 7b4980a, which meets the plan's figure at tt.
     - The lane-cost entry in ``doc/failures.rst``. CI wall time in the README.
   * - D7
     - Design runs held their own copy of the locked corners.
     - minor
     - ``lowstack/blocks/corners.py`` reads the corners from ``signoff/lane.limits.toml`` and holds the crossed corners in one table.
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

Review of the signed-off lane
-----------------------------

The signed-off lane was read netlist by netlist, trained around the link model in Icarus with cases of the reviewers' own, and its channels and model were compared with an outside tool. The reviewers' cases are not part of the project, so each finding below is covered by a case or a bench written here from the failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - POST 7 to 8 under PRBS7 switched tail DAC gates onto VBN, which also biases the clock buffer, latches, servo and trim DAC. VBN fell 38 mV and the clock swing 29 % for about 130 ns at tt, and the far-end margin at ss_cold fell from 69 to 31 mV.
     - serious
     - The tail DAC takes its gate line VBT from a reference branch of its own in the bias cell, with its own decoupling. SETTLE has a floor of 48 cycles, and POST changes only in training.
     - The post step bench at every corner, with the project's rows on the VBN step and the clock swing after it. Logic bench case for the SETTLE floor.
   * - A2
     - Supply ripple reaches the pad edges: 40 mVpp on VDD at 312.5 MHz moves them 2.4 ps pp, and at 1.25 GHz splits the even and odd edges by 2.2 to 2.4 ps.
     - minor
     - The ripple bench gives the pad crossings' movement at 312.5 MHz and the even-to-odd split at 1.25 GHz, in ps per mVpp, for ripple on VDD and on VDDMUX, on the drawn output stage and clock buffer. The datasheet gives them with the share of the jitter budgets that each row allows. Ripple on VDDMUX alone gives 0.01 to 0.02 ps/mVpp, so most of the sensitivity comes from the blocks on VDD and not from the multiplexer core.
     - Bench ``ripple`` at tt and ss_cold, rows ``ripple_vdd_312m``, ``ripple_vddmux_312m``, ``ripple_vdd_1g25`` and ``ripple_vddmux_1g25``, in the clean-clone CI run on commit 083f056. Device-noise jitter: bench ``noise_jitter`` at every corner, row ``noise_jitter``.
   * - A3
     - The output common mode depends on the termination (0.94 to 1.05 V with 2 x 50 ohm to VDD, 0.75 V at ss_cold with a floating 100 ohm), and TAIL_MAIN dips below Vdsat at each transition.
     - minor
     - The common-mode bench gives DC and AC common mode and the main pair's and tail's margin above Vdsat with both terminations, on the drawn output stage. With a floating 100 ohm the conducting main transistor leaves saturation by up to tens of mV at three corners, which the datasheet states. The tail's dip below Vdsat at each transition is unchanged.
     - Bench ``common_mode`` at every corner, rows ``tx_common_mode_tied``, ``tx_common_mode_floating``, ``tx_ac_common_mode_tied``, ``tx_ac_common_mode_floating`` and ``tx_main_pair_saturation``, in the clean-clone CI run on commit 083f056.
   * - A4
     - Return loss and pad capacitance were not given (SDD22 -21.7 dB at 1.25 GHz and -15.9 dB at 2.5 GHz at tt).
     - minor
     - The return_loss bench gives SDD22 and SCD22 to 1.25 GHz and from 1.25 to 2.5 GHz, and the pad capacitance on the conducting and the cut-off side at 1.25 GHz, on the drawn driver, tail DAC and pads. The drawn pad holds 203 fF at 1.0 V (driver_swing at tt in the CI run on commit 083f056, extracted), of which the bondpad's metal is about 150 fF.
     - Rows ``tx_return_loss``, ``tx_return_loss_high``, ``tx_mode_conversion`` and ``tx_mode_conversion_high`` at every corner, in the clean-clone CI run on commit 083f056, and row ``pad_capacitance`` in ``signoff/output.toml``.
   * - A5
     - The clock input's common-mode and amplitude range was not given.
     - minor
     - The range goes in the pin table, from runs of the drawn clock buffer into its real load over common mode and amplitude: 0.7 to 1.2 V and 0.5 to 0.6 Vpp a side, DC-coupled, keep the CK swing within 5 % of nominal at every corner.
     - Bench ``clock_buffer`` in ``signoff/output.toml`` (row ``clock_buffer_swing``) at every corner, and its runs with ``--at cm=`` and ``--at amp=`` listed in the datasheet.
   * - L1
     - MODE was read live during training. START in short mode with MODE written long during the duty loop searched 0 to 15 and wrote SHORT.PRESET 12, and MODE written auto during a long search ended READY at the reset preset, never scored.
     - serious
     - MODE is copied at START, and the search range, SWING, the auto trial and the preset update read the copy. A MODE write during training takes effect at the next START.
     - Logic bench cases ``mode_written_long_in_short_duty_loop`` and ``mode_written_auto_in_long_search``.
   * - L2
     - A far end that writes each count twice, the copy SETTLE + 4 cycles later, was matched on the edge that raised the next candidate number, so the search scored {9, 9, 30, 30} and kept POST 0 where POST 1 gives no errors.
     - serious
     - A count is taken only while the search is waiting for it.
     - Logic bench case ``duplicate_counts_over_delay_sweep`` (the copy written SETTLE - 2 to SETTLE + 10 cycles after the original).
   * - L3
     - A detector that answers the opposite of its last decision on each strobe trained to TRIM 21 or 10 with READY and no flag.
     - serious
     - After each byte's search ends inside the range at code c, the detector is strobed twice at c - 1, where it must ask for a higher code, and once at c + 2 (31 for c = 30), where it must ask for a lower one. Any other answer fails training with cause 5. A check with two opposite answers alone is passed by an alternating detector in one of its two phases, so the repeated strobe is needed. The detector's null lies between c and c + 1, so a check at c + 1 can sit on it. The dcc bench's search follows the same rule.
     - Logic bench cases ``alternating_detector_first_answer_low`` and ``alternating_detector_first_answer_high``. ``tests/test_logic_helpers.py`` and ``tests/test_dcc_replay.py`` for the rule in Python and in the dcc bench's search.
   * - L4
     - Retraining after a lane reset in auto mode failed with cause 4, because the new first candidate was number 1 again and a far end that had not been reset skipped it as counted.
     - serious
     - A far end that reads NUMBER 0 forgets the last number it counted, in the protocol and in the bench's far end.
     - Logic bench case ``reset_and_retrain_in_auto_mode``.
   * - L5
     - A far end that counts 255 at every code let long and auto mode go READY with no flag.
     - serious
     - A search that would enter mission mode with a best count of 255 fails with cause 6. The auto-mode trial is not such a search (finding M2).
     - Logic bench cases ``saturated_far_end_fails_long_mode`` and ``saturated_far_end_fails_auto_mode``.
   * - L6
     - POST moved in the first cycles of READY (7, 0, 3 in short mode on 4 dB).
     - minor
     - POST is loaded with the trained code on the edge that enters READY, and a preset write in mission mode does not reach it.
     - Logic bench cases ``post_holds_from_ready_in_short_mode``, ``post_holds_from_ready_in_long_mode`` and ``settle_floor_and_mission_preset_write``.
   * - P1
     - The model's transmitter was faster and stronger than the lane's. Its block deck ran at TRIM 16 with the multiplexer driven from 150 ohm sources, so its main-tap current was 1 to 6 % high and its edge 49 ps against 61 to 73 ps, and its eye height 12 to 26 % above the lane's.
     - minor
     - The block deck finds the duty points first, trains the trim on them by the duty loop's rule, and then takes each tap's current steps at that trim with the retimer's CML latches driving both multiplexers. The lane benches print the agreement on eye height and on the 1e-12 width besides the eye width.
     - ``model_error_pct``, ``model_height_error_pct`` and ``model_tj_error_pct`` of lane14, lane4 and lane20 at every corner, with rows ``model_agreement_14db`` and ``model_agreement_20db``.
   * - P2
     - The statistical eye took the pulse over 128 UI, so 3.4 % of the 14 dB pulse fell outside it and was folded into every bit (0.609 UI against 0.622 UI on a 250 UI window).
     - minor
     - The pulse is taken over 1024 UI, and the time-domain waveform settles for 1024 UI. The width moves by under 0.002 UI from 1024 to 2048 UI on either long channel.
     - ``tests/test_link.py`` and the model bench.
   * - M1
     - Half swing alone misses the short mode's 30 mW, because the far end returns its termination current to its own supply and only about 52 % of the tail comes from VDD on the 4 dB channel.
     - serious
     - The duty detector's tails are off while DCD_EN is low (0.70 mA at tt), and the two post latches of the retimer run at two thirds of the unit current. The new VBT branch costs 0.5 mA of the saving.
     - Row ``lane_4db_power`` at tt.
   * - M2
     - The auto-mode trial of SHORT.PRESET at half swing counts 255 on the 14 dB channel at three corners and at every code on 20 dB, so a saturated-search failure would fail training where auto mode must move to long mode.
     - serious
     - SWING follows the mode being tried, and cause 6 applies only to a search that would enter mission mode. The first candidate after a swing step waits a whole SETTLE.
     - Logic bench cases ``auto_mode_moves_long_on_14db`` and ``auto_mode_moves_long_on_20db``.
   * - M3
     - lane20, half-swing muxdrv4, 32 driver codes and the post step bench add about 60 CPU minutes, about 38 minutes of CI on 8 cores.
     - minor
     - The CI wall time is recorded with the benches that take it. The lane's CPU time a UI stays the lever.
     - CI wall time in the README.

Review of the drawn blocks
--------------------------

The lane with eleven of its thirteen leaves drawn was run from a clean clone on a machine that other runs also loaded, ``make crossed`` was run, and the four blocks drawn last and the code beneath the benches were read. The findings below are those of that review which concern the CI budget, the duty detector and the code's layering. Its other findings (the handoff rank, the acceptance bound, the measured channel files, the drawn blocks' bias devices and the model's even and odd responses) are not acted on yet and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - CI took 4980 s on an idle machine and 5690 s on a shared one against the specification's aim of 30 minutes. On a machine loaded about 1.4 times over, eleven of the twelve dcc samples and all four lane14 runs passed signoff's 30-minute bench time-out and gave no value. A dcc sample cost about 22 CPU minutes, because each of its sixteen decisions waited 48 to 72 ns for the detector's filter to follow a code step.
     - serious
     - The detector's filter is equalised from each TRIM step, and the duty loop has a wait of its own (finding N3), so a trial takes 70.4 ns: a dcc sample took 474 to 508 CPU s on the schematic at tt in a development run of nine of the row's twelve samples. The block decks that characterise the model settle without a step limit until two periods before their measuring window, and the lane runs are sized for 136 compared bits (206, 181 and 224 UI for lane14, lane4 and lane20) with the latency the bench needs. Each bench prints where its CPU time goes.
     - The CI wall time and each bench's CPU minutes and wall time in the README, from the clean-clone CI run, with the figure left open in ``signoff/pending`` while it misses the aim. The dcc bench prints its CPU seconds (``cpu_s``). ``tests/test_benchtime.py`` for the tabulation of the run folders.
   * - W2
     - ``make crossed`` failed the 4 dB multiplexer-and-driver bench at all six crossed corners in under 15 s with "unknown model type psp103va", because ngspice reads its start-up file, which loads the kit's PSP models, only from its working folder, and muxdrv4 runs each swing in a subfolder. The other 48 runs passed.
     - minor
     - The runner names the run folder in ``SPICE_USERINIT_DIR``, as signoff does, and a run whose start-up file does not load the PSP models fails before it starts. The post step, replica servo and tail DAC benches are in the target, with their limits read from the signoff configurations.
     - ``make crossed``, whose table in the datasheet (Crossed corners) comes from its last whole run.
   * - K1
     - The link model sat in an import circle hidden by imports inside functions: ``LinkModel.from_corner`` imported the block simulations, which took the training's rule from the RTL runner, which imported the link model, and the bench helpers imported the runner.
     - minor
     - ``lowstack/model/`` holds the channel, Touchstone reader, PRBS, waveform, eye, checker, duty-loop rule and link model and imports nothing above it. ``lowstack/blocks/`` holds the block simulations, ``from_corner`` among them, with the corners and the net checks. The RTL's training runner stands beside the block simulations, and neither imports the other. The bench drivers stand on top.
     - ``tests/test_layers.py``: every module imports only its own layer or below and only at the top, no circle, planted higher imports and function imports named with their lines, and the link model evaluating an eye with ngspice and Icarus off the PATH.
   * - B4
     - The detector's first limiter gates, thin oxide, connected to PAD_P and PAD_N behind only the pads' primary diodes, where the kit's own input pad cell puts a secondary protection network ahead of its gates.
     - serious
     - Each detector input passes a 2 um by 1 um rppd resistor with a dantenna and a dpantenna diode behind it, as in the kit's input pad cell, mirrored on both inputs: 5.5 ps at 1.25 GHz and 2.7 fF more a pad on the schematic at tt. The detector is drawn again with the network.
     - LVS of the drawn detector in ``signoff/leaves.toml``, and the detector's ripple, settling and offset rows, now also at the lane's own pad common mode of 0.94, 1.0 and 1.05 V.
   * - N3
     - An equaliser timed from the strobe refills with the old code, because the logic holds DCD_CLK high on the old code and moves TRIM one cycle after it falls. The gate-bias network leaves a residue of a sixteen-code step above one code for 12 to 18 ns whatever the detector does.
     - serious
     - DCD_EQ rises with each trial's TRIM step and shorts the preamplifier gates for EQUALISE cycles (reset 7, 22.4 ns), and DCD_CLK rises WAIT + 2 cycles after the step (reset 14, 51.2 ns), from the register DUTY. Only the last filter node is switched, because a switch across the limiter loads froze up to 0.78 mV of the pattern's ripple. The dcc bench follows the RTL's schedule at the reset values.
     - Logic bench cases ``duty_register_reset_and_write``, ``duty_equaliser_follows_trim_at_reset_values`` and ``duty_equaliser_follows_written_fields``. The dcc bench's check mode (``check_wait``), in which all 192 decisions of the twelve samples at tt equal those taken 28 cycles after the step (schematic, development runs). ``tests/test_dcc_replay.py`` for the search's rule in the bench and the RTL.
