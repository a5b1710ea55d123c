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
     - Rows bandwidth_low, bandwidth_high and peaking (model bench).
   * - The trim corrected Kvco alone, while a constant-gm Icp times R moves by 1.7 to 2.9 times
       between slow and fast.
     - fatal
     - The pump's reference is a fixed fraction of vdd across an rppd matched to the filter
       resistor, so Icp times R follows the supply alone.
     - The pump bench prints Icp times R at each corner (``icp_r_v``), and the bandwidth rows
       hold at slow and fast (model bench).
   * - Gain calibration could not resolve Kvco: one count of fb in a 0.9 us window is 9.5%.
     - serious
     - Calibration counts clk_pll after a prescaler of 4 in 0.64 us windows, about 100 counts
       between the end presets at 600 MHz, so one count is about 1% of Kvco.
     - Logic bench: every cold start and relock case checks the Kvco that calibration reads
       against the plant's within 5%. Rows bandwidth_low and bandwidth_high include the count
       quantisation, since the model bench takes its trims from the RTL.
   * - Preset moves settled with tau = R C1 of 390 to 480 ns, so counts read Kvco low and relock
       took over 10 us.
     - serious
     - The preset ladder drives C1 and vc through 1 kOhm or less, and is powered only while a
       preset is on.
     - ``benches/blocks/lf_preset.sp`` prints the preset levels and their settling at each
       corner, and the relock row (model bench).
   * - The jitter budget came to 14.5 to 15.3 ps.
     - serious
     - Ring at -97 dBc/Hz or better at 1 MHz and regulator at 15 nV/rtHz or less above 1 MHz.
     - Row jitter (model bench), an estimate over the ring, regulator, pump, filter resistor,
       phase detector, divider and level buffer.
   * - Range judged on a schematic that runs faster than the drawn ring.
     - fatal
     - Every ring node carries a wire load sized so that the schematic runs at about 0.65 of its
       bare speed, the middle of what extraction gives. The loads are corrected after the first
       extraction.
     - Rows range_low, range_high and band_overlap on the extracted ring (vco bench).
   * - Loss of reference hung the loop, because its flag crossed into a domain with no clock.
     - fatal
     - The fb-domain detector drives the pump's hold directly, and the return is a relock.
     - Logic bench cases ``reference_loss`` and ``feedback_stop``, and the planted fault
       ``tests/faults/hold_through_reference_domain.patch``, which the logic bench catches.
   * - The reference's return over-clocked the tile.
     - serious
     - The return is a relock with the mux on the reference.
     - Logic bench case ``reference_loss`` checks that sel stays on the reference until the lock
       count, and row mux_pulse (mux bench) that the switch back leaves no short pulse.
   * - The loop bench repeated every block run.
     - minor
     - The loop bench measures only what it needs before the transistor deck: the band and the
       start voltage for 600 MHz (16 short ring runs) and the divider's first edge.
     - ``.ci/run`` prints the time of the whole check: 2427 s in CI at f45f3b8, within its 45
       minutes, and 2747 to 2825 s in the two runs before it when the machine ran slower.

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
     - The count difference is accumulated across windows without clearing, with loss of lock
       flagged when the running total reaches 2, and the same check gating the lock flag.
     - Logic bench cases ``small_error`` (a band that tops out 2% under the target) and ``drift``
       (a lasting 2% error in run).
   * - Supply cancellation is signed off without device mismatch.
     - serious
     - The case's arithmetic does not hold for this regulator: the plain regulated ring gives
       26.5 MHz/V at typ and 48.2 MHz/V at slow, and the feedforward takes these to 9.7 and
       39.0 MHz/V (psr benches, schematic). Scaling the feedforward capacitor by 20% either way
       moved the block deck's figure by at most 2.5 MHz/V at typ and 0.2 MHz/V at slow
       (``benches/blocks/psr_push.sp``). At slow the worst figure is the DC term (-38.7 MHz/V),
       which is the same with the path on and off, so a mismatch run must cover the regulator's
       own DC rejection too. The ``psr_mismatch`` bench takes both, with ten fixed-seed samples.
     - Row pushing_cancel_mismatch (``psr_mismatch`` bench, ten fixed-seed samples at typ and
       slow).
   * - The mux row sees bench clocks with a 50% duty cycle, not the PLL's own clock.
     - serious
     - The ring gives a complementary pair (osc and oscb 179.7 degrees apart at typ), and the level
       buffer restores full swing from both. The vco bench measures both pulses of clk_pll at the
       tuning point nearest 600 MHz at each corner. With oscb taken from the wrong ring node on
       purpose, one tuning point at typ still gave 49.9%, so the buffer does not depend on an exact
       antiphase pair. The mux bench takes its PLL clock from the ring, regulator and level buffer
       of the tile top at 600 MHz and measures both pulses at clk_tile.
     - Project row clk_duty (vco bench, duty_min_pct) and row mux_pulse (mux bench).

