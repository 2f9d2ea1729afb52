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
     - The lane benches start from RST_N and print the first CK312 edge (``ck312_first_ns``). The logic bench case with a divider model that stops CK312 comes with the RTL and is pending.
   * - R2
     - A channel with frequency-independent L and C and G proportional to frequency has the loss of a line without its phase, so the pulse starts about 4.5 UI ahead of the line delay.
     - serious
     - Skin impedance R_s sqrt(f)(1 + j), Djordjevic-Sarkar permittivity, and the delay taken at high frequency before the vector fit.
     - ``tests/test_channel.py``: loss at 1.25 GHz within 0.1 dB, under 1 % of the main cursor ahead of the delay, SPICE pulse against the FFT of S21 within 2 % of the main cursor.
   * - R3
     - A noiseless far-end count is zero at every post code on both channels, so the preset search cannot rank codes and auto mode never leaves short mode.
     - serious
     - The far end counts at a margined slicer (0.25 UI and 20 mV either side of the eye centre) with 2 ps rms random jitter. Ties go to the middle of the longest run.
     - Logic bench cases on the model. Pending with the RTL and the model.
   * - R4
     - A sign-only detector ends a step past zero, and offset, ripple and the smaller trim gain at ff_cold take the mismatch past 0.03 UI or run the trim to its end on a legal 45/55 clock.
     - serious
     - Trim range at least 6 % at tt and 5.5 % at every corner, step at most 0.4 %. Detector offset and ripple budgets. The dcc bench follows the RTL's search and flag rule.
     - dcc row over six mismatch samples at 45/55 and 55/45. Pending with the duty detector and the RTL.
   * - R5
     - Bits compared before the coupling network has recovered its bias are compared on an unsettled lane, and a short run leaves fewer than 127 settled bits.
     - serious
     - High-pass corner of 20 to 50 MHz, clock started at its mid-level, compare window from the measured latency plus the pulse span, about 230 UI a run.
     - The lane benches print latency and bits. ``lowstack.checker`` refuses a window that starts early, with its own test.
   * - R6
     - The clock amplitude at the multiplexer gates, not IREF, sets the multiplexer current, and the stack may leave saturation at ss_cold.
     - minor
     - The multiplexer current is printed at every corner. A clocked replica servo is added if it moves by more than 20 %.
     - The lane benches print ``mux_current_ma`` at every corner. The muxdrv4 bench is pending.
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
     - The TRIM direction is exercised by the clock-buffer bench. The dcc bench, the detector and the RTL are pending.
   * - S2
     - D[7:0] had no capture edge or timing budget, and the lane bench clocks its flip-flops directly, so a late RTL clock tree can change D while the tree samples it.
     - serious
     - D[7:0] is captured on the rising edge of CK312 in a full-cycle path from the launching edge. Setup and hold at the lane pins are given in the datasheet.
     - Setup and hold were measured on the data-path bench. The flow's output constraints and the lane runs at the routed earliest and latest arrivals come with the RTL and are pending.
   * - S3
     - Training on one polarity of the clock pattern turns driver offset into a clock skew that the row does not see, adding about 0.005 UI to a budget already at 0.0275 UI.
     - minor
     - Run the search on both polarities and average the codes, and compute the row's mismatch from both polarities.
     - Pending with the dcc bench and the RTL.
   * - S4
     - A far-end error count is not tied to the code in force when it was counted, so a count that began during training moves auto mode to long mode and late counts are credited to the next preset.
     - serious
     - A readable candidate number that changes once a code and PRBS7 are in force. The far end restarts its count on reading it and returns it with the count, and the RTL ignores any other number.
     - Pending with the RTL and the logic bench.
   * - S5
     - Drawn cells are extracted on their own, so the nets between blocks (clock trunk, latch-to-latch, multiplexer-to-driver) would lose their wire estimates and the extracted lane would run faster than the real one.
     - serious
     - A net between blocks keeps its estimate in the parent netlist until that net itself is drawn and extracted. Only estimates for wiring inside a drawn cell are removed.
     - ``cells/lane.sp`` carries the estimates on the nets between blocks. The extracted lane is pending with the layout.
