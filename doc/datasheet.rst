Datasheet
=========

The lane is a 2.5 Gb/s NRZ CML transmitter from an 8-bit CMOS word at 312.5 MHz to a 100 ohm differential pad pair, in IHP SG13G2 from one 1.2 V supply. Every figure below names the bench and corner that produced it and whether it comes from the link model, from a schematic simulation or from a simulation with the drawn blocks extracted. Lane figures come from the lane benches in ``signoff/lane.toml``. Block figures come from the development benches in ``benches/``, which run one block at one corner.

Lane
----

The lane takes D[7:0] on the rising edge of its own CK312, serialises it to 2.5 Gb/s NRZ and drives a 100 ohm differential pad pair. The logic in ``rtl/`` sends the word, trains the duty trim and the FFE preset, and drives TRIM and POST. The lane's figures over the corners (errors, bits, eye, latency, power) are in the results table of the README and in Specification below, each with its run.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V +-5 %
   * - VDDMUX
     - supply
     - multiplexer cores, 1.2 V, a separate pin so that the multiplexer current can be measured
   * - IREF
     - in
     - 100 uA reference current
   * - CKIN_P, CKIN_N
     - in
     - 1.25 GHz half-rate clock, 45/55 to 55/45 duty, DC-coupled from a 2 x 50 ohm source into 50 ohm a side to a centre tap that has only a capacitor to ground. Common mode 0.7 to 1.2 V and open-circuit amplitude 0.5 to 0.6 Vpp a side (see Clock input range)
   * - D[7:0]
     - in
     - CMOS data, captured on the rising edge of CK312, D[0] first on the line
   * - CK312
     - out
     - CMOS clock for the RTL, launching D[7:0] on its rising edge
   * - RST_N
     - in
     - lane reset, asynchronous assertion, released through a two-flop synchroniser on the 1.25 GHz clock
   * - TRIM[4:0]
     - in
     - duty trim at the multiplexer gates, unsigned; 16 gives no offset and a higher code lengthens the even (in0) UI
   * - POST[4:0]
     - in
     - post-cursor code k, 0 to 31, de-emphasis 20 log10(1 / (1 - 2k/80))
   * - SWING
     - in
     - 0 for the full 800 mVppd, 1 for half swing
   * - DCD_EN
     - in
     - duty detector tails on, raised by the logic for the duty loop alone
   * - DCD_CLK
     - in
     - duty detector strobe, a decision on each rising edge
   * - DCD_OUT
     - out
     - high when the limited pad voltage TXP - TXN, averaged by the detector, is above zero at the last DCD_CLK rising edge; with 8'h55 on D it means that the even UI is the longer
   * - TXP, TXN
     - out
     - pads, about 203 fF each at 1.0 V (ESD diodes and pad metal, extracted, driver_swing at tt in the CI run on commit 083f056), for a DC-coupled 100 ohm far end (see Transmitter output)

Specification
-------------

Every row that signoff holds in ``signoff/lane.toml``, the specification's and the project's own, with its figure at each corner from the clean-clone CI run on commit 083f056 (``.ci/run``, SIGNOFF PASS on lane, mux and output) on an otherwise idle machine. Each row is met. For a row with mismatch samples the worst sample is given. Extracted means that the seven drawn blocks (multiplexer cores, coupling networks, CML latches, clock buffer, tail DAC, driver and pads) were simulated from their layout with the other blocks schematic. Stretch rows gate nothing. The flow rows come from the flow bench at its own two corners, given in the tt column (see Logic implementation).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - From
   * - ``lane_14db_typical_errors``
     - at most 0 errors
     - 0
     -
     -
     -
     - extracted
   * - ``lane_14db_typical_bits``
     - at least 127 bits
     - 190
     -
     -
     -
     - extracted
   * - ``lane_14db_errors``
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - ``lane_14db_bits``
     - at least 127 bits
     - 190
     - 190
     - 190
     - 190
     - extracted
   * - ``lane_4db_errors``
     - at most 0 errors
     - 0
     -
     -
     -
     - extracted
   * - ``lane_4db_bits``
     - at least 127 bits
     - 203
     -
     -
     -
     - extracted
   * - ``lane_14db_eye_width``
     - at least 0.5 UI
     -
     - 0.7914
     - 0.8404
     -
     - extracted
   * - ``lane_14db_eye_height``
     - at least 40 mV
     -
     - 139.6
     - 167.6
     -
     - extracted
   * - ``muxdrv_4db_eye_height``
     - at least 200 mV
     - 534.4
     - 489.9
     - 510.5
     - 562.4
     - extracted
   * - ``driver_deemphasis_range``
     - at least 7 dB
     - 12.69
     - 12.56
     - 12.62
     - 12.71
     - extracted
   * - ``driver_deemphasis_step``
     - at most 1 dB
     - 0.8328
     - 0.7927
     - 0.8202
     - 0.8389
     - extracted
   * - ``driver_deemphasis_off``
     - at most 0.2 dB
     - 0.0296
     - 0.0212
     - 0.0156
     - 0.0393
     - extracted
   * - ``driver_deemphasis_monotonic``
     - at least 0.1 dB
     - 0.2433
     - 0.2522
     - 0.2499
     - 0.2449
     - extracted
   * - ``dcc_even_odd_mismatch``
     - at most 0.03 UI
     - 0.01096 (worst of 12)
     -
     -
     -
     - extracted
   * - ``model_14db_tj_width``
     - at least 0.3 UI
     -
     - 0.6878
     - 0.714
     -
     - model
   * - ``model_agreement_14db``
     - at most 20 %
     - 0.06783
     - 5.271
     - 0.4227
     - 2.186
     - extracted
   * - ``logic_failures``
     - at most 0 cases
     - 0
     -
     -
     -
     - RTL on the model
   * - ``logic_cases``
     - at least 8 cases
     - 26
     -
     -
     -
     - RTL on the model
   * - ``logic_reset_unknowns``
     - at most 0 outputs
     - 0
     -
     -
     -
     - RTL on the model
   * - ``flow_route_violations``
     - at most 0 violations
     - 0
     -
     -
     -
     - routed logic
   * - ``flow_slow_setup_slack``
     - at least 0 ns
     - 0.2782
     -
     -
     -
     - routed logic
   * - ``flow_slow_hold_slack``
     - at least 0 ns
     - 0.2415
     -
     -
     -
     - routed logic
   * - ``flow_fast_setup_slack``
     - at least 0 ns
     - 1.678
     -
     -
     -
     - routed logic
   * - ``flow_fast_hold_slack``
     - at least 0 ns
     - 0.115
     -
     -
     -
     - routed logic
   * - ``flow_derate``
     - at least 5 %
     - 5
     -
     -
     -
     - routed logic
   * - ``lane_20db_errors``
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - ``lane_20db_bits``
     - at least 127 bits
     - 182
     - 182
     - 182
     - 182
     - extracted
   * - ``lane_20db_eye_width``
     - at least 0.5 UI
     -
     - 0.6697
     - 0.8015
     -
     - extracted
   * - ``lane_20db_eye_height``
     - at least 40 mV
     -
     - 55.85
     - 77.04
     -
     - extracted
   * - ``model_20db_tj_width``
     - at least 0.3 UI
     -
     - 0.5488
     - 0.6021
     -
     - model
   * - ``model_agreement_20db``
     - at most 20 %
     - 2.9
     - 15.83
     - 0.8948
     - 6.805
     - extracted
   * - ``driver_deemphasis_reach``
     - at least 12 dB
     - 12.69
     - 12.56
     - 12.62
     - 12.71
     - extracted
   * - ``muxdrv_4db_half_swing_eye_height``
     - at least 200 mV
     - 287.5
     - 283.3
     - 275.2
     - 300.6
     - extracted
   * - ``lane_4db_power``
     - at most 30 mW
     - 29.71
     -
     -
     -
     - extracted
   * - ``tx_return_loss``
     - at most -15 dB
     - -18.89
     - -18.26
     - -18.51
     - -17.95
     - extracted
   * - ``tx_launch_swing``
     - at least 750 mV
     - 815.8
     - 800.6
     - 773.2
     - 850.6
     - extracted
   * - ``lane_power`` (stretch)
     - at most 100 mW
     - 35.46
     -
     -
     -
     - extracted
   * - ``model_4db_dj`` (stretch)
     - at most 0.08 UI
     - 0.04042
     - 0.0456
     - 0.03696
     - 0.03856
     - model
   * - ``coupling_clock_loss`` (stretch)
     -  dB
     - 1.017
     - 0.8987
     - 0.928
     - 1.138
     - model
   * - ``coupling_edge_cost`` (stretch)
     -  ps
     - 9.885
     - 10.52
     - 11.75
     - 8.849
     - model
   * - ``margin_setup``
     - at least 150 ps
     - 287.1
     - 205.9
     - 190.2
     - 308.2
     - extracted
   * - ``margin_hold``
     - at least 150 ps
     - 238.1
     - 332.2
     - 323.0
     - 175.7
     - extracted
   * - ``margin_late_hold``
     - at least 150 ps
     - 299.9
     - 427.0
     - 344.8
     - 214.8
     - extracted
   * - ``dcc_duty_check``
     - at most 0 flags
     - 0 (worst of 12)
     -
     -
     -
     - extracted
   * - ``dcc_end_of_range``
     - at most 0 flags
     - 0 (worst of 12)
     -
     -
     -
     - extracted
   * - ``muxdrv_4db_post_errors``
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - ``muxdrv_4db_post_delay``
     - at least 0.75 and at most 1.25 UI
     - 0.9688
     - 0.9688
     - 0.9688
     - 0.9688
     - extracted
   * - ``post_step_vbn``
     - at most 2 mV
     - 0.09234
     - 0.1749
     - 0.1223
     - 0.05729
     - extracted
   * - ``post_step_clock_swing``
     - at most 2 %
     - 0.04844
     - 0.06695
     - 0.07401
     - 0.0383
     - extracted
   * - ``ripple_vdd_312m``
     - at most 0.1 ps/mVpp
     - 0.07089
     -
     - 0.07587
     -
     - extracted
   * - ``ripple_vddmux_312m``
     - at most 0.05 ps/mVpp
     - 0.01718
     -
     - 0.01217
     -
     - extracted
   * - ``ripple_vdd_1g25``
     - at most 0.1 ps/mVpp
     - 0.06505
     -
     - 0.07111
     -
     - extracted
   * - ``ripple_vddmux_1g25``
     - at most 0.05 ps/mVpp
     - 0.006981
     -
     - 0.008209
     -
     - extracted
   * - ``noise_jitter``
     - at most 0.3 ps
     - 0.1193
     - 0.1182
     - 0.1199
     - 0.1083
     - extracted
   * - ``tx_return_loss_high``
     - at most -10 dB
     - -12.94
     - -12.52
     - -12.71
     - -12.94
     - extracted
   * - ``tx_mode_conversion``
     - at most -24 dB
     - -33.05
     - -31.00
     - -33.44
     - -32.54
     - extracted
   * - ``tx_mode_conversion_high``
     - at most -20 dB
     - -27.87
     - -26.70
     - -27.87
     - -27.60
     - extracted
   * - ``tx_common_mode_tied``
     - at least 0.88 and at most 1.1 V
     - 0.9967
     - 0.94
     - 0.9485
     - 1.048
     - extracted
   * - ``tx_common_mode_floating``
     - at least 0.67 and at most 0.92 V
     - 0.7982
     - 0.7288
     - 0.7453
     - 0.8616
     - extracted
   * - ``tx_ac_common_mode_tied``
     - at most 80 mV
     - 55.73
     - 51.50
     - 67.60
     - 57.10
     - extracted
   * - ``tx_ac_common_mode_floating``
     - at most 120 mV
     - 73.68
     - 70.94
     - 94.68
     - 73.40
     - extracted
   * - ``tx_main_pair_saturation``
     - at least 50 mV
     - 136.7
     - 170.1
     - 230.1
     - 98.41
     - extracted

Modes
-----

Long mode drives the full swing (SWING 0, about 800 mVppd) with post codes 0 to 31, and short mode half the swing (SWING 1, about 430 mVppd) with codes 0 to 7. The figures come from the lane benches in the clean-clone CI run on commit 083f056, transistor lane with the seven drawn blocks extracted, at the codes that the RTL found on the model of the same corner with a 45/55 clock. lane4 runs at tt in CI; the other corners of short mode come from development runs of lane4 with the output stage and clock buffer schematic and before the post latches moved to their own tail line (``signoff sim signoff/lane.toml lane4 --corner C``). ``doc/figures/eye_lane20_ss_hot.png`` shows the 20 dB eye at ss_hot.

.. list-table::
   :header-rows: 1

   * - Mode, channel
     - Corner
     - TRIM, POST
     - Errors in bits compared
     - Eye width, height
     - Power
   * - short, 4 dB
     - tt
     - 25, 3
     - 0 in 203
     - 0.951 UI, 284 mV
     - 29.71 mW (11.9 pJ a bit)
   * - short, 4 dB
     - ss_hot, ss_cold, ff_cold (development runs)
     - 26, 3; 26, 3; 25, 3
     - 0 in 203 each
     - 0.923 UI, 272 mV; 0.947 UI, 271 mV; 0.950 UI, 299 mV
     - 26.5, 25.9, 34.2 mW
   * - long, 14 dB
     - tt
     - 25, 23
     - 0 in 190
     - 0.842 UI, 172 mV
     - 35.46 mW (14.2 pJ a bit)
   * - long, 14 dB
     - ss_hot
     - 26, 23
     - 0 in 190
     - 0.791 UI, 140 mV
     - 31.10 mW
   * - long, 14 dB
     - ss_cold
     - 26, 23
     - 0 in 190
     - 0.840 UI, 168 mV
     - 30.29 mW
   * - long, 14 dB
     - ff_cold
     - 25, 23
     - 0 in 190
     - 0.854 UI, 185 mV
     - 40.73 mW
   * - long, 20 dB
     - tt
     - 25, 28
     - 0 in 182
     - 0.809 UI, 78.6 mV
     - 35.84 mW (14.3 pJ a bit)
   * - long, 20 dB
     - ss_hot
     - 26, 28
     - 0 in 182
     - 0.670 UI, 55.9 mV
     - 31.43 mW
   * - long, 20 dB
     - ss_cold
     - 26, 28
     - 0 in 182
     - 0.802 UI, 77.0 mV
     - 30.61 mW
   * - long, 20 dB
     - ff_cold
     - 25, 28
     - 0 in 182
     - 0.829 UI, 85.9 mV
     - 41.17 mW

Power and energy
----------------

The lane's power counts VDD, VDDMUX and IREF. The far end returns its termination current to a supply of its own, so only the on-chip loads' share of the driver tail (about 52 % on the 4 dB channel) is drawn from VDD. In short mode the lane draws 29.71 mW at tt, 11.9 pJ a bit, and in long mode 35.46 mW on 14 dB, 14.2 pJ a bit (CI run on 083f056, seven blocks extracted). Against the first lane's 35.3 mW on 4 dB, half swing saves about 4.7 mW (muxdrv4 at tt), the detector's tails, off outside the duty loop, 0.8 mW (detector bench), and the two post latches at two thirds of the unit current 0.3 mW (lane4 before and after), while the tail DAC's own bias branch costs about 0.6 mW (from its netlist). The block currents below predate the modes and are kept for the split they show.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt (mA)
     - Run
   * - Multiplexer cores, both (VDDMUX)
     - 7.44
     - lane14, CI run on 58823a6, extracted
   * - Clock buffer
     - 6.89
     - ``benches/clock_mux.sp``, schematic
   * - CML latches, seven
     - 4.03
     - 7 x 0.576 mA, ``latch_clock_q`` in ``signoff/mux.toml``, extracted
   * - Bias, replica servo and gate trim DAC
     - 1.04
     - ``benches/clock_mux.sp``, schematic
   * - Divider
     - 0.51
     - margins, CI run on 58823a6, schematic
   * - Latch tree
     - 0.32
     - margins, CI run on 58823a6, schematic
   * - Driver loads, tail DAC and duty detector
     - 9.9
     - the rest of the lane's 30.1 mA, not measured on its own