Findings of the review after the first loop
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Acquisition from a calibration preset defeats the lock detector: a release from the high
       preset at typ slips about 14 cycles, so a running total that starts at the release never
       declares lock.
     - fatal
     - After calibration the logic alternates the preset between the two taps around the lock
       voltage it predicts from its two counts, so that vc and C1 average to it, holds the divider
       through the move and releases the divider, the PFD and the pump together at a reference
       edge. The running total is cleared once a window shows no
       difference, and lock is judged from then on.
     - Logic bench cases ``release_low`` and ``release_high`` (forced releases from each end
       preset), the acquire time of every cold start and relock case, and row relock (model bench).
   * - The trim runs out at its bottom code: at fast, N = 6 needs about 7.7 uA while code 0 gave
       8.2 uA, and codes 10 to 15 were never used.
     - serious
     - The pump is re-centred to 12.7 uA at code 8, 0.46 to 1.46 of it over 16 codes, which
       covers 7.3 to 15.9 uA needed over every band, N and corner with 14 to 17% to spare at the
       ends. Calibration clamps at the end codes and fails only when the clamped product is more
       than 15% off.
     - Rows bandwidth_low, bandwidth_high and peaking (model bench, every N after the trim that the
       RTL chooses); logic bench cases ``fast_n6`` (a trim at its end code) and ``gain`` (more than
       15% beyond it, calibration fails).
   * - The band set cannot absorb the spread of extraction: the drawn ring can land at 0.69 to 1.23
       times the schematic's speed.
     - fatal
     - The band set is re-centred on the extracted ring, with the capacitor units as parameters of
       ``layout/clorail_osc.py``. The drawn wiring is about 100 fF a node against the 388 fF that
       the schematic estimated, so each node's fixed capacitor grew to 12.6 by 28 um, and the band
       unit grew to 12.2 by 13.8 um to bring the slowest band at fast more than 10% under 300 MHz.
       The loop is built on the gain that the benches measure on the extracted ring, and the
       operating points are read on it (``tools/operating_points.py``).
     - Rows range_low, range_high and band_overlap on the extracted ring at every corner (vco
       bench), and osc_range_high on the drawn block alone (``signoff/clorail_osc.toml``).
   * - The logic bench's plant could not lose its reference, because it stepped at each reference
       edge.
     - serious
     - The plant (``clorail/plant.py``) runs on its own time, integrating the pump continuously and
       giving fb and clk_pre from its phase, and the reference is a bench clock that a case stops.
     - Logic bench cases ``reference_loss`` (vc droop with the pump held, return as a relock) and
       ``feedback_stop``.
   * - The mismatch row would push CI past its time, with each sample repeating the band search,
       two DC runs and a long tone.
     - serious
     - Each ``psr_mismatch`` sample runs from a band and vc that the bench sets for 600 MHz at its
       corner, checks the frequency it gets, and takes two periods of a 4 MHz tone and then a
       supply step in one run.
     - The time of every bench, printed by ``.ci/run``; row pushing_cancel_mismatch.

