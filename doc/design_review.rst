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
       ``clorail/loopgain.py`` from the measured Kvco. Bandwidth and peaking are read from G/(1+G).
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
     - The vco bench measures the four preset levels at each corner and judges range and overlap
       over the part of the control window between the lowest and highest preset.
     - Rows range_low, range_high and band_overlap (vco bench, figures window_low_v and
       window_high_v).
   * - The lock detector never sees a lasting frequency error below 1/32.
     - serious
     - The count difference is accumulated across windows without clearing, and loss of lock is
       flagged when the running total reaches 2. The same check gates the lock flag.
     - Pending with the logic (``clorail_ctrl``).
   * - Supply cancellation is signed off without device mismatch.
     - serious
     - See ``signoff/pending`` (``psr_mismatch``).
     - Pending.
   * - The mux row sees bench clocks with a 50% duty cycle, not the PLL's own clock.
     - serious
     - The level buffer takes the ring's complementary pair, and the vco bench measures both
       pulses of clk_pll at the point nearest 600 MHz. The mux bench will take its PLL clock from
       the ring, regulator and level buffer.
     - Project row clk_duty (vco bench, duty_min_pct). The mux is pending (``clorail_mux``).