Block budgets
-------------

The plan's budgets, set at tt unless stated, against the measured figures. Rows that miss are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Measured
     - Run
   * - Bias and gate trim DAC
     - at most 1 mA and 0.5 mA
     - 1.04 mA together with the replica servo (0.8 mA of it) before the modes, and about 0.5 mA more since for the tail DAC's own branch (the branch's 400 uA and its 100 uA mirror, from the netlist)
     - ``benches/clock_mux.sp``, schematic, and the bias netlist
   * - Clock buffer
     - at most 8 mA
     - 6.89 mA
     - ``benches/clock_mux.sp``, schematic
   * - Gate trim DAC range
     - at least 4.5 % of duty either side of code 16 at every corner
     - 4.81 % (above code 16 at ss_cold) the least
     - ``lowstack.dutytrim``, schematic
   * - Gate trim DAC step
     - at most 0.3 % at the corner of highest gain
     - 0.352 % at tt, missed (out of reach, see ``signoff/pending``)
     - ``lowstack.dutytrim``, schematic
   * - Coupling network
     - loss at most 1.5 dB, corner 20 to 50 MHz
     - 0.80 to 1.02 dB, 25.0 to 37.1 MHz
     - ``coupling_loss``, extracted
   * - Divider
     - at most 2 mA
     - 0.51 mA
     - margins, schematic
   * - Latch tree
     - at most 2 mA
     - 0.32 mA
     - margins, schematic
   * - Retimer
     - at most 1.5 mA a latch, clock-to-Q at most 100 ps
     - 0.53 to 0.60 mA, 72.2 to 84.7 ps over the corners
     - ``latch_clock_q``, extracted
   * - Multiplexer
     - at most 4 mA each, 20-80 % edge at most 80 ps
     - 3.69 mA at tt and 4.07 mA at ff_cold, mean rise and fall 100.7 ps at tt, current missed at ff_cold and edge missed (out of reach, see ``signoff/pending``)
     - muxdrv4 in the CI run on f78c4f3, extracted
   * - Driver
     - 16 mA constant tail, post 0 to 31 units of 16/80 mA, a POST or SWING step moves VBN by at most 2 mV
     - 12.54 to 12.71 dB of de-emphasis at code 31, VBN step 0.10 to 0.25 mV
     - driver and post_step, schematic
   * - Duty detector
     - offset sigma at most 0.6 mV, ripple at most 0.5 mV pp, settling in 60 ns
     - ripple 0.17 to 0.38 mV pp and settling 40.8 to 49.7 ns at the four corners; offset -4.6 to +2.3 mV in three mismatch samples at tt, missed (out of reach, see ``signoff/pending``)
     - ``benches/dcc_detector.sp``, schematic
   * - Lane
     - at most 60 mA (72 mW), stretch 100 mW, short mode at most 30 mW at tt
     - 35.46 mW in long mode on 14 dB, 29.72 mW in short mode on 4 dB
     - lane14 and lane4 in the CI run on f78c4f3, extracted

Figures
-------

.. list-table::
   :header-rows: 1

   * - File
     - Content
     - Made by
   * - ``doc/figures/channel_loss.png``
     - insertion loss of the three channels
     - ``python3 -m lowstack.figures channel``, from the channel model
   * - ``doc/figures/eye_lane14_tt.png``
     - far-end eye of the transistor lane at tt on the 14 dB channel
     - lane14 at tt in the clean-clone CI run on commit f78c4f3, drawn by ``lowstack/lanebench.py``, extracted blocks
   * - ``doc/figures/eye_lane20_ss_hot.png``
     - far-end eye of the transistor lane at ss_hot on the 20 dB channel, long mode, POST 28
     - lane20 at ss_hot in the clean-clone CI run on commit f78c4f3, drawn by ``lowstack/lanebench.py``, extracted blocks
   * - ``doc/figures/bathtub_14db_ss_hot.png``
     - bathtub of the 14 dB channel at ss_hot
     - ``python3 -m lowstack.modelbench bathtub --corner ss_hot --model M``, where M is the link model that the model bench of the CI run on commit f78c4f3 built at ss_hot from the extracted blocks, model
   * - ``doc/figures/training_trace.png``
     - the RTL's training in auto mode on the nominal link model, the half-swing trial marked
     - ``make figure-training``, RTL and model
   * - ``doc/figures/layout.png``
     - the three drawn blocks
     - ``python3 -m lowstack.figures layout``, from the GDS

Clock path and multiplexer
--------------------------

Schematic, tt, 45/55 input clock, TRIM code 16, from one run of ``benches/clock_mux.sp`` on the lane's present cells (clock buffer without trim, gate trim DAC, replica servo) unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - Clock buffer current
     - 6.89 mA
     - ``benches/clock_mux.sp``
   * - Bias, replica servo and gate trim current
     - 1.04 mA
     - ``benches/clock_mux.sp``
   * - CK_P swing a side
     - 0.536 V
     - ``benches/clock_mux.sp``
   * - Multiplexer gate swing a side (after coupling)
     - 0.475 V
     - ``benches/clock_mux.sp``
   * - Coupling loss, transient and small-signal at 1.25 GHz
     - 1.05 dB, 0.91 dB
     - ``benches/clock_mux.sp``, ``benches/clock_coupling_ac.sp``
   * - Coupling high-pass corner
     - 30.3 MHz
     - ``benches/clock_coupling_ac.sp``
   * - CK_P and gate edges, 20-80 %, rising and falling
     - 93 and 76 ps at CK_P, 88 and 73 ps at the gate
     - ``benches/clock_mux.sp``
   * - Multiplexer current (one core)
     - 3.82 mA
     - ``benches/clock_mux.sp``
   * - Multiplexer output swing a side
     - 0.547 V
     - ``benches/clock_mux.sp``
   * - Multiplexer output edge 20-80 %, into the driver
     - 96 ps rising, 102 ps falling (over the 80 ps budget)
     - ``benches/clock_mux.sp``
   * - Even and odd UI at the multiplexer output, TRIM 16
     - 373 ps and 427 ps
     - ``benches/clock_mux.sp``

The coupling network's cost in clock amplitude and edge at every corner is printed by the model bench (``coupling_loss_db`` and ``coupling_edge_ps``, in the link model section below). The multiplexer current over the corners, with VBCK from the replica servo, is given with the muxdrv4 bench in the README.

Clock buffer and clock input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock buffer is drawn (``layout/clock_buffer.py``). Its row in ``signoff/output.toml`` (``benches/clock_buffer.sp``) drives the buffer's real load: both coupling networks into multiplexer cores, the seven retimer latches, the divider and the lane's 75 fF wire estimate on each of CK_P and CK_N. The source is DC-coupled, 2 x 50 ohm, at 1.25 GHz with 60 ps 10-90 % edges, 0.9 V common mode and 0.6 Vpp open-circuit amplitude a side. The buffer, coupling networks, latches and multiplexer cores are extracted, and the bias, divider and the retimer's other parts are schematic (``signoff run signoff/output.toml`` in the clean-clone CI run on commit 083f056, SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - CK swing, smaller side (row ``clock_buffer_swing``, at least 500 mV)
     - 522 mV
     - 542 mV
     - 530 mV
     - 501 mV
   * - CK swing, differential
     - 1042 mVppd
     - 1082 mVppd
     - 1056 mVppd
     - 1000 mVppd
   * - Slowest 20-80 % edge at CK_P or CK_N
     - 91.6 ps
     - 96.3 ps
     - 93.1 ps
     - 88.2 ps
   * - Buffer current
     - 6.79 mA
     - 6.50 mA
     - 6.25 mA
     - 7.09 mA

The 500 mV limit is the clock swing on which the CML latch's clock-to-Q and the multiplexer's swing rows of ``signoff/mux.toml`` are met. At ff_cold the buffer clears it by 0.6 mV. The schematic buffer at tt gave 524.6 mV and 91.8 ps (``--schematic``, development run on commit 929cdc6), so the drawn block costs about 2.6 mV of swing.

The input range was found with the same bench by changing one parameter at a time from the nominal input (``signoff sim signoff/output.toml clock_buffer --corner C --at cm=...`` or ``--at amp=...``, extracted buffer, development runs on commits 929cdc6 and 9081f97, whose clock buffer layout is the present one). The termination's centre tap has only a capacitor to ground, so the input common mode is the source's own, and an AC-coupled source would leave the inputs without a DC level. The range below keeps the CK swing within 5 % of its nominal value at every corner.

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Common mode 0.6 V (swing, share of nominal)
     - 501 mV, 96 %
     - 500 mV, 92 %
     - 504 mV, 95 %
     - 486 mV, 97 %
   * - Common mode 0.7 V
     - 
     - 533 mV, 98 %
     - 
     - 
   * - Common mode 1.2 V
     - 521 mV, 100 %
     - 533 mV, 98 %
     - 528 mV, 100 %
     - 502 mV, 100 %
   * - Amplitude 0.3 Vpp a side
     - 441 mV, 85 %
     - 443 mV, 82 %
     - 497 mV, 94 %
     - 428 mV, 85 %
   * - Amplitude 0.4 Vpp a side
     - 494 mV, 94.6 %
     - 504 mV, 93.1 %
     - 519 mV, 97.9 %
     - 475 mV, 94.9 %
   * - Amplitude 0.5 Vpp a side
     - 515 mV, 99 %
     - 531 mV, 98 %
     - 
     - 494 mV, 99 %

The supported range is therefore 0.7 to 1.2 V of common mode and 0.5 to 0.6 Vpp of open-circuit amplitude a side. At ff_cold the swing stays above the 500 mV row only from 0.9 V of common mode and 0.6 Vpp up. Amplitudes above 0.6 Vpp and the combination of a low amplitude with an extreme common mode were not run. The design review had seen 0.49 to 0.55 V of swing from 0.3 Vpp at ss_cold, and the drawn buffer gives 428 to 443 mV at 0.3 Vpp at the other three corners.

Duty trim and detector
----------------------

The duty cycle is trimmed at the multiplexer gates, behind the coupling networks. The gate trim DAC holds VBCK_P and VBCK_N on two 1.1 kohm rppd resistors from VBCK. Sixteen PMOS cells of 3.1 uA feed each side, and 32 NMOS sink cells (binary weights 1 to 16 and one fixed cell on the P side) are steered by TRIM[4:0], a set bit to VBCK_N and a clear bit to VBCK_P. The sources and sinks cancel at VBCK, so the replica's operating point does not move with the code. Code 16 leaves VBCK_P = VBCK_N = VBCK, and each code above 16 raises VBCK_P - VBCK_N by one step, which lengthens the time that the P gates are above the N gates and so the even (in0) UI. The bias resistors of the P gates of both coupling networks return to VBCK_P and those of the N gates to VBCK_N. The clock buffer carries no trim.

The duty detector takes the pads through two limiter stages, so that its average follows the crossing times rather than the unequal even and odd levels. The first stage's thin-oxide gates sit behind the kit's secondary protection on each pad, as in the kit's own input pad cell: a 2 um by 1 um rppd resistor in series (0.58 kohm at tt) and a dantenna and a dpantenna diode to VSS and VDD behind it, which add 2.7 fF to each pad and delay the gate by 5.5 ps at 1.25 GHz (tt). The second stage's tail current is switched into 1.33 kohm loads with 1 pF across them (first pole), 1.5 kohm resistors with 0.375 pF across lead to the second pole, and 3 kohm resistors lead to the gates of a 160 um2 preamplifier pair (third pole). A second gain stage of 40 um2 pairs follows the preamplifier, and a strobed latch behind it decides on the rising edge of DCD_CLK and resets while DCD_CLK is low. Its outputs pass inverters into a NOR hold latch, which drives DCD_OUT until the next decision.

DCD_EQ equalises the filter. While it is high, a 4 um PMOS switch, driven through an inverter, shorts the preamplifier gates FIL_P and FIL_N, so a trial does not start from the level that the last code left there. Only the last node is switched. The limiter loads and the middle node carry the pattern's ripple, and a switch across them released at an arbitrary phase of the pattern left a kick of up to 0.78 mV (all three nodes) or 0.17 mV (middle node and gates) at the filter, against 0.03 mV with the gates alone (detector alone, tt, released at four phases). The two earlier poles go on following the pads while DCD_EQ is high.

DCD_EN switches each of the detector's four tails at its drain, with an NMOS switch between the pair's source and the tail device, so the tails draw nothing while it is low and their gates stay on VBN. Switching the gates instead would move about 0.2 pF of gate charge onto VBN at every enable. The detector draws 0.70 mA at tt when enabled and 0.04 uA when not, and it settles in 34 to 42 ns from the enable over the locked corners, with ripple of 0.17 to 0.38 mV pp (``benches/dcc_detector.sp``, schematic, no mismatch). VBN moves by about 30 mV at the enable and disable and is back within 0.3 mV in 10 ns at tt, long before the duty loop's first strobe.

.. list-table::
   :header-rows: 1

   * - Training byte
     - DCD_OUT high means
     - Code must
   * - 8'h55 (every even bit 1)
     - even UI longer than odd
     - fall
   * - 8'hAA (every even bit 0)
     - odd UI longer than even
     - rise

The detector figures below come from ``benches/dcc_detector.sp``, run at each corner without mismatch with DCD_EQ low, which drives the detector alone from a 1010 pad wave (0.8 Vppd through 25 ohm and 400 fF a side, 40 ps edges) about a pad common mode of 0.94, 1.0 and 1.05 V, the range of the lane's own common mode over the corners (0.940 V at ss_hot to 1.048 V at ff_cold). The ripple is the peak-to-peak filter output at an even share of 50 %, the settling time runs from the operating point on a 47 % share to within 0.25 mV of the settled ripple band, and the offset is the filter level at which DCD_OUT changes, found by a successive approximation on a pad offset, less the level for the balanced wave. The input capacitance is that of one pad input at mid-swing, at 1.25 GHz. The table gives the figures at 1.0 V. Over the three common modes the ripple and the settling time move by less than 0.001 mV and 0.01 ns, the offset stays within 0.04 mV and the input capacitance within 0.2 fF (``signoff sim signoff/leaves.toml dcc_detector --corner C --schematic``, the schematic with the secondary protection and the equaliser).

.. list-table::
   :header-rows: 1

   * - Duty detector
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Ripple at the filter output
     - 0.26 mV pp
     - 0.18 mV pp
     - 0.17 mV pp
     - 0.38 mV pp
   * - Settling time
     - 36.5 ns
     - 42.1 ns
     - 40.4 ns
     - 34.0 ns
   * - Limiter amplitude (differential, either sign)
     - 395 mV
     - 422 mV
     - 396 mV
     - 370 mV
   * - Offset at the filter output, nominal
     - 0.01 mV
     - 0.02 mV
     - 0.02 mV
     - 0.01 mV
   * - Input capacitance a pad
     - 13.0 fF
     - 12.7 fF
     - 13.5 fF
     - 13.4 fF
   * - Supply current
     - 0.70 mA
     - 0.67 mA
     - 0.65 mA
     - 0.73 mA