Repairs after the first loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC supply pushing at slow was -38.7 MHz/V against 40, the same with the feedforward on and
       off. The input pair's drains sat on the pass gate, about 0.25 V above the tail, so the
       amplifier gained only 13 to 17, while the gate had to follow the supply and the bias
       current rose 39%/V.
     - serious
     - A folded-cascode amplifier puts the input drains at about 0.84 V. DC loop gain is 52.5 dB at
       slow, and the DC term is 7.1 MHz/V at slow in both modes.
     - Rows pushing_cancel and pushing_fallback (psr benches at every corner), and the dc figures
       that they print.
   * - The regulator overshot 14% on a vc step at fast with the real ring.
     - serious
     - The lag resistor is a PMOS biased from ``ib``, whose resistance falls where the pass device's
       gain rises, and a 1.5 pF capacitor across the upper divider resistor adds phase lead.
     - Project row regulator_step (``regstep`` bench, every corner).
   * - Supply cancellation had no mismatch run.
     - serious
     - Bench ``psr_mismatch``, ten fixed-seed samples at typ and slow.
     - Row pushing_cancel_mismatch.
   * - The pump trim missed its bottom code at fast (finding 11).
     - serious
     - Re-centred as above.
     - Rows bandwidth_low, bandwidth_high and peaking.

Findings of the review of the built IP
--------------------------------------

