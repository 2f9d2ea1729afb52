Datasheet
=========

The lane is a 2.5 Gb/s NRZ CML transmitter from an 8-bit CMOS word at 312.5 MHz to a 100 ohm differential pad pair, in IHP SG13G2 from one 1.2 V supply. Every figure below is from a schematic simulation (no layout is drawn yet) and names the bench and corner that produced it. Lane figures come from the lane benches in ``signoff/lane.toml``. Block figures come from the development benches in ``benches/``, which run one block at one corner.

Lane
----

The lane's figures (errors, bits, eye, latency, power and the post-code sweep) are given in the results table of the README, each with its run and corner.

Clock path and multiplexer
--------------------------

Schematic, tt, 45/55 input clock, TRIM code 16 unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - Clock buffer current
     - 7.41 mA
     - ``benches/clock_mux.sp``
   * - Bias current
     - 0.30 mA
     - ``benches/clock_mux.sp``
   * - CK_P swing a side
     - 0.515 V
     - ``benches/clock_mux.sp``
   * - Multiplexer gate swing a side (after coupling)
     - 0.462 V
     - ``benches/clock_mux.sp``
   * - Coupling loss, transient and small-signal at 1.25 GHz
     - 0.95 dB, 0.81 dB
     - ``benches/clock_mux.sp``, ``benches/clock_coupling_ac.sp``
   * - Coupling high-pass corner
     - 30.7 MHz
     - ``benches/clock_coupling_ac.sp``
   * - Edge added by the coupling (20-80 %, gate against CK)
     - none measurable (gate edge 4 ps faster); the two networks slow CK itself by 9 ps
     - ``benches/clock_mux.sp``
   * - Multiplexer current (one core)
     - 3.84 mA (3.34 mA at ss_cold)
     - ``benches/clock_mux.sp``
   * - Multiplexer output swing a side
     - 0.539 V
     - ``benches/clock_mux.sp``
   * - Multiplexer output edge 20-80 %, into the driver
     - 96 to 102 ps (over the 80 ps budget)
     - ``benches/clock_mux.sp``
   * - Duty trim range at CK_P
     - 36.7 % to 52.6 % (steps 0.41 to 0.64 %)
     - ``benches/clock_mux.sp``
   * - Duty trim range at the multiplexer output
     - 45.0 % to 48.7 %
     - ``benches/clock_mux.sp``

Data path
---------

Schematic, tt unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - Divider current
     - 0.49 mA
     - ``benches/datapath_full.sp``
   * - Latch tree current
     - 0.23 mA
     - ``benches/datapath_full.sp``
   * - Retimer current (seven latches)
     - 4.01 mA
     - ``benches/datapath_full.sp``
   * - CML latch clock-to-Q
     - 78 ps (84 ps ss_cold, 73 ps ff_cold)
     - ``benches/retimer_latch.sp``
   * - CML latch swing a side
     - 0.578 V
     - ``benches/retimer_latch.sp``
   * - Tree data edge to the first latch's sampling edge
     - 375 ps
     - ``benches/datapath_full.sp``
   * - D[7:0] setup to the CK312 rising edge at the pins
     - 208 to 218 ps
     - ``benches/datapath_setup_hold.sp``
   * - D[7:0] hold after the CK312 rising edge at the pins
     - about -100 ps (passes at -98 ps, fails at -108 ps)
     - ``benches/datapath_setup_hold.sp``
   * - First CK312 rising edge after the RST_N release
     - 3.81 ns
     - ``benches/datapath_full.sp``

D[7:0] is launched by the RTL on a CK312 rising edge and captured by the lane on the next one, so the path has a whole 3.2 ns period less the setup above.

Driver
------

Schematic, driver bench (``benches/driver.sp``, measured by ``lowstack/deemphasis.py``), driver, tail DAC and pads into 2 x 50 ohm to VDD with 200 fF a side.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Launch swing, code 0
     - 806 mVppd
     - 773 mVppd
   * - Largest de-emphasis (code 15)
     - 7.38 dB
     - 7.36 dB
   * - Largest step
     - 0.70 dB
     - 0.69 dB
   * - Smallest step
     - 0.38 dB
     - 0.38 dB
   * - De-emphasis at code 0
     - 0.013 dB
     - 0.024 dB
   * - Tail current, code 0 to 15
     - 16.0 to 16.4 mA
     - 14.6 to 15.1 mA
   * - Main input capacitance a side
     - 187 fF
     - 181 fF
   * - Pad capacitance at 1.0 V (diodes 53 fF, metal 147 fF)
     - 200 fF
     -

De-emphasis per code at tt, in dB, codes 0 to 15: 0.01, 0.39, 0.77, 1.16, 1.56, 1.97, 2.40, 2.84, 3.31, 3.79, 4.31, 4.84, 5.42, 6.02, 6.68, 7.38.