The filter has three poles (1.33 kohm loads with 1 pF across, then 1.5 kohm with 0.375 pF across, then 3 kohm into the preamplifier's gates), and a second gain stage sits between the preamplifier and the strobed latch. The earlier filter had two poles, at 9.4 and 3.5 ns rather than the two 7.5 ns poles intended, because its second resistor loaded the first node. It settled in 65 ns at ss_hot and left 0.58 mV pp at ff_cold. Two poles cannot hold both, because the ripple falls with the square of the time constant while the settling time grows with it. The latch's kickback reached the filter as a 2 mV spike after each strobe. Behind the second stage it is 0.32 mV pp, and it decays before the next strobe. On the dcc bench at tt with the 45/55 clock (``signoff sim signoff/lane.toml dcc --corner tt --samples 0 --at clk_duty=0.45``, extracted) the new detector made the same ten decisions as the earlier one and gave 0.0119 UI of even-to-odd mismatch in both cases.

With the kit's mismatch (detector bench at tt, samples 1 to 3 of a configuration outside the repository with the kit's mismatch libraries) the offset is -4.6, +0.5 and +2.3 mV, against -5.9, +0.3 and +1.6 mV for the earlier cell. The second gain stage cut the comparator's share of it (the latch's 2 um cross-coupled pairs) from -2.3, -0.2 and -0.8 mV to -1.1, 0.0 and 0.0 mV, and the rest is the limiter's level for the balanced wave (+3.6, -0.5 and -2.4 mV). Runs that gave mismatch to one group of devices at a time put about 1.4 mV rms on each limiter pair at the filter. The first pair (4 um by 0.13 um, about 5.4 mV sigma a device) would need about five times its area to bring the detector to 0.6 mV sigma, and every micron of its width adds 2.8 fF to the pad's 10.3 fF. A longer second pair and a first stage at twice the current were tried and moved the offset by less than 0.1 mV. A static offset moves the searches on 8'h55 and 8'hAA in opposite directions and leaves their average, so the loop's two-byte average is the chopping that removes it. Two dcc mismatch samples at tt with the earlier, narrower detector loads showed this: codes 22 and 30 gave 26 and 0.0099 UI on a 45/55 clock, and codes 9 and 2 gave 6 and 0.0061 UI on a 55/45 clock. The offset does bring one search closer to an end of the range, where the loop raises its failure flag. The secondary protection and the equaliser come last in the cell, so a sample draws the same mismatch for every other device. In three samples of a development configuration with an offset row (``signoff sim ... dcc_detector --corner tt --schematic --samples 3``, seeds 1 to 3) the offset is +0.94, -5.72 and -2.21 mV with them and +0.95, -5.56 and -2.19 mV without, and the 0.16 mV in the second sample is about what the protection resistors' mismatch makes of their 5.5 ps.

The trim figures below come from ``lowstack/dutytrim.py`` (schematic, nominal), which runs the dcc bench's circuit on 8'h55 with a 50 % clock, one transient per code from its own operating point, and reads the even UI share at the driver output over six periods after 20 ns. The step of VBCK_P - VBCK_N is the DAC's DC output with the bias cell alone (development deck, operating point).

.. list-table::
   :header-rows: 1

   * - Gate trim
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Step of VBCK_P - VBCK_N
     - 7.15 mV
     - 7.41 mV
     - 6.67 mV
     - 6.93 mV
   * - Even share at codes 0, 16 and 31
     - 45.46, 49.99, 54.22 %
     - 45.27, 49.98, 54.37 %
     - 45.79, 49.98, 53.90 %
     - 45.46, 50.00, 54.25 %
   * - Range below and above code 16
     - 4.53 %, 4.23 %
     - 4.71 %, 4.39 %
     - 4.19 %, 3.92 %
     - 4.54 %, 4.25 %
   * - Step, least and largest
     - 0.273 to 0.293 %
     - 0.284 to 0.307 %
     - 0.253 to 0.270 %
     - 0.275 to 0.291 %
   * - Supply current
     - 0.146 mA
     - 0.140 mA
     - 0.129 mA
     - 0.155 mA
   * - Even and odd levels at the driver output, code 0
     - 395, 412 mV
     - 357, 397 mV
     - 395, 402 mV
     - 402, 414 mV
   * - Even and odd levels at the driver output, code 31
     - 412, 398 mV
     - 396, 360 mV
     - 402, 395 mV
     - 414, 404 mV
   * - Least current of a multiplexer clock transistor, codes 0 and 31
     - 22.7, 25.0 uA
     - 24.4, 26.8 uA
     - 4.5, 5.2 uA
     - 24.2, 26.5 uA

The table above was taken with 1.1 kohm offset resistors. The plan asks for at least 4.5 % either side of code 16 at every corner and a step of at most 0.3 % at the corner of highest gain, and with 1.1 kohm the range above code 16 was 3.92 % at ss_cold while the largest step was 0.307 % at ss_hot. The multiplexer moves by 0.039 to 0.041 % of duty a millivolt at every corner, so the spread comes from the DAC's own step. Once VBCK came from the replica servo, the link model ran a 45/55 clock to the end of the range at ss_cold, so the resistors are now 1.33 kohm (8.8 mV a code), which scales every step and range above by about 1.245. The table below is from ``python3 -m lowstack.dutytrim --corner C --duty 0.5 --codes 0 15 16 17 31`` on the present cells (schematic, replica servo, 1.33 kohm), one corner at a time. The range holds at every locked corner and the step misses 0.3 % at every corner but ss_cold, with 0.352 % at tt the largest. The crossed corners are in the crossed-corner table.

.. list-table::
   :header-rows: 1

   * - Present cells, 50 % clock
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Range below and above code 16
     - 5.67, 5.30 %
     - 5.74, 5.35 %
     - 5.14, 4.81 %
     - 5.75, 5.37 %
   * - Steps from code 15 to 16 and 16 to 17
     - 0.352, 0.346 %
     - 0.350, 0.342 %
     - 0.315, 0.307 %
     - 0.346, 0.343 %
   * - Even and odd levels at the driver output, code 0
     - 396, 419 mV
     - 355, 406 mV
     - 404, 418 mV
     - 400, 420 mV
   * - Even and odd levels at the driver output, code 31
     - 420, 400 mV
     - 406, 360 mV
     - 419, 406 mV
     - 420, 404 mV
   * - Least current of a multiplexer clock transistor, codes 0 and 31
     - 21.7, 24.5 uA
     - 48.0, 53.2 uA
     - 5.2, 6.2 uA
     - 15.4, 17.7 uA

The dcc bench (``benches/dcc.sp``, bench ``dcc`` in ``signoff/lane.toml``) runs the clock buffer, bias, gate trim, both coupling networks and multiplexers with the retimer as clock load, the tail DAC at post code 0, the driver, the pads, the detector and a 2 x 50 ohm far end with 200 fF a side. The clock comes through 50 ohm with 60 ps edges and starts at its mid-level, and the multiplexer inputs carry 8'h55 and then 8'hAA as CML levels through 150 ohm. The search in ``benches/dcc_search.ctl`` follows the duty loop rule on the RTL's schedule at its reset values: each trial's code is set on a TRIM step with DCD_EQ high for 7 cycles of CK312 (22.4 ns), DCD_CLK rises 16 cycles (51.2 ns) after the step and stays high 5 cycles, and the next code is set one cycle after it falls, so a trial takes 70.4 ns. The 8'hAA byte reaches the multiplexers 3 cycles after its first step, as the logic's D passes the word capture and the serialiser. The detector starts enabled at its operating point, so the first trial waits as the others do, where the logic waits SETTLE after raising DCD_EN. ``lowstack/evenodd.py`` reads the result from the waveforms, and the deck prints its own CPU seconds (``cpu_s``). The row's figure ``even_odd_ui`` is the even-to-odd UI mismatch at the driver output at the trained code, from the crossings of TXP - TXN, averaged over 8'h55 and 8'hAA. The crossing null and the pad-average null are straight-line fits of the crossing mismatch and of the plain average of TXP - TXN over the sixteen trial and check codes, each in the last 6.4 ns on its code, and the detector's null lies half a code above the code that both searches end on. One run simulates 1161 ns. In a development run of the row's twelve mismatch samples at tt on the schematic (``signoff sim signoff/lane.toml dcc --corner tt --schematic``, commit b8c05bc, other runs on the machine), the nine samples that finished took 474 to 508 CPU s each, about 8.3 CPU minutes, and trained with 0.0016 to 0.0153 UI of even-to-odd mismatch, no failure flag and no check failed; the last three samples at 55/45 were stopped unfinished. The CI run's figures, with the drawn blocks extracted, are in the README.

With ``check_wait`` set, each trial strobes again that many cycles after its step on the same code and the run prints the settled answer beside the one that the search used. With ``check_wait`` at 28 cycles, all 192 decisions of the twelve samples at tt on the schematic, six at each duty, equal those taken at the row's wait (development runs of the deck at commit b8c05bc).

Runs ``signoff sim signoff/lane.toml dcc --samples 0`` (schematic, nominal, no mismatch), with the static replica and the 1.1 kohm offset resistors. The row's mismatch samples on the present cells are in the README's results. The runs at tt with both clocks and at ss_cold and ss_hot with the 45/55 clock were repeated after the detector's loads were widened and its latch pair doubled, and gave the same codes and the same mismatch to 0.0001 UI. The other runs used the earlier, narrower detector loads. On the present cells (replica servo, 1.33 kohm), ``signoff sim signoff/lane.toml dcc --corner ss_cold --samples 0 --at clk_duty=0.45`` trained TRIM 25 on both bytes with 0.0070 UI of even-to-odd mismatch. With the drawn blocks extracted and the earlier two-pole detector, the same command trains TRIM 25 with 0.0104 UI and its crossing null at code 25.7, and the link model trains the same clock to TRIM 26 (``signoff sim signoff/lane.toml model --corner ss_cold``). Before its even shares were read after the coupling had settled, the model trained it to TRIM 28. The retimer's static inputs come through 1 kohm each, because fed straight from their sources they stalled one mismatch sample at 65 ns (timestep too small).

.. list-table::
   :header-rows: 1

   * - dcc bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 45/55 clock: trained code
     - 26
     - 25
     - 27
     - 26
   * - 45/55 clock: even-to-odd mismatch
     - 0.0091 UI
     - 0.0139 UI
     - 0.0071 UI
     - 0.0112 UI
   * - 45/55 clock: crossing, detector and pad-average nulls
     - 26.8, 26.5, 23.1
     - 26.1, 25.5, 20.9
     - 27.6, 27.5, 25.2
     - 27.0, 26.5, 23.8
   * - 55/45 clock: trained code
     - 5
     - 6
     - 4
     - 5
   * - 55/45 clock: even-to-odd mismatch
     - 0.0019 UI
     - 0.0024 UI
     - 0.0031 UI
     - 0.0001 UI
   * - 55/45 clock: crossing, detector and pad-average nulls
     - 5.1, 5.5, 8.9
     - 5.8, 6.5, 11.0
     - 4.3, 4.5, 6.7
     - 5.0, 5.5, 8.1
   * - Mismatch a code
     - 0.0115 UI
     - 0.0120 UI
     - 0.0106 UI
     - 0.0115 UI

Both searches ended on the same code in every run, and no run raised the failure flag. The trained codes lie 4 to 6 codes (1.05 % to 1.8 % of duty) inside the ends. A plain average of the pad voltage would null 2.4 to 5.2 codes short of the crossing null, and the limiter brings the detector to within 0.7 code of it.

Data path
---------

The divider converts CK_P and CK_N to the CMOS clock CK1250, divides it to CK625 on the rising edge of CK1250, and divides CK625 to CK312 on its falling edge. The latch tree captures D[7:0] on the rising edge of CK312 behind a slow inverter pair on each input. The 8:4 select passes D0 to D3 while CK312 is high and D4 to D7 while it is low, and the four streams are captured on the falling edge of CK625, which is the edge that makes the next CK312 edge. The 4:2 select passes the first bit of each pair while CK625 is high, and a late latch holds the second bit through CK625 low. Reset-free flip-flops on a locally buffered CK1250 retime EVEN and ODD, and the first CML latches of the retimer sample them on the falling edge of CK_P.

Every handoff is launched and captured on edges of one clock, so a divider delay lies inside a handoff's window and never between its two edges.

.. list-table::
   :header-rows: 1

   * - Handoff
     - Launching edge
     - Capturing edge
     - Window
   * - Word capture (``word``)
     - CK312 rising, at the RTL flip-flops
     - next CK312 rising
     - 3200 ps
   * - 4:2 capture (``select84``)
     - CK625 falling, through CK312 and the 8:4 select
     - next CK625 falling
     - 1600 ps
   * - Retiming (``retime``)
     - CK1250 rising, through CK625 and the 4:2 select
     - next CK1250 rising, locally buffered
     - 800 ps
   * - First CML latch (``cml``)
     - CK_P falling, through CK1250 and the retiming flip-flops
     - next CK_P falling
     - 800 ps
   * - 4:2 late latch (``late42``)
     - CK625 falling, at the 4:2 flip-flops
     - the same CK625 falling
     - hold only

The margin bench (``lowstack/margins.py``, bench ``margins`` in ``signoff/lane.toml``) runs the divider, the tree and the retimer from a 45/55 clock at the clock buffer's levels through 100 ohm, with PRBS7 words from kit flip-flops on CK312 and 41 fF on each retimer output for the multiplexer inputs and their wire. It simulates 25.6 ns and measures from 9 ns on. Setup is taken from the capturing latch's output crossing half the supply to the first of its two clock pins starting to close the latch, so it includes the latch's own delay, and an output that still moves after the close counts as negative setup. Hold is taken from the later clock pin closing to the first crossing of the latch's input. The CML latch uses zero crossings of the differential signals. A latch whose data does not move in the window is skipped, and a handoff with no measured latch fails the bench. The bench also compares the 40 bits held by the first CML latches with PRBS7 and exits with an error on any wrong bit. Every row below must be at least 150 ps (rows ``margin_setup``, ``margin_hold`` and ``margin_late_hold``).

Margins in ps, schematic, one run of the margin bench through ``signoff sim`` at each corner:

.. list-table::
   :header-rows: 1

   * - Handoff
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Word capture, setup / hold
     - 1365 / 371
     - 1282 / 525
     - 1281 / 447
     - 1433 / 269
   * - 4:2 capture, setup / hold
     - 651 / 331
     - 568 / 469
     - 591 / 457
     - 687 / 241
   * - Retiming, setup / hold
     - 288 / 238
     - 206 / 332
     - 224 / 322
     - 310 / 175
   * - First CML latch, setup / hold
     - 293 / 391
     - 199 / 543
     - 181 / 567
     - 302 / 289
   * - 4:2 late latch, hold
     - 300
     - 427
     - 345
     - 215
   * - Bit order, errors in 40 bits
     - 0
     - 0
     - 0
     - 0
   * - Divider current
     - 0.51 mA
     - 0.47 mA
     - 0.46 mA
     - 0.56 mA
   * - Latch tree current
     - 0.32 mA
     - 0.29 mA
     - 0.29 mA
     - 0.34 mA

Other data-path figures, schematic, tt unless stated:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - Retimer current (seven latches)
     - 4.01 mA
     - ``benches/datapath_full.sp``
   * - CML latch clock-to-Q
     - 78 ps (84 ps ss_cold, 73 ps ff_cold)
     - ``benches/retimer_latch.sp``
   * - CML latch swing a side
     - 0.578 V
     - ``benches/retimer_latch.sp``
   * - D[7:0] setup to the CK312 rising edge at the pins
     - 208 to 218 ps (first tree, without the input delay)
     - ``benches/datapath_setup_hold.sp``
   * - D[7:0] hold after the CK312 rising edge at the pins
     - about -100 ps (first tree, without the input delay)
     - ``benches/datapath_setup_hold.sp``
   * - First CK312 rising edge after the RST_N release
     - 3.81 ns (first tree)
     - ``benches/datapath_full.sp``

The rows marked first tree were measured before the tree's clocking was changed and were not run again. ``benches/datapath_full.sp`` was not run on the present tree either. D[7:0] is launched by the RTL on a CK312 rising edge and captured by the lane on the next one, so that path has a whole 3.2 ns period.

Driver
------

The driver steers 16 mA between its main and post pairs in 80 units of 0.2 mA. The main tail holds 49 units, and five binary cells of 16, 8, 4, 2 and 1 units each steer to the main or the post tail, so post code k puts k units on the post tail. Each cell switches the gates of its sources between the DAC's own gate line VBT and VSS, so no switch sits in series with the tail current. Every source is split into two halves, and SWING pulls the second half's gates to VSS, which halves every unit. VBT comes from a 400 uA branch of the bias cell with 4.8 pF of its own, whose reference device sits under a copy of the driver's on-device scaled to 1/40, so that it works at the tail's voltage. No POST or SWING step reaches VBN, which biases the clock buffer, the latches, the servo and the trim DAC. The post pair is 64 um for the 6.2 mA of code 31 at ss_cold, and the main pair 128 um.