The netlists, the control logic and the benches were read again once every row was met, and the
logic was run on cases that its bench did not have. Findings 22 to 26 come from the reading of the
plan's next steps (slew, warm relock and the rest of the analog core drawn) against the built IP.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15. Locked at N = 12 with 2 ps rms of reference jitter, or a reference 5% off 50 MHz, the
       loss-of-reference detector tripped: fb's rising edges sampled a toggle that moved on the
       reference's rising edges, which in lock coincide with them.
     - fatal
     - The fb domain samples a 4-bit Gray count of clk_ref's falling edges, half a reference
       period from fb's edges in lock, which wraps every 16 reference cycles so that fb down to
       3.3 MHz sees every change. The quiet count is 8 fb cycles outside lock and 4 in lock.
     - Logic bench cases ``jitter_2ps``, ``jitter_100ps``, ``reference_high``,
       ``reference_low`` and ``detector_fast`` (fb up to 255 MHz); row logic_bench.
   * - 16. A 1 us dropout of the reference in either calibration count parked the sequencer in its
       failure state with ERROR[0] or ERROR[1].
     - serious
     - The detector is armed in band search and calibration. A count that saw a loss is
       discarded and taken again once the reference is back, with ERROR[3] set.
     - Logic bench cases ``dropout_low``, ``dropout_high`` and ``detector_slow`` (fb at 10 MHz).
   * - 17. N = 15 was accepted and locked at 750 MHz; a dead ring was reported as a band miss; a
       rewrite of the locked N took the tile off clk_pll for 6 us.
     - serious
     - A write outside 6 to 12 is refused with ERROR[5] and N kept. A window with no fb edge in
       band search or calibration sets ERROR[4]. A write of the present N changes nothing.
     - Logic bench cases ``n_range``, ``same_n`` and ``dead_ring``.
   * - 18. A ring that stopped while the mux had it selected hung clk_tile, because the clk_pll
       side of the mux lets go only on clk_pll's own edges.
     - fatal
     - clorail_ctrl asserts ``mux_escape`` when the clk_pre count has not moved for 8 reference
       cycles. The mux's ``escape`` input withdraws the clk_pll side's request and resets its
       two flip-flops, and the reference side then takes clk_tile on its own edges.
     - Mux bench cases with clk_pll stuck high and stuck low while selected (rows mux_pulse and
       mux_escape, at most 100 ns from the escape to the first whole reference pulse); logic
       bench case ``ring_stop`` (at most 16 reference cycles from clk_pre's last edge).
   * - 19. The regulator's 9.6 pF lag capacitor was one 80 by 80 um MIM, larger than the kit's
       largest (75 by 75 um). The reasons beside the feedforward capacitor and the pump's
       mirrors were wrong.
     - serious
     - Two MIM units of 56.55 by 56.55 um in parallel; both reasons restated.
     - The regulator's own rows (regulator_step, pushing_cancel, pushing_fallback), which
       simulate the two units, and the DRC of the drawn amplifier in ``signoff/clorail_regamp.toml``,
       which holds each unit to the kit's largest MIM.
   * - 20. The pushing benches held vc through 1 kOhm and 80 pF and drove band, en and ff_en from
       clean sources; the pump's mismatch was judged only at the lock voltage at typ.
     - serious
     - The pushing benches hold vc on the transistor filter with its preset off and take band, en
       and ff_en from kit tie cells on the rippled supply. A bench of the pump alone reads the up
       and down currents over vc 0.55 to 0.75 V at codes 1 to 12.
     - Rows pushing_cancel, pushing_fallback and pushing_cancel_mismatch; project row
       pump_window (at most 5%, every corner).
   * - 21. The loop bench started 20 minutes into a 52-minute check, and the mux fault reran a
       4-minute bench at three corners.
     - serious
     - The locked rows start with the loop's, so signoff starts the loop bench first. The mux
       fault is aimed at ``mux_cell``, a bench of the mux alone between two bench clocks that
       runs in about half a minute. The pushing runs tie their inputs to one tie cell of each
       level, ``psr`` takes its two tones in one run, each ``psr_mismatch`` sample is one run, and
       the ``div`` bench runs its four decks side by side.
     - The time of each bench run and of the whole check, printed by ``.ci/run``; project row
       mux_cell_pulse, which the mux fault fails.
   * - 22. Kvco is nearly constant across a band, so Kvco/N falls as 1/N. A slew that keeps the
       trim leaves the loop's bandwidth outside 2.5 to 5 MHz in states that the bandwidth rows do
       not sweep.
     - fatal
     - At every N of a slew the trim is chosen from the band's Kvco that calibration's two counts
       give, and the bandwidth and peaking rows sweep the slewed states.
     - Model bench: the bandwidth and peaking rows over every calibrated and slewed state, with
       the RTL's trims (13, 5 and 9 slewed states at typ, slow and fast in the CI run of
       008185a, and 19, 9 and 16 with the corner's SUPPLY code in ``signoff sim`` runs at
       ada9060); logic bench cases slew_up and slew_down, which check the trim at each N.
   * - 23. n changed at clk_ref's rising edge, which in lock is fb's, and the divider loads its seed
       from n one ring cycle after fb rises. A change that lands on the load can put the LFSR in
       its lock-up state, which was never decoded, and fb stops for good.
     - fatal
     - n moves only on clk_ref's falling edge, and clorail_div decodes its lock-up state as
       terminal. The slew ramp's rate is clamped for each N to keep the phase error under a
       quarter reference period.
     - Divider bench ``div`` (rows div_retarget and div_stops, every corner), which changes n
       between every pair of neighbouring ratios at the falling edge of a reference-like clock
       and starts one case in the lock-up state; the falling-edge check of the logic bench's
       ``retarget``, ``slow_relock`` and ``fast_relock`` cases and of every slew case; the largest
       phase error of each ramp that the model bench prints (3.72 ns at typ, 18.6% of the
       reference period, in the CI run of 008185a).
   * - 24. An escape keyed on fb would cut a pulse of a running clk_pll when only the divider
       has stopped.
     - serious
     - The escape is keyed on clk_pre, which the free-running prescaler makes from clk_pll. With
       fb stopped and clk_pll running, sel falls and the handshake completes on clk_pll's edges.
     - Mux bench case with the divider held in reset and clk_pll running (row mux_pulse); logic
       bench case ``divider_stuck``.
   * - 25. A slew on the transistor loop would run for about 40 minutes a corner, and resistance
       extraction would stop the fingers from being merged.
     - serious
     - The slew's transistor check is the divider's short bench. Extraction stays capacitance
       only, with series resistance estimated from the drawn geometry.
     - The divider bench's time, printed by ``.ci/run``. The drawn blocks (``clorail_osc``,
       ``clorail_regamp``, ``clorail_cp``, ``clorail_lf``) are extracted with capacitance only and
       their fingers merged by ``tools/merge_fingers.py``; each schematic notes the series
       resistance of its straps and switches, estimated from the drawing, beside the device it
       loads.
   * - 26. A DC gain of the amplifier, a DC mismatch of the pump and the filter's peaking could not
       judge a drawing extracted with capacitance only.
     - serious
     - Each drawn block's locked row is dynamic and measured on the block alone.
     - Rows regamp_margin (``signoff/clorail_regamp.toml``, the loop cut by double injection
       between the amplifier and the pass device), cp_pair_charge (``signoff/clorail_cp.toml``) and
       lf_bandwidth (``signoff/clorail_lf.toml``, with the pump current set by the pump's own
       reference units at the corner), each at every corner on the extracted block. The pump's
       planted fault (the steering gates routed out to the block's edge) is caught by its row. The
       amplifier's and the filter's planted faults are caught by LVS. LVS compares the MIM units
       and the merged length of the filter's series rppd units within 1%, and signoff extracts no
       layout that fails LVS, so a drawn R that departs from the schematic never reaches
       lf_bandwidth. C1 moves the row little (a quarter of C1 reads 3.88 MHz in the model).

Findings of the review of the drawn core
----------------------------------------

The drawn core (clorail_osc, clorail_regamp, clorail_cp and clorail_lf) was read as at a design
review, with short runs of one block at one corner and two clean-clone runs of ``.ci/run``. The
plan's section after the drawn core was then reviewed before the remaining blocks were drawn
(findings 33 to 37).

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27. The loop bench tied pfd_rst low and set ``.ic`` on up's and dn's output nodes, which
       does not set the flip-flops. At typ the up flip-flop came out of the operating point set,
       the pump charged the filter for 37 ns before fb's first edge, and the loop settled on the
       filter's R C1 tail: lock at typ 442 ps, model_match 329%.
     - fatal
     - The start run and the loop run hold pfd_rst high through a kit buffer and release it with
       the divider's reset, as clorail_ctrl does. The bench fails when up or dn is high before the
       first edge of either input, and prints both there. The pump, model and noise benches
       release the detector's reset before their first input edge, and a run with an ``.ic`` on a
       node that does not exist fails.
     - Rows lock_typ, lock and model_match at every corner (loop bench); tests of the start check
       and of the missing-node failure in ``tests/test_benches.py``.
   * - 28. At ff, 1.14 V, 125 C the amplifier's output sat at 0.720 V, MPC2 left saturation and
       the regulator's DC loop gain fell to 31.9 dB.
     - serious
     - Folding sources 400/0.5 at 26 ib and cascodes 80/0.5 at 6 ib, so the PMOS stack fits the
       pass device's 0.44 V of source-gate voltage at ff, 1.26 V, 125 C; the mirror's input side
       is a plain diode and the tail 240/1.
     - Row regamp_dc_gain at vdd 1.14 and 1.26 V and -40 and 125 C at each corner (regamp bench);
       psr_cancel at the crossings fast_hot and slow_bcs (``make crossings``).
   * - 29. At ss, 1.14 V, 125 C with low passives the bias gave the amplifier 16.3 uA and the margin
       fell to 54.7 degrees; the crossing deck, which broke the loop with an inductor, read 61.2.
     - serious
     - The lag resistor MLAG is biased from pb2 (30/1), so its resistance falls as ib rises. The
       regamp bench finds its own operating point at each supply and temperature point: ib from
       clorail_bias at wcs and at bcs (the worse is judged) and the ring's load from short runs of
       the extracted ring at 600 MHz, checked to 2%. No per-corner constant is typed in the bench.
       The crossing deck uses the same double injection.
     - Row regamp_margin at the same twelve points; the regulator lines of ``make crossings``
       (``doc/crossings.rst``).
   * - 30. vfb and the amplifier's output sat on MIM bottom plates over bare substrate (34.4 and
       59.9 fF to the substrate), and the input pair had no guard ring.
     - serious
     - Every capacitor of the amplifier has its low-impedance node (vreg, the lag resistor's end,
       ffdrive) on the bottom plate, and a vss tap ring encloses MIN1 and MIN2.
     - vfb_substrate_ff and gate_substrate_ff printed by the regamp bench from the extraction
       (18.9 and 15.8 fF on the redrawn block); LVS of ``signoff/clorail_regamp.toml``.
   * - 31. The band switches' reason said "ron c under 20 ps" where the 6 um switch gave 103 to
       141 ohm, and every via of the drain path was one cut.
     - serious
     - Switches of 12, 24 and 48 um with via arrays of at least 2 by 2 cuts from drain to plate;
       each bit's measured on-resistance and estimated series resistance stand beside it.
     - Rows range_low, range_high, band_overlap and osc_range_high on the redrawn ring, and the
       LVS of ``signoff/clorail_osc.toml``.
   * - 32. One instance holds about 69,000 um2 of MIM, so two instances fit under the kit's
       recommended 174,800 um2 a chip, and the pump's drawing was 48,822 um2 where its devices fit
       in 17,000.
     - serious
     - The datasheet states the MIM of one instance and the count, computed from the cells that
       the loop bench simulates. The pump is redrawn on shared rails at 11,715 um2. C1 stays MIM.
     - The MIM line of ``doc/datasheet.md`` (``tools/datasheet.py``) and the area that
       ``signoff/clorail_cp.toml`` reports, with cp_pair_charge at every corner.
   * - 33. Magic's netlist is flat, so a drawn kit-cell block loses the inner nets that the div
       and noise benches set or probe, and ngspice only warns of a missing node.
     - fatal
     - A run whose log warns of an ``.ic`` on a node that does not exist fails. Every inner net
       that a bench sets or probes is labelled in the drawing by its flat name, and the benches
       take the name from ``Setting.inner``. The div and mux faults patch the schematic and the
       drawing alike and are rebuilt by ``make pex CELLS=...``.
     - The missing-node test in ``tests/test_benches.py``; the div bench's lock-up run on the
       extracted divider (div_stops) and the noise runs on the extracted phase detector and divider
       (jitter); the faults div_lockup_undecoded and mux_last_stage_rising.
   * - 34. Under ``at`` the regulator bench would read vc, the ring's load and ib by the corner's
       name and run at the wrong operating point.
     - fatal
     - As for finding 29: each point finds its own operating point in the same run.
     - Rows regamp_margin and regamp_dc_gain; the removed table of lock points.
   * - 35. The lag capacitors can't move to MOS, because they sit across the pass device's
       source-gate voltage, 0.42 V at ff, 1.14 V, 125 C.
     - serious
     - The lag capacitors stay MIM.
     - Row regamp_margin.
   * - 36. Five more drawn blocks would take the check past 45 minutes.
     - serious
     - Operating points come from the tables in ``clorail/ring.py``, checked in the run to within
       2%, the phase detector's offsets run in one deck, and a fault's build draws and extracts
       only its own block (``make pex CELLS=...``). The bias and phase detector benches take under
       a minute a corner; the level buffer's, the divider's and the mux's take 1.5 to 3 minutes.
     - The time that ``.ci/run`` prints: 2482 s for the check in the CI run of bed7ee0 and 2835 s in
       that of ebf5a98 with the same work; open as ci_time in ``signoff/pending``.
   * - 37. The phase detector's first row asked for linearity out to 2 ns.
     - serious
     - The locked row pfd_linearity is judged over offsets of 5 to 200 ps either way.
     - Row pfd_linearity of ``signoff/clorail_pfd.toml`` on the extracted phase detector.
   * - 38. On a machine about twice as slow, the loop, model, flow and mux benches passed their
       time-outs and the check ended SIGNOFF FAIL with rows that gave no value.
     - serious
     - Every bench's minutes are at least twice its longest measured time and ``patience = 2``
       doubles the tools' own time-outs.
     - The wall time, user and system seconds of the whole check and the time of each bench run,
       printed by ``.ci/run``.
   * - 39. The check took 24,384 s of machine time at c30067b, over three hours on a machine of
       two cores against CI's two.
     - serious
     - The loop bench takes the specification's two-run form, with model_match against a 40-cycle
       phase step on transistors and ``make loop`` keeping the whole run; the mux, ring, flow,
       model and pump benches drop repeated or unread work.
     - The machine time that ``.ci/run`` prints: 20,580 s in the clean-clone run of f534ade,
       still over 12,000 s, open as ci_time in ``signoff/pending``.
   * - 40. The tile's timing view needs clk_pll, clk_pre and fb as clocks of their own, since
       they hold a ratio to the reference only in steady lock.
     - serious
     - ``views/clorail_top.sdc`` creates clk_pll, clk_pre and fb as clocks at the periods that
       ``flow/clorail_ctrl.sdc`` times them at, and clk_tile as two physically exclusive clocks,
       the reference through the measured arc and clk_pll at 600 MHz. It is read with
       ``views/clorail_top_slow.lib`` and ``views/clorail_top_fast.lib`` (``make liberty``).
     - ``tests/test_views.py``: both libraries read with the SDC in OpenSTA on a one-instance
       netlist without a warning or error, no generated clock among clk_pll, clk_pre and fb, the
       SDC's periods those of the logic's flow, and a broken SDC seen.
   * - 41. The tile's behavioural model must be a frequency plant that follows the logic bench's
       phase-domain plant.
     - serious
     - ``rtl/model/clorail_top_model.sv`` reads each band's frequency from the plant's band table,
       integrates the filter, preset and regulator poles between events, and takes its parameters
       from the plant file.
     - Row model_differences of ``signoff/clorail.toml`` (model_top bench, eight logic bench cases
       closed by the plant and by the model), and the planted slip model_bands_reversed, which
       reads the band table in reverse.
   * - 42. The top's pins must carry the logic's names, with the mux's reset driven by the logic.
     - serious
     - The ``.subckt`` line of ``spice/clorail_top.spice`` names div_rstb, mux_escape and mux_rstb
       as clorail_ctrl does, vc and vreg are inner nets, and clorail_ctrl gained the output
       mux_rstb.
     - The pin tests of ``tests/test_views.py`` (the ``.subckt`` line, the model's port list, the
       abstract and the Liberty); the logic bench's cold starts, which drive the renamed ports and
       check mux_rstb low through the reset and high from the second reference edge after it.
   * - 43. The loop's benches must take the drawn top's wire loads between blocks.
     - serious
     - ``tools/wireload.py`` (``make wireload``) writes ``spice/clorail_wires.spice`` from the drawn
       top's extraction less the blocks' own, every net of both SPICE tops at its drawn wiring; the
       SPICE tops and the loop's benches include it, and the top's LVS netlist leaves it out.
     - ``tests/test_wires.py`` (a net with no figure fails) and the loop, pump, div, mux, mux_cell,
       lvlbuf, noise and pushing runs on the drawn loads. The vco and regstep benches do not take
       them yet, open as ring_wire_loads in ``signoff/pending``.
   * - 44. Pushing at slow and cold was never run, and its benches lacked the drawn loads.
     - serious
     - A 0.4 pF feedforward capacitor into the divider's upper tap and a 5.3 pF lead capacitor.
     - The psr line of ``tools/crossings.py`` at every crossing, and the pushing benches on the
       drawn loads.
