Design review
=============

The plan was reviewed against the specification before any circuit was designed, and again by a
second reading of the plan. Each finding below has the test or run that covers it. Where that test
belongs to a part not built yet, the row of ``signoff/pending`` that stands for it is named instead.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Loop sized from second-order formulas: Icp 25 uA, R 6.5 kOhm, C1 60 pF gave 3.4 MHz by the
       formulas but 5.8 MHz and 57 degrees with C2, the sampling delay and the regulator.
     - fatal
     - Icp 17 uA at mid trim, R 6.5 kOhm, C1 80 pF, C2 1.5 pF, sized with the full G(s) of
       ``clorail/loopgain.py`` (3.3 MHz, 65 degrees, 1.0 dB at the plan's 1.4 GHz/V). The ring's
       measured gain is higher (2.2 GHz/V at 600 MHz, typ), and the pump trim takes it up: the loop
       bench sets the trim from the gain it measures. Bandwidth and peaking are read from G/(1+G).
     - Rows bandwidth_low, bandwidth_high and peaking (model bench, pending as
       ``clorail:spec:bandwidth_low`` and its neighbours).
   * - The trim corrected Kvco alone, while a constant-gm Icp times R moves by 1.7 to 2.9 times
       between slow and fast.
     - fatal
     - The pump's reference is a fixed fraction of vdd across an rppd matched to the filter
       resistor, so Icp times R follows the supply alone.
     - ``benches/blocks/cp_current.sp`` prints Icp times R at each corner. The bandwidth rows at
       slow and fast are pending with the model bench.
   * - Gain calibration could not resolve Kvco: one count of fb in a 0.9 us window is 9.5%.
     - serious
     - Calibration counts clk_pll after a short prescaler, with windows sized for 5%.
     - Pending with the logic (``clorail:spec:logic_bench``).
   * - Preset moves settled with tau = R C1 of 390 to 480 ns, so counts read Kvco low and relock
       took over 10 us.
     - serious
     - The preset ladder drives C1 and vc through 1 kOhm or less, and is powered only while a
       preset is on.
     - ``benches/blocks/lf_preset.sp`` prints the preset levels and their settling at each
       corner. The relock row is pending with the model bench.
   * - The jitter budget came to 14.5 to 15.3 ps.
     - serious
     - Ring at -97 dBc/Hz or better at 1 MHz and regulator at 15 nV/rtHz or less above 1 MHz.
     - Row jitter (model bench, pending).
   * - Range judged on a schematic that runs faster than the drawn ring.
     - fatal
     - Every ring node carries a wire load sized so that the schematic runs at about 0.65 of its
       bare speed, the middle of what extraction gives. The loads are corrected after the first
       extraction.
     - Rows range_low, range_high and band_overlap on the schematic now. The extracted ring is
       pending (``layout``).
   * - Loss of reference hung the loop, because its flag crossed into a domain with no clock.
     - fatal
     - The fb-domain detector drives the pump's hold directly, and the return is a relock.
     - Pending with the logic (``clorail_ctrl``).
   * - The reference's return over-clocked the tile.
     - serious
     - The return is a relock with the mux on the reference.
     - Pending with the logic and the mux (``clorail_ctrl``, ``clorail_mux``).
   * - The loop bench repeated every block run.
     - minor
     - The loop bench measures only what it needs before the transistor deck: the band and the
       start voltage for 600 MHz (16 short ring runs) and the divider's first edge.
     - ``.ci/run`` prints the time of the whole check.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The preset ladder divides vdd, so at 1.26 V the lowest preset sits above 0.55 V. A ring
       that passes range_low at 0.55 V can be refused by calibration, which only sees the presets.
     - serious
     - The case held: with presets at 0.550 to 0.750 V at typ the fast corner's lowest preset was
       0.577 V and the band set's lowest frequency there 326.7 MHz (vco bench, fast, schematic).
       The vco bench now measures the four preset levels at each corner and judges range and
       overlap only between the lowest and highest preset, and the ladder's taps are 0.432 to
       0.670 of vdd, so the presets bracket 0.55 to 0.75 V at both 1.14 and 1.26 V (0.496 to
       0.756 V at slow, 0.545 to 0.854 V at fast, from the filter alone at each corner).
     - Rows range_low, range_high and band_overlap (vco bench, figures window_low_v and
       window_high_v).
   * - The lock detector never sees a lasting frequency error below 1/32.
     - serious
     - The count difference is to be accumulated across windows without clearing, with loss of
       lock flagged when the running total reaches 2, and the same check gating the lock flag.
     - Pending with the logic (``clorail_ctrl``).
   * - Supply cancellation is signed off without device mismatch.
     - serious
     - The case's arithmetic does not hold for this regulator: the plain regulated ring gives
       26.5 MHz/V at typ and 48.2 MHz/V at slow, and the feedforward takes these to 9.7 and
       39.0 MHz/V (psr benches, schematic). Scaling the feedforward capacitor by 20% either way
       moved the block deck's figure by at most 2.5 MHz/V at typ and 0.2 MHz/V at slow
       (``benches/blocks/psr_push.sp``). At slow the worst figure is the DC term (-38.7 MHz/V),
       which is the same with the path on and off, so a mismatch run must cover the regulator's
       own DC rejection too. No fixed-seed mismatch run has been made.
     - Pending (``psr_mismatch``).
   * - The mux row sees bench clocks with a 50% duty cycle, not the PLL's own clock.
     - serious
     - The ring gives a complementary pair (osc and oscb 179.7 degrees apart at typ), and the level
       buffer restores full swing from both. The vco bench measures both pulses of clk_pll at the
       tuning point nearest 600 MHz at each corner. With oscb taken from the wrong ring node on
       purpose, one tuning point at typ still gave 49.9%, so the buffer does not depend on an exact
       antiphase pair. The mux bench will take its PLL clock from the ring, regulator and level
       buffer.
     - Project row clk_duty (vco bench, duty_min_pct). The mux is pending (``clorail_mux``).