Driver bench (``benches/driver.sp``, measured by ``lowstack/deemphasis.py``), drawn driver, tail DAC and pads extracted with the bias schematic, into 2 x 50 ohm to VDD with 200 fF a side, all 32 codes at full swing and code 0 at half swing, from the clean-clone CI run on commit 083f056.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Launch swing, code 0, full swing
     - 816 mVppd
     - 801 mVppd
     - 773 mVppd
     - 851 mVppd
   * - Launch swing, code 0, half swing
     - 430 mVppd
     - 435 mVppd
     - 410 mVppd
     - 446 mVppd
   * - Largest de-emphasis (code 31)
     - 12.69 dB
     - 12.56 dB
     - 12.62 dB
     - 12.71 dB
   * - Largest step
     - 0.83 dB
     - 0.79 dB
     - 0.82 dB
     - 0.84 dB
   * - Smallest step
     - 0.24 dB
     - 0.25 dB
     - 0.25 dB
     - 0.25 dB
   * - De-emphasis at code 0
     - 0.03 dB
     - 0.02 dB
     - 0.02 dB
     - 0.04 dB
   * - Tail current, code 0
     - 16.26 mA
     - 15.25 mA
     - 14.70 mA
     - 17.84 mA
   * - Static tail margin over Vdsat, main at code 0 and post at code 31
     - 114 mV, 167 mV
     - -19 mV, 36 mV
     - 52 mV, 97 mV
     - 217 mV, 269 mV

The schematic output stage gave the same figures within 1 mVppd and 0.03 dB (CI run on commit f78c4f3). Half swing gives 0.527 to 0.544 of the full swing rather than 0.5, because the sources gain current from their output conductance at the higher tail voltage. At ss_hot the main tail sits 19 mV below Vdsat at DC, and the launch swing holds because the reference runs in the same condition. During transitions the main tail dips 47 mV below Vdsat at ss_cold and 88 mV at ss_hot (common_mode bench), as in the first driver.

The post step bench (``lowstack/poststep.py``) runs bias, clock buffer, tail DAC, driver and pads under PRBS7 and steps POST from 7 to 8 and back and SWING each way. VBN moves by at most 0.09, 0.17, 0.12 and 0.06 mV and the clock swing 5 ns after a step by at most 0.05, 0.07, 0.07 and 0.04 % at tt, ss_hot, ss_cold and ff_cold, against the project's rows of 2 mV and 2 %. VBT itself dips 38 to 56 mV and recovers in about 20 ns. The pad swing 5 ns after a step is short of its settled value by at most 17, 22, 31 and 12 % (after SWING 1 to 0), well inside the 48-cycle SETTLE floor (drawn clock buffer, tail DAC, driver and pads extracted, CI run on commit 083f056).

Transmitter output
------------------

The figures below are the ones a user of the transmitter checks first. They come from the clean-clone CI run on commit 083f056 with the drawn clock buffer, coupling networks, multiplexers, CML latches, tail DAC, driver and pads extracted and the other blocks schematic. Each row named here is one of the project's own in ``signoff/lane.toml``, with its reason in its ``about`` text.

Return loss
~~~~~~~~~~~

The return_loss bench (``benches/return_loss.sp``, ``lowstack/returnloss.py``) holds the data static either way, code 0 at full swing, and takes the single-ended S-parameters of the two pads into 50 ohm ports that also terminate them to VDD (ngspice ``sp``, 10 MHz to 2.6 GHz). SDD22 and SCD22 follow from the single-ended matrix, and each figure is the worse of the two data states. The output capacitance is the imaginary part of one port's admittance over omega with the other pad in 50 ohm, and so holds the pad, its ESD diodes, the driver's drains and the load's own capacitance. The pad alone is 200 to 207 fF (row ``pad_capacitance``, Drawn blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SDD22, worst from 10 MHz to 1.25 GHz (dB)
     - -18.89
     - -18.26
     - -18.51
     - -17.95
   * - SDD22, worst from 1.25 to 2.5 GHz (dB)
     - -12.94
     - -12.52
     - -12.71
     - -12.94
   * - SCD22, worst from 10 MHz to 1.25 GHz (dB)
     - -33.05
     - -31.00
     - -33.44
     - -32.54
   * - SCD22, worst from 1.25 to 2.5 GHz (dB)
     - -27.87
     - -26.70
     - -27.87
     - -27.60
   * - Output capacitance at 1.25 GHz, conducting and cut-off side (fF)
     - 620, 450
     - 641, 459
     - 600, 446
     - 647, 445

The specification's ``tx_return_loss`` holds SDD22 to -15 dB up to 1.25 GHz. The project's rows hold SDD22 from 1.25 to 2.5 GHz to -10 dB (``tx_return_loss_high``), and SCD22 to -24 dB up to 1.25 GHz and -20 dB above (``tx_mode_conversion``, ``tx_mode_conversion_high``). No published mask for this band was found, and the -10 dB limit leaves 2.5 dB of margin at the worst corner. The drawn stage is 2.1 to 2.7 dB worse in SDD22 than the schematic with its ideal pad capacitor (-20.98 to -19.10 dB to 1.25 GHz in the CI run on commit f78c4f3), because the drawn driver adds its wiring to the outputs (33.8 fF between them and about 90 fF from each to the tails and ground, Magic at tt) and the pad holds about 3 fF more than the diodes and capacitor it replaced. ``doc/figures/return_loss.png`` shows both quantities against frequency, drawn by ``lowstack/figures.py`` from the return_loss run at tt of that CI run.

Launch swing and edges
~~~~~~~~~~~~~~~~~~~~~~

The settled swing comes from the driver bench at code 0 into 2 x 50 ohm to VDD. The pad edges (20-80 % of the differential pad voltage, FFE off) come from muxdrv4, where the real multiplexers drive the driver into the 4 dB channel. The driver bench's own sources (60 ps ramps through 170 ohm) drive the driver faster than the multiplexer does, so its edges are given only for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Launch swing, full and half swing (mVppd)
     - 816, 430
     - 801, 435
     - 773, 410
     - 851, 446
   * - Pad edge 20-80 %, full swing, mean rise and fall, slowest (ps), muxdrv4
     - 66.4, 66.4, 70.2
     - 81.4, 81.4, 87.1
     - 64.3, 64.4, 67.3
     - 62.9, 62.9, 65.8
   * - Pad edge 20-80 %, half swing, mean rise and fall, slowest (ps), muxdrv4
     - 57.0, 56.9, 59.4
     - 66.8, 67.0, 70.4
     - 55.4, 55.5, 57.8
     - 53.2, 53.0, 55.4
   * - Pad edge 20-80 %, full and half swing, rise (ps), driver bench
     - 43.6, 38.4
     - 47.2, 39.7
     - 43.1, 38.9
     - 42.9, 37.8

Common mode
~~~~~~~~~~~

The common_mode bench (``benches/common_mode.sp``, ``lowstack/commonmode.py``) runs the driver bench's pattern at code 0 and full swing with the far end as 2 x 50 ohm to VDD and as a floating 100 ohm, and takes the pads' common mode, its peak-to-peak during data (unfiltered, 5 ps step) and the least margin of the conducting main transistor and of TAIL_MAIN above the model's Vdsat, read from probe devices that copy the real devices' terminal voltages.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DC common mode, 2 x 50 ohm to VDD (V)
     - 0.997
     - 0.940
     - 0.949
     - 1.048
   * - DC common mode, floating 100 ohm (V)
     - 0.798
     - 0.729
     - 0.745
     - 0.862
   * - AC common mode, 2 x 50 ohm to VDD (mVpp)
     - 55.7
     - 51.5
     - 67.6
     - 57.1
   * - AC common mode, floating 100 ohm (mVpp)
     - 73.7
     - 70.9
     - 94.7
     - 73.4
   * - Main pair above Vdsat, least during data, 2 x 50 ohm and floating (mV)
     - 137, -46
     - 170, -26
     - 230, 37
     - 98, -74
   * - TAIL_MAIN above Vdsat, least during data, 2 x 50 ohm and floating (mV)
     - 14, 10
     - -88, -92
     - -47, -48
     - 108, 106

The rows hold the DC level to 0.88 to 1.10 V with 2 x 50 ohm to VDD and 0.67 to 0.92 V with a floating 100 ohm, the AC common mode to 80 and 120 mVpp, and the main transistor's margin with 2 x 50 ohm to VDD to at least 50 mV. With a floating 100 ohm the pads sit about 200 mV lower, and the conducting main transistor falls below Vdsat during data by up to 46, 26 and 74 mV at tt, ss_hot and ff_cold. A receiver that terminates to its own common mode near VDD avoids this, and the floating case has no row. TAIL_MAIN dips below Vdsat at every transition at ss_hot and ss_cold in either termination.

Jitter
~~~~~~

Device-noise jitter is the rms differential output noise of the muxdrv4 deck held at a data crossing (``.noise``, 1 MHz to 10 GHz, 4 dB far end) over the slew of the same deck's crossings in a 56 UI transient (``lowstack/noisejitter.py``). At the crossing both multiplexer halves conduct equally, with the even data high, the odd data low and the clock static at its mid-level. The replica servo, unclocked, holds VBCK 30 to 63 mV above its running value there (development runs, schematic), so the operating point carries somewhat more multiplexer current than the running circuit. Below 1 MHz the far end's clock recovery follows, and 10 to 20 GHz adds about 1 % at tt (development run, schematic).

Supply-ripple sensitivity comes from the ripple bench (``lowstack/ripple.py``): seven 96 UI runs of the muxdrv4 deck at full swing on one PRBS7 pattern, one without ripple and then 40 mVpp on VDD or on VDDMUX (both multiplexer cores) at 312.5 MHz and at 1.25 GHz, the latter at two phases. At 312.5 MHz the figure is the peak-to-peak movement of 29 pad crossings against the run without ripple, and at 1.25 GHz the split between the mean movement of the even and the odd crossings at the worse phase. The runs keep muxdrv4's 20 ps step limit, with which the figures read up to about 10 % high at tt against a 4 ps limit (development run, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Device-noise jitter, 1 MHz to 10 GHz (ps rms)
     - 0.119
     - 0.118
     - 0.120
     - 0.108
   * - Device-noise jitter, 1 MHz to 2.5 GHz (ps rms)
     - 0.107
     - 0.105
     - 0.110
     - 0.097
   * - Output noise, 1 MHz to 10 GHz (uV rms)
     - 975
     - 788
     - 1003
     - 981
   * - Slew at the crossing, rise and fall (V/ns)
     - 8.21, 8.17
     - 6.71, 6.67
     - 8.41, 8.36
     - 9.06, 9.05
   * - VDD ripple at 312.5 MHz, crossing movement pp (ps, ps/mVpp)
     - 2.84, 0.0709
     - 
     - 3.03, 0.0759
     - 
   * - VDD ripple at 1.25 GHz, even-to-odd split (ps, ps/mVpp)
     - 2.6, 0.0651
     - 
     - 2.84, 0.0711
     - 
   * - VDDMUX ripple at 312.5 MHz, crossing movement pp (ps, ps/mVpp)
     - 0.687, 0.0172
     - 
     - 0.487, 0.0122
     - 
   * - VDDMUX ripple at 1.25 GHz, even-to-odd split (ps, ps/mVpp)
     - 0.279, 0.00698
     - 
     - 0.328, 0.00821
     - 

The rows hold the noise jitter to 0.3 ps rms (15 % of the 2 ps rms random jitter that the link model assumes) and the ripple figures to 0.1 ps/mVpp on VDD and 0.05 ps/mVpp on VDDMUX at each frequency, at tt and ss_cold. At 312.5 MHz, 40 mVpp on each supply may then take 4 and 2 ps, 6 ps together, under a fifth of the specification's 0.08 UI deterministic jitter on 4 dB, and at 1.25 GHz both together may take half of the 0.03 UI even-to-odd row. Most of the sensitivity comes from the blocks on VDD (clock buffer, retimer, driver and bias), and ripple on VDDMUX alone moves the crossings by under 0.02 ps/mVpp. At 1.25 GHz, 40 mVpp on VDD splits the even and odd edges by 2.6 to 2.8 ps, 0.0065 to 0.0071 UI, which the duty trim cannot follow.

Registers
---------

The lane's logic (``rtl/``, top level ``lane_logic``) runs on CK312 and contains the gearbox, a PRBS7 source (x^7 + x^6 + 1), the register block, the bring-up sequencer, the duty loop and the FFE preset search. Its reset input is asserted at once and released on the second CK312 edge after ``rst_n`` rises, so the logic stays in reset until the divider runs. No output of the logic reaches the divider.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ck312``
     - in
     - the lane's CK312
   * - ``rst_n``
     - in
     - reset, asserted low, may be the lane's RST_N
   * - ``word[31:0]``, ``word_clock``
     - in, out
     - mission word and the word clock (CK312 / 4, 78.125 MHz), ``word[7:0]`` sent first
   * - ``d[7:0]``
     - out
     - lane D[7:0], launched on the rising edge of CK312, D[0] first on the line
   * - ``trim[4:0]``, ``post[4:0]``, ``swing``
     - out
     - lane TRIM[4:0], POST[4:0] and SWING
   * - ``dcd_clk``, ``dcd_out``, ``dcd_en``, ``dcd_eq``
     - out, in, out, out
     - lane DCD_CLK, DCD_OUT, DCD_EN and DCD_EQ
   * - ``bias_ready``
     - in
     - bias settled, synchronised inside
   * - ``bus_address[3:0]``, ``bus_write``, ``bus_write_data[15:0]``, ``bus_read_data[15:0]``
     - in, in, in, out
     - register bus
   * - ``ready``, ``failed``
     - out
     - mission mode, failure flag

The word is taken two CK312 periods after the word clock rises and two before it next rises, so ``word`` is a two-cycle path in both directions. The registers are 16 bits wide and sit on a synchronous bus with a word address. A write takes effect at the CK312 edge that samples ``bus_write`` high, read data appear one edge after the address, and a read has no side effect. Fields not listed read as zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Field
     - Reset
     - Description
   * - 0
     - CONTROL
     - rw
     - [1:0] MODE, [4] START
     - 0
     - MODE 0 short, 1 long, 2 or 3 auto. Writing START as 1 runs the bring-up from idle, mission mode or failure. START reads 0.
   * - 1
     - STATUS
     - r
     - [2:0] STATE, [4] READY, [5] FAILED, [7:6] MODE_IN_FORCE, [11:8] CAUSE, [12] LONG, [13] SWING, [14] DCD_EN
     - 0
     - STATE 0 idle, 1 bias wait, 2 duty loop, 3 preset search, 4 mission, 5 failure. MODE_IN_FORCE is MODE as copied at START. LONG gives the mode being run, and SWING and DCD_EN the lane pins.
   * - 2
     - TRIM
     - r
     - [4:0] CODE, [9:5] CODE_55, [14:10] CODE_AA
     - 16, 0, 0
     - TRIM in force, and the results of the searches on 8'h55 and 8'hAA
   * - 3
     - WAITS
     - rw
     - [7:0] SETTLE, [15:8] DETECTOR
     - 64, 64
     - settling wait before the duty loop's first strobe or a candidate number, and the time-out of a detector decision, in CK312 cycles. A SETTLE below 48 is stored and read back as 48.
   * - 4
     - TIMEOUT
     - rw
     - [7:0] FAR_END, [15:8] BIAS
     - 255, 16
     - far-end and bias time-outs, in ticks of a free-running 256-cycle prescaler
   * - 5
     - SHORT
     - rw
     - [4:0] PRESET, [9:5] FIRST, [14:10] LAST
     - 0, 0, 7
     - short mode's preset and candidate range, run at half swing; the search writes PRESET
   * - 6
     - LONG
     - rw
     - [4:0] PRESET, [9:5] FIRST, [14:10] LAST
     - 0, 0, 31
     - long mode's preset and candidate range, run at full swing; the search writes PRESET
   * - 7
     - CANDIDATE
     - r
     - [7:0] NUMBER, [12:8] CODE, [13] SWING
     - 0, 0, 0
     - candidate number, and POST and SWING in force
   * - 8
     - ERRORS
     - w
     - [7:0] COUNT, [15:8] NUMBER
     -
     - far-end error count, which the far end saturates at 255, and the candidate number it was counted for
   * - 8
     - ERRORS
     - r
     - [7:0] BEST, [15:8] STALE
     - 0, 0
     - fewest errors of the last search, and writes ignored since reset (saturates at 255)
   * - 9
     - DUTY
     - rw
     - [7:0] WAIT, [15:8] EQUALISE
     - 14, 7
     - the duty loop's wait from a TRIM step to the next strobe (WAIT + 2 cycles) and the cycles for which DCD_EQ is high from the step, in CK312 cycles

START copies MODE, and every later step of that training reads the copy, so a MODE write during training takes effect at the next START. The sequencer then waits for ``bias_ready``, runs the duty loop, runs the preset search of the mode and enters mission mode, where D carries the word and POST holds the trained preset from the first cycle of READY. A preset write in mission mode does not reach POST. D carries 8'h55 and 8'hAA during the duty loop and PRBS7 during the preset search. TRIM is 16 and POST 0 after reset.

Short mode sets SWING and searches codes 0 to 7. Long mode clears SWING and searches 0 to 31. The duty loop runs at full swing with DCD_EN high, and DCD_EN is low at every other time, which switches the detector's tails off. SWING follows the mode being tried: in auto mode the trial of SHORT.PRESET runs at half swing and the long search at full swing. A swing step is made on the edge that starts a search, so the first candidate after it waits a whole SETTLE.

The duty loop runs a 5-bit successive approximation for 8'h55 and then for 8'hAA, each from code 0, and checks each result. For bit 4 down to 0 the bit is set, the wait below passes, DCD_CLK is raised and DCD_OUT is read. The bit is kept when the code must rise, which is when DCD_OUT is low on 8'h55 and high on 8'hAA. DCD_OUT passes a two-flop synchroniser. The first three samples after the strobe are ignored, and the decision is taken once two samples in a row agree, with DCD_CLK held high until then, so DCD_CLK is high for 5 cycles and the next trial's code is set one cycle after it falls. The decision is DCD_OUT as sampled two edges after DCD_CLK rises, and the sample one edge earlier must agree with it. A result c inside the range is strobed again twice at c - 1, where the detector must ask for a higher code, and once at c + 2 (31 for c = 30), where it must ask for a lower one. The detector's null lies between c and c + 1, so c + 2 keeps a code of margin on that side as c - 1 does on the other. The repeated strobe catches a detector that alternates its answers, which a check of one strobe each side passes in one of its two phases. The trained code is (CODE_55 + CODE_AA + 1) / 2, rounded down. The loop fails with cause 2 when either search ends at code 0 or 31, and with cause 5 when a check gets a wrong answer. Cause 2 takes priority, and a result at 0 or 31 is not checked.

Each trial starts on the edge that sets its code, the repeated check at c - 1 included. DCD_EQ rises on that edge and stays high for EQUALISE cycles, or until DCD_CLK rises if that comes first, and DCD_CLK rises WAIT + 2 cycles after the edge. The loop's first trial starts with DCD_EN and waits SETTLE + 2 cycles instead, which covers the detector's settling from the enable. The step to the trained code at the end of the loop raises no DCD_EQ. At the reset values a trial after the first takes 22 cycles (70.4 ns), and the duty loop about 1.3 us.

The preset search tries each code from FIRST to LAST of the mode. For each one POST is set and PRBS7 is sent, SETTLE + 2 cycles (and never fewer than 5) are waited, and only then does NUMBER advance. The far end restarts its count when it reads a new number and writes ERRORS with its count and that number. A write with any other number is ignored and counted in STALE. NUMBER skips 0 when it wraps, so that 0 always means that no candidate has been raised since reset. A count is taken only while the search waits for it, so a copy of the last count that arrives after NUMBER has moved on is not matched to the next candidate. A far end that reads NUMBER 0 forgets the last number it counted, so a second training after a lane reset starts fresh counts. The code with the fewest errors is kept. Ties go to the middle of the longest run of equal counts, taking the first of equally long runs and the lower middle code of a run of even length. A search whose best count is the far end's saturated 255 fails with cause 6 rather than enter mission mode. In auto mode the sequencer first tries SHORT.PRESET alone at half swing, stays in short mode when it gives no errors and otherwise runs the long mode's search at full swing. The trial is not held to cause 6, because at half swing the margined far end counts 255 at every short code on the 14 dB and 20 dB channels.

A failure stops the sequencer with FAILED asserted and the cause below. TRIM then holds the last code that the duty loop set, which after cause 2 is the average of the two searches, and POST holds the preset of the mode in force.

.. list-table::
   :header-rows: 1

   * - Cause
     - Raised when
   * - 1
     - ``bias_ready`` stays low for BIAS + 2 ticks (between (BIAS + 1) x 256 and (BIAS + 2) x 256 cycles)
   * - 2
     - a duty search ends at code 0 or 31
   * - 3
     - DCD_OUT does not hold one level for two samples, after the three ignored, within DETECTOR + 2 cycles of the strobe
   * - 4
     - no far-end count with the current number arrives within FAR_END + 2 ticks
   * - 5
     - the detector answers wrongly at c - 1 or c + 2 after a duty search
   * - 6
     - a search that would enter mission mode has a best count of 255

The logic bench (``lowstack/logicbench.py``) runs the RTL in Icarus through cocotb around the nominal link model. The bench plays the duty detector, which answers each strobe from the model at the TRIM code in force and the training byte on D, and the far end, which polls CANDIDATE, checks that D carries PRBS7 and that POST matches, and writes back the model's count at the margined slicer over 1270 bits. A training case passes only when its codes equal those that the duty loop rule and the ranking rule give on the same decisions and counts. The reset test runs each output of ``lane_logic`` in a simulation of its own and fails on any x or z bit, with CK312 stopped and then running, in reset and for 64 cycles after.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - ``gearbox_sends_byte_zero_first``
     - ``word[7:0]`` first, then the other bytes in order, and a word clock of 4 CK312 periods
   * - ``short_mode_on_4db``, ``long_mode_on_14db``
     - codes against the rules, and on 14 dB no errors at the code kept
   * - ``auto_mode_stays_short_on_4db``
     - one trial at SHORT.PRESET at half swing, then short mode on 4 dB
   * - ``auto_mode_moves_long_on_14db``, ``auto_mode_moves_long_on_20db``
     - the trial at half swing counts errors, the long search runs at full swing, and the first candidate after each swing step waits at least SETTLE
   * - ``mode_written_long_in_short_duty_loop``, ``mode_written_auto_in_long_search``
     - a MODE write during training changes neither the range, the swing nor the preset written
   * - ``duplicate_counts_over_delay_sweep``
     - each count written twice, the copy 2 cycles before to 10 cycles after SETTLE, never scores the next candidate
   * - ``alternating_detector_first_answer_low``, ``alternating_detector_first_answer_high``
     - a detector that answers the opposite of its last decision fails training with cause 5, from either first answer
   * - ``reset_and_retrain_in_auto_mode``
     - a lane reset and a second training with the far end left running give the same codes, with candidate number 1 counted again
   * - ``saturated_far_end_fails_long_mode``, ``saturated_far_end_fails_auto_mode``
     - a far end that counts 255 at every code gives cause 6 and no READY
   * - ``post_holds_from_ready_in_short_mode``, ``post_holds_from_ready_in_long_mode``
     - POST equals the trained code from the first cycle of READY, and DCD_EN is high exactly while the duty loop runs
   * - ``settle_floor_and_mission_preset_write``
     - a SETTLE write below 48 reads back 48, and a preset write in mission mode does not reach POST
   * - ``clock_45_55_raises_trim``, ``clock_55_45_lowers_trim``
     - a trim above 16 for a 45/55 clock and below 16 for a 55/45 clock
   * - ``clock_too_skewed_raises_failure``
     - a 30/70 clock gives cause 2 and no preset search
   * - ``bias_wait_times_out``, ``detector_times_out``, ``far_end_count_times_out``
     - causes 1, 3 (a detector output that toggles every cycle) and 4
   * - ``stale_candidate_numbers_ignored``
     - counts written during the duty loop, for the previous number and for a number not yet raised are ignored and counted in STALE
   * - ``divider_stops_ck312_in_reset``
     - with CK312 stopped in reset and RST_N released, the logic stays in reset until CK312 runs, and then trains again to the same codes
   * - ``prbs7_follows_line_order``
     - the PRBS7 bytes equal the lane bench's words, D[0] first

In the logic bench of the clean-clone CI run on commit f78c4f3 (model, nominal tt parameters regenerated from the present cells) all 26 cases passed and no output was unknown after reset. On the nominal model a 45/55 clock trains to TRIM 25, auto mode on the 14 dB channel tries SHORT.PRESET at half swing, counts 255 errors, and keeps POST 23 in long mode, where the far end counts from 170 errors at POST 0 to none from POST 15 up (``doc/figures/training_trace.png``). The model bench of the same run, on the tt model with the drawn blocks extracted, keeps POST 3 in short mode on 4 dB and POST 29 in long mode on 20 dB. The test ``tests/test_dcc_replay.py`` gives the RTL's duty loop and the dcc bench's search the same decisions (every 5-bit answer on each training byte, with right and wrong check answers) and requires equal codes and flags.

Logic implementation
--------------------

``flow/run.py`` (``make flow``, and the ``flow`` bench of ``signoff/lane.toml``) takes the RTL through the stock OpenROAD flow on the ihp-sg13g2 platform with ``flow/config.mk`` and ``flow/lane_logic.sdc``, repairing the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together. It then times the routed design with its extracted parasitics one corner at a time, with a 5 % derate (``set_timing_derate -early 0.95`` and ``-late 1.05``, read back from the applied constraints), and reads the routing violations from the detailed router's report. The SDC gives CK312 a 3.2 ns period, treats ``word`` as a two-cycle path, and constrains ``d[7:0]`` to the lane's capture on the next CK312 rising edge with 0.25 ns of setup and a hold of -0.1 ns at the pins (Data path). The asynchronous inputs ``rst_n``, ``bias_ready`` and ``dcd_out`` pass two-flop synchronisers and are not timed.

Routed result of the flow bench in the clean-clone CI run on commit c2b76a4 (two OpenROAD threads), which equals that of ``nice -n 19 make flow`` run earlier on the same RTL:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, without fill
     - 1830
   * - Cell area, utilisation, die area
     - 33655 um2, 46 %, 94114 um2
   * - Routing violations
     - 0
   * - Worst setup and hold slack, slow corner, 5 % derate
     - 0.268 ns (``sequencer`` state to ``ready``), 0.145 ns (``word`` to the gearbox)
   * - Worst setup and hold slack, fast corner, 5 % derate
     - 1.609 ns, 0.116 ns
   * - D[7:0] arrival after the CK312 edge at ``ck312``, slow corner
     - 1.033 to 1.187 ns
   * - D[7:0] arrival after the CK312 edge at ``ck312``, fast corner
     - 0.442 to 0.504 ns
   * - Flow run time
     - 533 s summed over the stage logs (491 s in the earlier ``make flow``, 9 min 5 s wall time, with a CI run sharing the machine)

Routed data arrival
~~~~~~~~~~~~~~~~~~~

``make data-arrival`` runs lane14 at tt and at ss_hot with each D line behind 0 and 4 kit delay gates (sg13g2_dlygate4sd3_1) after the bench's flip-flops, which brackets the routed logic's D arrival of 0.442 to 1.187 ns from both sides. Each run prints the earliest and latest D0 transition after the lane's CK312 rising edge at its pins. Results of ``signoff sim signoff/lane.toml lane14 --corner tt,ss_hot --at delay_cells=0,4 -j 4 --out build/arrival``, the command that the target runs, on the tree of commit 724f3bc before the target's own check was added, extracted, 166 bits compared in each run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay gates
     - D arrival (ns)
     - Errors
     - Eye
   * - tt
     - 0
     - 0.171 to 0.188
     - 0
     - 0.767 UI, 137.6 mV
   * - tt
     - 4
     - 1.552 to 1.623
     - 0
     - 0.767 UI, 137.6 mV
   * - ss_hot
     - 0
     - 0.238 to 0.261
     - 0
     - 0.691 UI, 107.2 mV
   * - ss_hot
     - 4
     - 2.161 to 2.284
     - 0
     - 0.691 UI, 107.2 mV

Link model
----------

The link model (``lowstack/model/link.py``) is built at each corner from block simulations (``lowstack/blocks/modelblocks.py``), with the drawn blocks extracted when signoff runs it. Three duty decks with the clock pattern on the multiplexers give the even share of the clock period at TRIM 0 and 31 (45/55 clock) and at TRIM 16 (55/45 clock). Each share is read after 32 clock periods (25.6 ns), four of the coupling's time constants at ss_cold, at the crossings of the current at which the main tap is split evenly. The duty loop's own rule then finds the trim on these points, and the step deck runs at that trim. It holds the bias, clock buffer, gate trim DAC, both coupling networks and multiplexers, the retimer's seven CML latches fed from CMOS data through 300 ohm and driving both multiplexers as in the lane, and for each tap a driver and tail DAC of its own with the other pair held, so that each tap's Norton current is read apart at post code 24. The pads are held at VDD - 0.2 V, the mean pad level with the far end terminated. From the step deck the model takes the main and post tap currents with their signs and the normalised rising and falling edge of each tap, and the step deck's own even share is added to the duty points. Where the rule then finds another trim on the whole model, the step deck runs once more at that trim. A DC sweep of SWING at post code 0 gives ``swing_ratio``, the half-swing unit current over the full-swing one (0.52 to 0.54), which scales both taps at half swing. An .ac run of the driver and pads into 2 x 50 ohm gives the output conductance and capacitance of each side. A run of the clock buffer without coupling networks gives the bare clock edge. Before the modes the step deck ran at TRIM 16 with the multiplexers driven from 150 ohm sources, which made the model's transmitter faster and stronger than the lane's (review finding P1).

The model sums the edges at each slot start, delays every odd slot by the measured duty error (piecewise linear in TRIM through codes 0, 16 and 31, and linear in clock duty), and passes the current through the driver's output admittance, the channel's RLGC line and the far end (200 fF and 50 ohm a side). Its outputs are listed below.

.. list-table::
   :header-rows: 1

   * - Output
     - Definition
   * - Time-domain eye
     - far-end eye of the lane bench's PRBS7 sequence over the same number of compared bits, measured by the lane bench's checker and eye code
   * - Statistical eye
     - ISI of random NRZ data summed exactly from the even and odd pulse responses (mean of rising and falling edges) over a 1024 UI pulse period, with 2 ps rms random jitter as a Gaussian spread of the sampling phase
   * - ``tj_eye_width_ui``, ``tj_eye_width_20db_ui``
     - width of the bathtub at an estimated BER of 1e-12, threshold at zero, 14 dB and 20 dB channel in long mode
   * - ``dj_4db_ui``
     - peak-to-peak spread of the zero crossings over two PRBS7 periods, no random jitter, 4 dB channel
   * - Detector
     - DCD_OUT from the even share at the zero crossings of the driver current for 8'h55 or 8'hAA, with no offset
   * - Far-end count
     - bits of PRBS7 failing a slicer at 0.25 UI either side of the noiseless eye centre with its threshold 20 mV either side of zero, each sample moved by 2 ps rms random jitter from the given seed

Every rate from the model is an estimate that assumes no noise and only the 2 ps rms random jitter. The codes are those that the RTL found on the same model in Icarus (long mode on 14 and 20 dB, short mode on 4 dB, 45/55 clock). The figures below come from the model bench in the clean-clone CI run on commit f78c4f3 (drawn blocks extracted, the rest schematic), one corner at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - TRIM found
     - 25
     - 26
     - 26
     - 25
   * - POST found, 14 dB, 4 dB and 20 dB
     - 23, 3, 29
     - 23, 3, 28
     - 23, 3, 28
     - 23, 3, 28
   * - Eye width at 1e-12, 14 dB and 20 dB
     - 0.717, 0.623 UI
     - 0.692, 0.542 UI
     - 0.710, 0.597 UI
     - 0.728, 0.618 UI
   * - Deterministic jitter, 4 dB
     - 0.039 UI
     - 0.046 UI
     - 0.038 UI
     - 0.038 UI
   * - Half-swing unit current over full swing (``swing_ratio``)
     - 0.524
     - 0.537
     - 0.528
     - 0.522
   * - Coupling loss
     - 1.01 dB
     - 0.90 dB
     - 0.93 dB
     - 1.15 dB
   * - Edge added by the coupling (gate 20-80 % against the bare clock)
     - 9.2 ps
     - 9.9 ps
     - 10.8 ps
     - 8.0 ps
   * - Multiplexer current, both cores
     - 7.56 mA
     - 6.88 mA
     - 6.84 mA
     - 8.26 mA
   * - Block simulation CPU time
     - 255 s
     - 205 s
     - 302 s
     - 253 s

``doc/figures/bathtub_14db_ss_hot.png`` shows the bathtub at ss_hot (TRIM 26, POST 23, 0.692 UI at 1e-12) on the model that this run built.

The lane benches build the same model at their corner, train the RTL on it and run the transistor lane at the codes found. The table gives the model's difference from the lane on the lane's own window (eye width, the locked rows ``model_agreement_14db`` and ``model_agreement_20db``), on the eye height, and on the 1e-12 width of the lane's far-end window against that of the model's waveform on the same window, each from its own crossings with the 2 ps rms random jitter (``lowstack.model.eye.jitter_width``). CI run on commit f78c4f3, extracted blocks.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - lane14, width, height, 1e-12 width
     - 0.5, 5.5, 0.5 %
     - 6.0, 17.2, 6.5 %
     - 1.1, 6.4, 1.2 %
     - 0.9, 3.6, 0.8 %
   * - lane20, width, height, 1e-12 width
     - 3.7, 10.7, 3.8 %
     - 16.5, 37.7, 18.3 %
     - 0.1, 10.9, 0.0 %
     - 4.9, 6.7, 5.4 %
   * - lane4, width, height, 1e-12 width
     - 1.3, 1.2, 1.4 %
     -
     -
     -

The model is stronger than the lane at ss_hot on the 20 dB channel (0.781 UI and 76.7 mV against 0.670 UI and 55.7 mV). There the lane's bit-centre samples follow the model's gain but leave about twice the residual of the other corners, and the pad crossings spread more, which points to data-dependent drive into the driver that the model's held steps cannot show (see the design failures note).

Multiplexer and driver on the 4 dB channel
------------------------------------------

The muxdrv4 bench (``lowstack/muxdrv4.py``) holds the bias, the clock buffer, the gate trim DAC at code 16, both coupling networks and multiplexers, the replica servo, the retimer, the tail DAC at post code 0, the driver and the pads, with the lane's wire estimates, into the 4 dB channel and a far end of 200 fF and 50 ohm a side to a termination supply of its own. The clock comes from a 50 ohm differential source (0.6 V to 1.2 V open circuit a side, 60 ps 10-90 % edges, 50 % duty) started at its mid-level. PRBS7 is split into the latch tree's even and odd streams, which are driven at CMOS levels through 300 ohm with 60 ps edges, so that the retimer delivers the data to both multiplexers as in the lane. The duty detector is not on the pads in this bench.

The bench runs twice, at full and at half swing, each in a folder of its own, and the half-swing figures carry the suffix ``_half_swing`` (``eye_height_half_swing_mv`` for the row). It also compares the post multiplexer's output with PRBS7 and measures its delay behind the main one, which must be one bit, because the two post latches of the retimer run from a tail line of their own at two thirds of the unit current (a quarter-unit copy of VBN through a PMOS mirror into a diode of 1.5 quarter units, 50 uA). The table below predates the modes. The figures at both swings on the present cells are in the Specification section and the README.

A run covers 176 UI, and the bit compare starts 40 UI after the clock starts, once the servo has settled. The multiplexer current is that of the main core alone, averaged over the compare window. The edge is the 20-80 % time of the main multiplexer's differential output at the driver's main pair, given as the mean of every full rising and falling transition and as the slowest single one. A run costs 24 to 46 CPU s.

The multiplexer clock bias VBCK comes from the replica servo (``cells/replica_servo.sp``). Two replicas, each an input device with its gate at VDD over a clock device, sit on the main multiplexer's gates at 1/9 of the core, so they see its clock amplitude and bias, and their average current is held to four IREF units. The servo draws 0.8 mA and settles in about 15 ns after the clock starts at tt.

Schematic. The locked corners come from ``signoff sim signoff/lane.toml muxdrv4 --corner C``, the crossed corners from ``python3 -m lowstack.muxdrv4 --corner C --folder F`` with the corners of ``lowstack/blocks/corners.py``. Every run compared 136 bits, so no low error rate is claimed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height (mV)
     - Eye width (UI)
     - Errors
     - Multiplexer current (mA)
     - Edge rise / fall (ps)
     - Slowest edge (ps)
     - Output swing (mVppd)
     - Lowest clock-device drain (V)
   * - tt
     - 525
     - 0.94
     - 0
     - 3.71
     - 104 / 104
     - 107
     - 1070
     - 0.22
   * - ss_hot
     - 474
     - 0.92
     - 0
     - 3.30
     - 108 / 108
     - 114
     - 979
     - 0.16
   * - ss_cold
     - 509
     - 0.94
     - 0
     - 3.31
     - 106 / 106
     - 110
     - 1068
     - 0.14
   * - ff_cold
     - 532
     - 0.94
     - 0
     - 4.09
     - 103 / 103
     - 107
     - 1087
     - 0.29
   * - ss_cold_bcs
     - 439
     - 0.93
     - 0
     - 3.42
     - 102 / 102
     - 106
     - 837
     - 0.16
   * - ff_cold_wcs
     - 593
     - 0.94
     - 0
     - 3.98
     - 106 / 106
     - 109
     - 1365
     - 0.25
   * - ff_hot_low
     - 502
     - 0.92
     - 0
     - 3.73
     - 104 / 104
     - 112
     - 998
     - 0.23
   * - sf
     - 512
     - 0.93
     - 0
     - 3.70
     - 104 / 104
     - 107
     - 1045
     - 0.20
   * - fs
     - 539
     - 0.94
     - 0
     - 3.72
     - 103 / 103
     - 106
     - 1088
     - 0.24
   * - tt_hot_low
     - 464
     - 0.92
     - 0
     - 3.55
     - 106 / 106
     - 115
     - 936
     - 0.20

The multiplexer current stays within -11 % and +10 % of tt. The output edge is over the 80 ps budget at every corner (see the failures list).

The bench also prints the lowest current of either clock device of the main core over the compare window (``clock_off_ua``), which is the off-state current of the half that is deselected. Runs of ``python3 -m lowstack.muxdrv4 --corner C --folder F --trim T`` (schematic) gave 90 uA at tt and 82 uA at ff_cold at code 16, and 201 uA at code 0 and 192 uA at code 31 at ff_cold, about 5 % of a clock device's on-current. The eye at ff_cold was 490 mV at code 0 and 493 mV at code 31.

Drawn blocks
------------

Eleven blocks are drawn, each by a short klayout.db script that places the kit's PCells and wires them, with the drawing helpers in ``layout/kit.py``: the multiplexer core, its clock coupling network and the CML latch (every retiming latch, and so the final one) by ``layout/mux.py``, the driver and the pad by ``layout/driver.py``, the tail DAC by ``layout/tail_dac.py``, the clock buffer by ``layout/clock_buffer.py``, and the bias, replica servo, gate trim DAC and duty detector by ``layout/bias.py``, ``layout/replica_servo.py``, ``layout/gate_trim.py`` and ``layout/duty_detector.py``. ``make layout`` runs every script and writes ``build/gds/{cell}.gds``. A script refuses to write a cell in which two nets touch on one metal or a port label falls on no wire of its net. ``signoff/mux.toml`` holds the first three cells, ``signoff/output.toml`` the output stage and clock buffer, and ``signoff/leaves.toml`` the bias, servo, trim DAC and detector, each to zero DRC errors in the kit's KLayout deck and to an LVS match, and each simulates its cells' extracted netlists (Magic, capacitance only) in a bench of each block's own. In ``signoff/lane.toml`` the same eleven cells carry their layout, so every lane bench simulates them extracted. No wire estimate lay inside these cells, so none was removed. Every net between blocks keeps its estimate in ``cells/lane.sp`` and ``cells/retimer.sp``, among them TAIL_MAIN and TAIL_POST between the tail DAC and the driver and TXP and TXN between the driver and the pads. The divider and the CMOS latch are still simulated from their schematics. A drawn divider that divides at every corner from its extracted netlist still costs the first CML latch's handoff too much setup margin at the slow corners (``signoff/pending``, divider_layout).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring capacitance (fF)
   * - mux_core
     - 19.3 x 32.9
     - 634
     - 76.9
   * - clock_coupling
     - 43.6 x 46.0
     - 2006
     - 33.1
   * - cml_latch
     - 22.1 x 32.6
     - 720
     - 53.3
   * - clock_buffer
     - 58.8 x 91.8
     - 5398
     - 417
   * - tail_dac
     - 165.6 x 114.8
     - 19005
     - 2185
   * - driver
     - 67.5 x 54.3
     - 3667
     - 332
   * - pad
     - 80.0 x 135.1
     - 10804
     - 185
   * - bias
     - 83.6 x 68.1
     - 5696
     - 78.4
   * - replica_servo
     - 47.3 x 59.6
     - 2822
     - 66.1
   * - gate_trim
     - 86.0 x 125.4
     - 10784
     - 635
   * - duty_detector
     - 40.1 x 242.1
     - 9699
     - 608

The wiring capacitance (``CELL.wiring_fF``) is the sum of the extracted wire capacitances of the cell, and the areas are signoff's ``CELL.area_um2``, from ``signoff run signoff/mux.toml``, ``signoff run signoff/output.toml`` and ``signoff run signoff/leaves.toml --only drawn`` on the present scripts. ``doc/figures/layout.png`` is drawn from the GDS by ``python3 -m lowstack.figures layout``.

Each transistor is split into units of two fingers as in the schematic's finger width, and every row ends in a dummy unit whose gate, source and drain are tied to VSS. In the multiplexer the clock row is common-centroid (dummy, CK0, CK1, CK1, CK0, dummy) with its gates strapped below to the G_P and G_N buses, and the data row interleaves both halves about the centre line (dummy, IN0P, IN1P, IN0N, IN1N, IN1N, IN0N, IN1P, IN0P, dummy). The two loads are mirrored about the same line. In the latch the clock pair is common-centroid, the track pair and the hold pair are each in the order A, B, B, A, and the six tail units sit in one row between dummies. In the coupling network the N capacitor and resistor mirror the P ones, and each cap_cmim's top plate (TopMetal1) goes to the gate and its Metal5 bottom plate to the clock input. Source and drain bars run on Metal2 across each row, with Metal3 columns between rows. The multiplexer's ground runs on three 1 um Metal3 columns and a 2.1 um Metal2 bus, its supply on a 2.5 um Metal2 bar, and each output on two 1 um Metal3 columns and a 1.2 um Metal2 bar.

The output stage's wiring is sized on the maximum current densities of the SG13G2 process specification (section 2.15, and section 2.8 for rppd): 1 mA/um on Metal1 (0.36 mA under 0.36 um of width), 2 mA/um on Metal2 to Metal5, 0.4 mA a via and 1.2 mA/um of rppd width, at 105 C. The kit's layout rules give no current densities. In the driver each pair is four common-centroid quadrants of two-finger units with dummies at the row ends. Each half-row has two drain bars, so no 0.29 um Metal1 stripe carries more than about 0.2 mA (a geometry estimate), and each half's drain leaves on 4.8 um of Metal4. TAIL_MAIN is a 9 um Metal5 column for 16 mA and TAIL_POST a 4 um one for 6.2 mA. Each output rises on 6 um Metal5 risers, mirrored left and right, to 3 um TopMetal1 buses, and the 20 um rppd loads carry up to 24 mA. In Magic's extraction of the present ``layout/driver.py`` at tt (``signoff extract``) the outputs are symmetric: 33.8 fF from OUT_P to OUT_N, 41.4 fF from each to TAIL_MAIN, 22.0 fF to TAIL_POST and 26.9 and 27.4 fF to VSS.

The pad is the kit's 80 um octagonal bondpad with its metal stack down to Metal2, 12 um above the kit's diodevdd_2kv and diodevss_2kv cells. Its metal gives about 150 fF and the diodes about 53 fF, so the pad holds the 200 fF a side that the channels and the link model assume (row ``pad_capacitance``, 200.2 to 206.8 fF at 1.0 V and 1.25 GHz over the corners, extracted, CI run on commit 083f056). The pad's schematic holds the two diodes alone. Magic does not extract the kit's ESD diodes, so signoff matches the pad with the kit's KLayout deck, and the netlist that the benches simulate (``layout/pad.spice``) is the two diodes with Magic's wiring capacitance (137.5 fF from PAD to VSS, 12.9 fF to VDD and 34.7 fF between VDD and VSS), copied by hand from Magic's extraction of the drawn pad. It must be copied again whenever the pad is redrawn, and signoff's pex check refuses it when it holds less than half of Magic's capacitance.

The tail DAC's 222 half-unit sources (8.5 um by 0.5 um, two fingers) sit in one array of 6 rows of 37 with a ring of dummies, and each unit is paired with one mirrored through the array's centre, so that every binary weight and the fixed group share the array's centroid. At half swing only one half of each pair conducts, which leaves the single unit of bit 0 and one of the fixed group's 49 halves off the centroid. Two ptap columns run inside the array for the latch-up spacing. The code inverters and gate-line switches sit in six bands to its left, with the PMOS devices in one NWell. TAIL_MAIN and TAIL_POST leave on Metal4 buses above the array (10 um for the 17.9 mA that code 0 draws at ff_cold, and 3.5 um), and the ground on a 10 um Metal3 bus below it. In Magic's extraction of the present script at tt, TAIL_MAIN carries 529 fF of wiring (290 fF to VSS and 173 fF to TAIL_POST), TAIL_POST 351 fF and VBT 309 fF. The DAC's row ``tail_dac_dnl`` (``benches/tail_dac_dnl.sp``, ``lowstack/dacstep.py``) takes bias, DAC and driver at the static operating point over all 32 codes and holds the worst step of the post current to 0.5 of the end-point step (16/80 mA), under which every code adds between 0.5 and 1.5 steps. It is 0.119, 0.140, 0.141 and 0.115 LSB at tt, ss_hot, ss_cold and ff_cold (extracted, CI run on commit 083f056), worst at code 1, where the first post units run at a higher drain voltage. The schematic gives the same figures at tt (development run). Thirty mismatch samples at tt, in a development run on commit 17eb0bc before the ground bus was widened (which changes no DC figure), gave 0.107 to 0.145 LSB. Mismatch is not part of the row.

The clock buffer's output pair (16 units) and first pair (8 units) are common-centroid with dummies, the tail units sit in rows ended by dummies (five rows of 11 and two of 8), and the loads and the termination are mirrored about the block's axis, with the centre-tap capacitor on top. A Metal2 strip lies over every pair stripe, since a shared drain stripe carries 0.69 mA against the 0.36 mA of narrow Metal1, and the supply and ground run on Metal2 and Metal3 in parallel. In Magic's extraction of the present script, CK_P carries 46.2 fF of wiring and CK_N 43.4 fF, the difference from the CK_P bar lying beside the output tail's bar.

The bias cell places the IREF diode beside its copy in one row of 4 um fingers at l = 0.5 um with dummies at both ends. The tail DAC's reference XTREF is drawn as four of the DAC's half units (4.25 um, two fingers) and the driver-pair replica XREP as one 3.2 um finger beside them. The PMOS mirror is common-centroid (dummy, output, output, diode, output, output, dummy) in one NWell, and the two 40 by 40 um VBT capacitors sit side by side with their top plates joined. The cell's own row ``bias_supply`` (``benches/bias.sp``) takes the cell at its operating point with its lane loads, the VBN gates as kit devices of equal gate area and the tail DAC, driver and pads on VBT, and IREF from a kit PMOS mirror. Its supply current is 0.594, 0.558, 0.549 and 0.636 mA at tt, ss_hot, ss_cold and ff_cold against the 1 mA budget, and the VBT branch carries 395, 367, 359 and 429 uA (development runs on commit eea4ac8, schematic and extracted equal to every printed digit, since the bench is an operating point).

The replica servo draws its four replicas as single fingers at the core's length, orientation and strap side, with the P half mirrored onto the N half, and its PMOS mirror interdigitated (diode, output, output, diode, diode, output, output, diode) between dummies. The replicas are 1/8.4 of a core half in width, narrower than one of the core's fingers, so only their length, orientation and strap side match the core. The servo's bench (``benches/servo_current.sp``) clocks both coupling networks and multiplexer cores from buffer-level clocks through 100 ohm and holds two rows: the main core's current within 3.7 mA +-20 %, which is the spread over the corners that the plan allows before a servo, and VBCK within 1 % of its final value (averaged over each clock period) 18 ns after the clock starts, which is 45 UI and so the earliest far-end bit that the link counts.

The gate trim DAC's 2 um by 2 um sinks sit in one array of 9 by 5 cells inside a ring of dummies, point-symmetric about the bit-0 cell, so that every binary weight and the reference share the array's centre. The 2 um by 1 um PMOS sources sit in an array of 8 by 6 cells in one well inside a ring of dummies, with the P and N sources alternating. The script refuses a placement whose weights are off the centre. The steering switches form a column beside the arrays, one band per bit, and the offset resistors and capacitors are drawn as matched pairs. The row ``gate_trim_dnl`` (``benches/gate_trim_dnl.sp``, ``lowstack/dacstep.py`` in its trim mode) sweeps the 32 codes at DC and holds the worst step of VBCK_P - VBCK_N to 0.5 of the end-point step. It is 0.016, 0.015, 0.020 and 0.013 LSB at tt, ss_hot, ss_cold and ff_cold, with a step of 8.9, 9.2, 8.2 and 8.7 mV, and the DAC draws at most 154 uA against its 0.5 mA budget (development runs on commit 20a3681, schematic and extracted equal). Thirty mismatch samples at tt gave a worst step of 0.194 LSB extracted and 0.42 LSB on the schematic. The samples draw per device instance, and the merged extracted devices are fewer than the schematic's multiplied ones, so the two spreads are not the same draw. An earlier extraction of the same devices gave 0.36 LSB. The duty per code at tt with the extracted DAC and the other blocks from their schematics (a development script on ``lowstack.dutytrim``'s functions, not committed) gave an even share of 44.14, 49.98 and 55.43 % at codes 0, 16 and 31, within 0.006 % of the schematic DAC.

The duty detector's limiter pairs, gain-stage pair and latch input pair are each drawn A B B A with dummies at both ends, and the preamplifier pair as a cross-quad of two-finger 10 um by 2 um units. Every load resistor is split into two parallel halves placed P N N P about the block's axis, and the filter's capacitors are centred on that axis with their resistors mirrored. The latch's strobe line runs between SO_P and SO_N, where it couples 2.71 and 2.73 fF to them.

Each pad enters at its own side of the block through the kit's secondary protection, drawn as mirror images at the two entries: the 1 um by 2 um rppd from the pad, then on the inner node a dantenna beside a substrate tie and a dpantenna in a well with its own tie. The inner nodes IN_P and IN_N reach the first limiter's gates from opposite sides between ground lines. In Magic's extraction each pad carries 1.8 fF of the detector's wiring, IN_P 6.3 fF and IN_N 6.1 fF, with 0.5 fF between the two inner nodes and none to DCD_CLK. VBN and DCD_EN pass the two entries on Metal4 over a VDD plate, which leaves 0.012 fF between each pad and the line beside it. The extracted input capacitance of a pad at mid-swing and 1.25 GHz (``benches/dcc_detector.sp``, and a copy of its small-signal part with a probe on each pad) is 17.4 and 17.1 fF on PAD_P and PAD_N at tt and at most 17.6 and 17.4 fF over the corners, against 11.8 and 11.5 fF before the protection was drawn. The equaliser's switch sits on the axis between FIL_P and FIL_N, whose lines reach it as mirror images from the two filter columns. Its gate line EQ_B crosses both columns alike and couples 0.192 fF to FIL_P and 0.198 fF to FIL_N. The inverter that drives it sits beside FIL_N, where DCD_EQ couples 0.006 fF to FIL_N.

The leaves configuration's rows, ``signoff run signoff/leaves.toml`` in the clean-clone CI run on commit 1e45b23 (SIGNOFF PASS: zero DRC errors, LVS match and pex on all four cells, nine of nine rows at every corner, the layout fault caught), extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Bias supply current (mA)
     - at most 1
     - 0.594
     - 0.558
     - 0.549
     - 0.636
   * - Main multiplexer current with the servoed gate bias (mA)
     - 2.96 to 4.44
     - 3.64
     - 3.30
     - 3.29
     - 3.98
   * - VBCK settling after the clock starts (ns)
     - at most 18
     - 6.4
     - 2.4
     - 5.6
     - 5.6
   * - Gate trim worst step error (LSB)
     - at most 0.5
     - 0.017
     - 0.015
     - 0.020
     - 0.012
   * - Gate trim supply current (uA)
     - at most 500
     - 145
     - 139
     - 128
     - 154
   * - Detector ripple at the preamplifier gates (mV pp)
     - at most 0.5
     - 0.253
     - 0.176
     - 0.175
     - 0.368
   * - Detector settling after DCD_EN (ns)
     - at most 60
     - 36.5
     - 40.6
     - 38.9
     - 32.5

The gate trim's row under mismatch gave a worst step of 0.195 LSB in 30 samples at tt (limit 0.5 LSB) in the same run.

Before the protection and the equaliser were drawn, the detector's offset on the layout at tt was -1.32 mV without mismatch, and -1.82, -6.95 and -1.41 mV in the three mismatch samples (``signoff sim signoff/leaves.toml dcc_detector --corner tt --samples 3``, extracted, commit bcc6bc7), against -4.6, +0.5 and +2.3 mV on the schematic. The samples draw per device instance, and the extracted netlist's devices differ from the schematic's (merged fingers, split loads), so a sample is not the same draw on both. The mismatch samples have not been run on the present drawing.

On the present drawing the detector bench gives the figures below without mismatch (``signoff sim signoff/leaves.toml dcc_detector --corner C``, one corner at a time, extracted, development runs), against the earlier drawing on the same bench (at ss_hot, ss_cold and ff_cold the same decks with the earlier netlist, run by hand). The settling at ss_hot, ss_cold and ff_cold is one ripple period (0.8 ns) longer, because the filter's last exit from the 0.25 mV band comes one period later. With a band of 0.3 or 0.4 mV the two drawings settle within 0.03 ns of each other at ss_hot.

.. list-table::
   :header-rows: 1

   * - Detector, extracted
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Ripple (mV pp), earlier drawing
     - 0.253
     - 0.176
     - 0.175
     - 0.368
   * - Ripple (mV pp)
     - 0.251
     - 0.175
     - 0.174
     - 0.365
   * - Settling (ns), earlier drawing
     - 36.5
     - 40.6
     - 38.9
     - 32.5
   * - Settling (ns)
     - 36.5
     - 41.3
     - 39.7
     - 33.2
   * - Offset without mismatch (mV), earlier drawing
     - -1.32
     - -1.51
     - -1.29
     - -1.20
   * - Offset without mismatch (mV)
     - -1.26
     - -1.42
     - -1.17
     - -1.10

The offset without mismatch comes mostly from the filter. LIM_N carries the bottom plate of the 1 pF capacitor across the first pole, 33 fF of wiring against 24 fF on LIM_P, which leaves a null level of +0.88 mV at tt. Splitting that capacitor into two anti-parallel halves would remove it but changes the schematic, so it was left as drawn. A further 0.1 mV of the earlier drawing's null level came from each pad's wave reaching VBN or DCD_EN where it crossed them, which the tails rectified, and the plates under those lines now keep it out. The duty loop averages the codes found on 8'h55 and on 8'hAA, which cancels a static offset.

The output configuration's figures, ``signoff run signoff/output.toml`` (SIGNOFF PASS: zero DRC errors, LVS match and pex on all four cells, four of four rows at every corner, the layout fault caught), with the clock buffer's rows given in Clock buffer and clock input range:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - Launch swing at the pads, code 0, full swing (mVppd)
     - at least 750
     - 814.7
     - 799.5
     - 771.4
     - 849.4
     - ``benches/driver_swing.sp``
   * - Pad capacitance at 1.0 V and 1.25 GHz (fF)
     - at most 220
     - 203.4
     - 206.8
     - 201.2
     - 200.2
     - ``benches/driver_swing.sp``
   * - Tail DAC worst post-current step error (LSB)
     - at most 0.5
     - 0.119
     - 0.140
     - 0.141
     - 0.115
     - ``benches/tail_dac_dnl.sp``
   * - Clock buffer swing, smaller side (mV)
     - at least 500
     - 522
     - 542
     - 530
     - 501
     - ``benches/clock_buffer.sp``

The output configuration's layout fault ``layout_dac_gate_open`` (``tests/faults/layout_dac_gate_open.patch``) stops one weight-8 source's gate stub at its strap, so the source's gate floats. LVS refuses the tail DAC (71 nets in the layout against 70). The lane's fault ``tail_dac_swapped_bits`` swaps the gate lines of the 2 and 4 weights in the DAC's schematic and in ``layout/tail_dac.py`` alike, and rebuilds the extracted netlist, so the driver bench sees it on the drawn DAC.

Magic extracts every finger as a device of its own and keeps the dummies. Simulated that way, the blocks cost about three times the schematic's CPU time (the model bench's transmitter deck at ss_hot took 155 CPU s, against 47 s with the fingers merged), and the kit's model gives separate fingers more gate capacitance than one device of the same fingers (7.6 fF against 5.6 fF of gate-drain capacitance for 4 fingers of 3 um at tt, 0.9 V on the gate and 0.8 V on the drain, by hand in ngspice). The schematic draws each transistor as one multi-finger device. ``make extract`` therefore runs ``signoff extract`` on ``layout/extract.toml`` and then ``lowstack/fingers.py``, which merges the fingers of each transistor into one device with the summed width, finger count, junction areas and perimeters, drops the dummies and copies every other line, each extracted capacitance included, into ``build/merged``. Both configurations simulate these netlists (``extracted`` in ``signoff/mux.toml`` and ``signoff/lane.toml``), and signoff checks that they match the schematic and hold Magic's capacitance. On Magic's netlist as extracted, the latch's clock-to-Q at ss_hot was 98.7 ps (at most 100 ps), against 84.7 ps on the merged one.

Block rows, ``signoff run signoff/mux.toml`` on the merged extracted netlists, with the schematic's figures from ``signoff sim signoff/mux.toml BENCH --corner C --schematic`` in brackets:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - Clock amplitude lost in the coupling at 1.25 GHz (dB)
     - at most 1.5
     - 0.90 (0.91)
     - 0.80 (0.81)
     - 0.82 (0.84)
     - 1.02 (1.05)
     - ``benches/coupling_loss.sp``
   * - Coupling high-pass corner (MHz)
     - 20 to 50
     - 30.3 (30.3)
     - 25.0 (25.1)
     - 25.5 (25.5)
     - 37.1 (37.1)
     - ``benches/coupling_loss.sp``
   * - CML latch clock-to-Q, slower edge (ps)
     - at most 100
     - 77.9 (83.9)
     - 84.7 (90.7)
     - 83.4 (89.9)
     - 72.2 (78.3)
     - ``benches/latch_clock_q.sp``
   * - CML latch supply current (mA)
     - at most 1.5
     - 0.576 (0.576)
     - 0.549 (0.549)
     - 0.529 (0.528)
     - 0.605 (0.605)
     - ``benches/latch_clock_q.sp``
   * - Multiplexer output swing at the UI centre (mV)
     - at least 465
     - 551 (550)
     - 478 (478)
     - 550 (549)
     - 577 (576)
     - ``benches/mux_swing.sp``
   * - Multiplexer supply current (mA)
     - at most 4 at tt
     - 3.86 (3.85)
     - 
     - 
     - 
     - ``benches/mux_swing.sp``

The swing limit is what the driver's main pair needs to steer 95 % of its tail at the worst corner (461 mV at ss_hot, DC, driver alone). The block current budgets are set at tt, and the multiplexer's current at the other corners is given with the muxdrv4 bench. The merged latch is faster than its schematic because the drawn drains are shared between fingers, so their junction areas are smaller than the schematic's estimates. Before the changes listed in the failures list, an earlier draw on Magic's netlist gave 100.4 ps at ss_hot, and the same deck with extracted capacitances removed gave 91.5 ps without those of the two outputs, 94.5 ps without those of the track and hold nodes and 87.4 ps without any (ngspice by hand).

The lane's far-end eye on the 14 dB channel at the slow corners, schematic lane (clean-clone CI run on commit 42f9330) against the lane with the three blocks extracted (clean-clone CI run on commit ebf34e4), 166 bits compared in each run with no error:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
     - Change
   * - ss_hot
     - 0.69 UI, 106 mV
     - 0.691 UI, 107.2 mV
     - about +0.001 UI, +1 mV
   * - ss_cold
     - 0.72 UI, 133 mV
     - 0.732 UI, 134.1 mV
     - about +0.01 UI, +1 mV

The eye grows slightly because the merged devices' shared drains carry less junction capacitance than the schematic's estimates, which outweighs the added wiring. Every bench of ``signoff/lane.toml`` simulates the drawn blocks extracted from commit ebf34e4 on. A table elsewhere in this datasheet that names an earlier run is a schematic figure.

With the output stage and the clock buffer drawn as well, each lane's far-end eye changes as below, from the clean-clone CI run on commit f78c4f3 (multiplexer cores, coupling networks and CML latches extracted, clock buffer, tail DAC, driver and pads schematic with the 147 fF pad capacitor) to the one on commit 083f056 (all seven drawn blocks extracted). No run had an error, with the bits compared given.

.. list-table::
   :header-rows: 1

   * - Lane, corner
     - Three blocks drawn
     - Seven blocks drawn
     - Change
   * - lane14, ss_hot (190 bits)
     - 0.790 UI, 139 mV
     - 0.791 UI, 139.6 mV
     - +0.001 UI, about +1 mV
   * - lane14, ss_cold (190 bits)
     - 0.841 UI, 166 mV
     - 0.840 UI, 167.6 mV
     - -0.001 UI, about +2 mV
   * - lane20, ss_hot (182 bits)
     - 0.670 UI, 55.7 mV
     - 0.670 UI, 55.9 mV
     - 0.000 UI, +0.2 mV
   * - lane20, ss_cold (182 bits)
     - 0.802 UI, 76.4 mV
     - 0.802 UI, 77.0 mV
     - 0.000 UI, +0.6 mV
   * - lane4, tt, short mode (203 bits)
     - 0.947 UI, 284 mV
     - 0.951 UI, 283.8 mV
     - +0.004 UI, about 0 mV

The drawn output stage adds wiring at the pads, but the drawn driver's inputs carry 165 fF at tt (driver bench, CI run on commit 083f056) against 188 fF on the schematic (development run), and the multiplexer's mean 20-80 % rise into the driver fell from 100.7 to 96.0 ps at tt (muxdrv4). At the slow corners the eyes move by under 0.005 UI and 2 mV. The largest move is at tt on 20 dB, from 0.820 UI and 80.6 mV to 0.809 UI and 78.6 mV.

With the bias, replica servo, gate trim DAC and duty detector drawn as well, and the servo's replicas at 1/8.4 of a core half, each lane's far-end eye changes as below, from the clean-clone CI run on commit 083f056 (seven blocks extracted) to the one on commit 1e45b23 (eleven blocks extracted, the divider and CMOS latch still from their schematics). No run had an error, with the bits compared given. The eyes at ss_cold grow because the servo now draws less multiplexer current at every corner, which the multiplexer's swing margin allows (mux_swing 471.8 mV at ss_hot against 465 mV, development run). The fully extracted lane, with the divider and the CMOS latch drawn, is not run yet (``signoff/pending``, divider_layout).

.. list-table::
   :header-rows: 1

   * - Lane, corner
     - Seven blocks drawn
     - Eleven blocks drawn
   * - lane14, ss_hot (190 bits)
     - 0.791 UI, 139.6 mV
     - 0.790 UI, 139.9 mV
   * - lane14, ss_cold (190 bits)
     - 0.840 UI, 167.6 mV
     - 0.852 UI, 171.1 mV
   * - lane20, ss_hot (182 bits)
     - 0.670 UI, 55.9 mV
     - 0.673 UI, 55.9 mV
   * - lane20, ss_cold (182 bits)
     - 0.802 UI, 77.0 mV
     - 0.811 UI, 80.0 mV
   * - lane4, tt, short mode (203 bits)
     - 0.951 UI, 283.8 mV
     - 0.951 UI, 284.7 mV

In the same run lane4 draws 29.15 mW at tt against 29.71 mW before (limit 30 mW), and the main multiplexer core draws 3.46, 3.11, 3.11 and 3.80 mA at tt, ss_hot, ss_cold and ff_cold in muxdrv4 (3.69 and 4.06 mA at tt and ff_cold before), within its 4 mA budget at every corner. The worst even-to-odd mismatch of the dcc bench's twelve mismatch runs is 0.0178 UI (0.0110 UI before, limit 0.03 UI), with no duty check failure and no end-of-range flag.

The layout fault ``layout_clock_source_open`` (``tests/faults/layout_clock_source_open.patch``, applied by signoff to a copy) stops the Metal3 ground columns of the multiplexer's clock row above the ground bus, so the clock transistors' sources and the row's dummies float. LVS refuses the multiplexer core (7 devices against 6 and 13 nets against 12).

Crossed corners
---------------

``make crossed`` (``lowstack/crossed.py``) runs each block's shortest bench once at every crossing that the supply and temperature ranges allow, outside signoff, with one run folder and one ngspice thread a worker. Each run folder is emptied first and gets the corner's model header and an ngspice start-up file that loads the kit's compiled PSP models. The folder is also named in ``SPICE_USERINIT_DIR``, as signoff does with its own start-up file, so that a bench which runs ngspice in a subfolder (muxdrv4 runs each swing in one) loads the models too. A run whose start-up file does not load them, a deck that includes a missing file, an ngspice error line, a script that exits non-zero, and a limited figure that is not printed each fail the run. The target writes ``build/crossed/results.csv`` and ``build/crossed/table.md`` and fails when any run fails or misses a limit. The corners are the ones below, and the kit has no sf or fs diode section, so those two use the typical diodes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -40 C
     - best case
   * - ff_cold_wcs
     - ff
     - 1.26 V
     - -40 C
     - worst case
   * - ff_hot_low
     - ff
     - 1.14 V
     - 105 C
     - typical
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical
   * - tt_hot_low
     - tt
     - 1.14 V
     - 105 C
     - typical

Where a signoff row exists on a bench's figure, the runner reads its bounds from the configuration, so the crossed corners are held to the same limits as the locked ones. The other limits are the plan's budgets.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Limits
     - Rows
   * - divider
     - ``benches/divider_load.sp``
     - current at most 2 mA
     - the plan's budget
   * - retimer latch
     - ``benches/retimer_latch.sp``
     - clock-to-Q at most 100 ps on either edge, current at most 1.5 mA
     - the plan's budget
   * - latch tree
     - ``lowstack/margins.py``
     - setup, hold and 4:2 late-latch hold at least 150 ps, no bit-order error
     - ``margin_setup``, ``margin_hold``, ``margin_late_hold``
   * - clock buffer and multiplexer
     - ``benches/clock_mux.sp``
     - clock and gate swing, output edge, multiplexer and buffer current must be printed
     - none
   * - multiplexer data
     - ``benches/mux_data.sp``
     - no bit error
     - none
   * - driver
     - ``benches/driver.sp``, ``lowstack/deemphasis.py``
     - de-emphasis at least 12 dB at code 31 and at most 0.2 dB at code 0, steps from 0.1 to 1 dB, launch swing at least 750 mVppd
     - ``driver_deemphasis_range``, ``driver_deemphasis_reach``, ``driver_deemphasis_step``, ``driver_deemphasis_off``, ``driver_deemphasis_monotonic``, ``tx_launch_swing``
   * - multiplexer and driver, 4 dB
     - ``lowstack/muxdrv4.py``
     - eye height at least 200 mV at full and half swing, no bit error at either swing, no post error, post delay 0.75 to 1.25 UI
     - ``muxdrv_4db_eye_height``, ``muxdrv_4db_half_swing_eye_height``, ``muxdrv_4db_post_errors``, ``muxdrv_4db_post_delay``
   * - gate trim
     - ``lowstack/dutytrim.py`` (codes 0, 16 and 31)
     - range at least 4.5 % of duty either side of code 16
     - the plan's range
   * - duty detector
     - ``benches/dcc_detector.sp``
     - ripple at most 0.5 mV pp, settling at most 60 ns
     - ``detector_ripple``, ``detector_settling``
   * - post step
     - ``lowstack/poststep.py``
     - VBN step at most 2 mV, clock swing step at most 2 %
     - ``post_step_vbn``, ``post_step_clock_swing``
   * - replica servo
     - ``benches/servo_current.sp``
     - multiplexer current 2.96 to 4.44 mA, VBCK settled within 18 ns
     - ``servo_mux_current``, ``servo_settling``
   * - tail DAC
     - ``benches/tail_dac_dnl.sp``, ``lowstack/dacstep.py``
     - step error at most 0.5 LSB over the 32 codes
     - ``tail_dac_dnl``

The table below is one run of ``make crossed CROSSED_WORKERS=3`` on commit 44e8bf8, with the detector's secondary protection and equaliser, 72 runs in 84.9 CPU minutes (27 minutes with three workers). In that run the duty detector bench failed at all six corners with a missing include, because the runner did not yet name a control file beside the deck by its path (design failures note), and its six runs are those of ``python3 -m lowstack.crossed --workers 6 --block "duty detector" --keep`` on commit 1002cfc, which changes only the runner, after the fix. Every block is simulated from its schematic in ``cells/``, except that the servo bench includes the extracted multiplexer core and coupling network from ``make extract``, as it does under signoff. These are therefore schematic figures, while signoff simulates the drawn blocks from their extracted netlists. The clock buffer and multiplexer bench sweeps the trim code, and its figures are those at code 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - ss_cold_bcs
     - ff_cold_wcs
     - ff_hot_low
     - sf
     - fs
     - tt_hot_low
   * - Worst handoff setup (ps)
     - ``lowstack/margins.py``
     - 187
     - 296
     - 294
     - 289
     - 286
     - 274
   * - Worst handoff hold (ps)
     - ``lowstack/margins.py``
     - 322
     - 175
     - 225
     - 240
     - 238
     - 272
   * - 4:2 late-latch hold (ps)
     - ``lowstack/margins.py``
     - 345
     - 215
     - 319
     - 295
     - 306
     - 368
   * - Bit-order errors
     - ``lowstack/margins.py``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CK falling to CK1250 rising (ps)
     - ``benches/divider_load.sp``
     - 239
     - 116
     - 133
     - 155
     - 160
     - 168
   * - Divider current (mA)
     - ``benches/divider_load.sp``
     - 0.46
     - 0.57
     - 0.53
     - 0.52
     - 0.51
     - 0.49
   * - CML latch clock-to-Q, rising (ps)
     - ``benches/retimer_latch.sp``
     - 74
     - 82
     - 77
     - 78
     - 78
     - 78
   * - CML latch clock-to-Q, falling (ps)
     - ``benches/retimer_latch.sp``
     - 74
     - 82
     - 77
     - 78
     - 78
     - 78
   * - CML latch current (mA)
     - ``benches/retimer_latch.sp``
     - 0.53
     - 0.60
     - 0.59
     - 0.57
     - 0.59
     - 0.57
   * - Bit errors
     - ``benches/mux_data.sp``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Multiplexer current (mA)
     - ``benches/mux_data.sp``
     - 3.32
     - 3.86
     - 3.65
     - 3.59
     - 3.61
     - 3.47
   * - De-emphasis at code 31 (dB)
     - ``benches/driver.sp``
     - 12.59
     - 12.69
     - 12.58
     - 12.66
     - 12.68
     - 12.59
   * - Largest step (dB)
     - ``benches/driver.sp``
     - 0.82
     - 0.84
     - 0.82
     - 0.83
     - 0.83
     - 0.81
   * - Smallest step (dB)
     - ``benches/driver.sp``
     - 0.25
     - 0.24
     - 0.25
     - 0.25
     - 0.25
     - 0.25
   * - De-emphasis at code 0 (dB)
     - ``benches/driver.sp``
     - 0.015
     - 0.052
     - 0.023
     - 0.035
     - 0.041
     - 0.025
   * - Launch swing, code 0 (mVppd)
     - ``benches/driver.sp``
     - 706
     - 933
     - 857
     - 812
     - 823
     - 808
   * - Tail current, code 0 (mA)
     - ``benches/driver.sp``
     - 14.70
     - 17.80
     - 17.24
     - 16.16
     - 16.40
     - 16.15
   * - CK_P swing a side (V)
     - ``benches/clock_mux.sp`` (TRIM 16)
     - 0.455
     - 0.616
     - 0.531
     - 0.527
     - 0.544
     - 0.517
   * - Gate swing a side (V)
     - ``benches/clock_mux.sp`` (TRIM 16)
     - 0.396
     - 0.551
     - 0.471
     - 0.467
     - 0.483
     - 0.459
   * - Output edge 20-80 %, rising (ps)
     - ``benches/clock_mux.sp`` (TRIM 16)
     - 90
     - 104
     - 95
     - 97
     - 99
     - 96
   * - Multiplexer current (mA)
     - ``benches/clock_mux.sp`` (TRIM 16)
     - 3.29
     - 3.84
     - 3.63
     - 3.56
     - 3.57
     - 3.45
   * - Clock buffer current (mA)
     - ``benches/clock_mux.sp`` (TRIM 16)
     - 6.37
     - 7.16
     - 7.08
     - 6.75
     - 7.01
     - 6.84
   * - Eye height, 4 dB channel (mV)
     - ``lowstack/muxdrv4.py``
     - 445
     - 625
     - 527
     - 528
     - 542
     - 480
   * - Eye height, half swing (mV)
     - ``lowstack/muxdrv4.py``
     - 247
     - 334
     - 302
     - 287
     - 292
     - 281
   * - Bit errors, full and half swing
     - ``lowstack/muxdrv4.py``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Post output errors
     - ``lowstack/muxdrv4.py``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Post output delay (UI)
     - ``lowstack/muxdrv4.py``
     - 0.97
     - 0.94
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - Multiplexer current, VBCK from the servo (mA)
     - ``lowstack/muxdrv4.py``
     - 3.17
     - 3.72
     - 3.49
     - 3.43
     - 3.46
     - 3.31
   * - Multiplexer output edge 20-80 %, mean (ps)
     - ``lowstack/muxdrv4.py``
     - 99
     - 109
     - 102
     - 103
     - 103
     - 104
   * - Trim range below code 16 (% of duty)
     - ``lowstack/dutytrim.py``
     - 5.04
     - 6.33
     - 6.35
     - 5.86
     - 5.87
     - 6.17
   * - Trim range above code 16 (% of duty)
     - ``lowstack/dutytrim.py``
     - 4.70
     - 5.91
     - 5.91
     - 5.47
     - 5.48
     - 5.76
   * - Detector ripple (mV pp)
     - ``benches/dcc_detector.sp``
     - 0.36
     - 0.18
     - 0.25
     - 0.26
     - 0.26
     - 0.25
   * - Detector settling (ns)
     - ``benches/dcc_detector.sp``
     - 32.4
     - 43.7
     - 43.7
     - 36.5
     - 36.5
     - 38.1
   * - VBN step after POST or SWING (mV)
     - ``lowstack/poststep.py``
     - 0.10
     - 0.23
     - 0.17
     - 0.16
     - 0.17
     - 0.19
   * - Clock swing 5 ns after a step (%)
     - ``lowstack/poststep.py``
     - 0.03
     - 0.13
     - 0.06
     - 0.04
     - 0.09
     - 0.06
   * - Pad swing 5 ns after a step (%)
     - ``lowstack/poststep.py``
     - 27.88
     - 12.00
     - 14.93
     - 17.31
     - 14.52
     - 17.29
   * - Multiplexer current, servo bench (mA)
     - ``benches/servo_current.sp``
     - 3.32
     - 3.94
     - 3.71
     - 3.62
     - 3.66
     - 3.52
   * - VBCK settling (ns)
     - ``benches/servo_current.sp``
     - 2.4
     - 8.0
     - 4.8
     - 5.6
     - 6.4
     - 4.0
   * - Tail DAC largest step error (LSB)
     - ``benches/tail_dac_dnl.sp``
     - 0.141
     - 0.114
     - 0.110
     - 0.123
     - 0.115
     - 0.123

Of the 72 runs, 71 hold every limit, as in the earlier whole run on commit 513d103, before the detector's protection and equaliser, whose figures agree with these within 0.5 % apart from the detector's offset and off current. The one miss is the driver's launch swing at ss_cold_bcs, 706 mVppd against the specification's 750 mVppd (``tx_launch_swing``), with its de-emphasis rows met. The same deck at ss_cold, where the passives are worst-case, gives 774 mVppd with the same tail current (14.68 mA at code 0 against 14.70 mA), so the miss comes from the best-case rppd loads, which take more of the tail and leave less for the line. The driver is unchanged, and the case is open in the design failures note. Every other block passes at every crossed corner, the post step, replica servo and tail DAC benches included. The handoffs keep at least 187 ps of setup (ss_cold_bcs) and 175 ps of hold (ff_cold_wcs), the gate trim at least 4.70 % of duty above code 16 (ss_cold_bcs), and muxdrv4 at least 445 mV of eye at full swing and 247 mV at half swing (ss_cold_bcs) with no bit error. A POST or SWING step moves VBN by at most 0.23 mV (ff_cold_wcs), the servo holds the multiplexer at 3.32 to 3.94 mA and settles within 8.0 ns, and the tail DAC's worst step error is 0.141 LSB. The detector rows are those of the present three-pole detector with its second gain stage, its secondary protection and its equaliser, held off. The clock buffer and multiplexer bench has no limit of its own, and at code 16 it gives 3.29 to 3.84 mA in the multiplexer and 6.37 to 7.16 mA in the clock buffer, within the plan's 4 mA and 8 mA.

The runs took the CPU minutes below over the six corners. The clock buffer and multiplexer bench, which sweeps eleven trim codes, is the largest part. The divider bench takes about five times as long at ss_cold_bcs as elsewhere, where its operating point converges only by source stepping after both gmin methods fail. The run on commit 513d103 took 90.7 CPU minutes with two workers, and one on commit fabebed, with the same figures and more of the machine busy, 144.8 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Block
     - CPU minutes
   * - divider
     - 8.2
   * - retimer latch
     - 0.3
   * - latch tree
     - 12.5
   * - clock buffer and multiplexer
     - 33.7
   * - multiplexer data
     - 2.8
   * - driver
     - 7.7
   * - multiplexer and driver, 4 dB
     - 3.9
   * - gate trim
     - 3.5
   * - duty detector
     - 7.5
   * - post step
     - 3.5
   * - replica servo
     - 0.6
   * - tail DAC
     - 0.7
