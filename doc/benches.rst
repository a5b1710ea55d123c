Benches
=======

Every figure of the specification comes from a bench in ``benches/`` that signoff runs at typ, slow and fast on the netlists that the configuration names: extracted for every drawn block, the schematic for the others. Each bench writes plain ngspice decks into its run folder under ``build/signoff/``, prints its figures as ``name = value``, and fails when a run fails, a node it sets or probes is missing, or a measurement can't be made. The methods below name the CI run that gave each figure they quote.

Wiring between blocks
---------------------

Every net between blocks carries the capacitance of its wiring in the drawn top. ``tools/wireload.py`` (``make wireload``) writes ``spice/clorail_wires.spice`` from the extractions in ``build/extracted``, and the file is committed with the drawing that it was written from. A net's load is its capacitance in the extracted clorail_top less the capacitance of the same net in the extraction of every drawn block that it reaches. Every capacitor on the net counts, so coupling to another signal is taken as if to ground, and the kit's parasitic capacitor carries the load, so the capacitor corner scales it. The extraction gives one capacitance for a whole net, so a load is placed whole at one node, and a bench that holds only some of a net's blocks still sees its whole route (clk_pll's route to the mux in the loop bench, for one). The nets are read from the instance lines of the two SPICE tops, and ``tests/test_wires.py`` fails when one of them has no load. clorail_pll loads every one of its nets through one instance of ``clorail_pll_wires``, and clorail_top loads the mux's control and output nets through ``clorail_top_wires``. The rule that writes the top's LVS netlist leaves out both instances and every ``cparasitic`` line. The benches that place blocks on their own (lvlbuf, mux, mux_cell, pump, div, div_fmax, the pushing benches and the noise runs) take the load of each net that they join from the same file through ``clorail/wires.py``, where they had their own estimates before. Loads that stand for a user outside the bench stay the bench's own: the tile's 200 fF clock root on clk_tile, the kit buffer and 15 fF for the divider on clk_pll in the vco, regstep and psr_mismatch benches and the model bench's ring runs, and the kit buffer and 10 fF for the mux's input in the loop bench.

The nets that carried estimates before the top was drawn read as follows in the extraction of the tile top at ad58ffb. ref and clk_pll had an estimate in each SPICE top, given as a sum.

========  ============  ==========
Net       Estimate, fF  Drawn, fF
========  ============  ==========
ref       5 + 5         35.07
fb        10            29.20
up        3             3.41
upb       3             2.93
dn        3             5.26
dnb       3             6.81
vc        10            33.82
gate      10            4.83
clk_pll   15 + 10       57.21
clk_pre   10            13.25
pfd_rst   5             29.01
clk_tile  10            8.31
========  ============  ==========

The nets inside clorail_pll that had no estimate read 72.56 fF (en), 63.26 fF (ib_reg), 40.86 fF (ib_buf), 37.04 fF (ib_cp), 25.58 fF (vreg), 20.19 fF (oscb) and 9.60 fF (osc), and the logic's inputs 2.1 to 34.5 fF. Among the coupling capacitances between these nets, the largest pair with an edge on it is clk_pll to ib_buf (20.20 fF), where clk_pll's route runs beside the level buffer's bias line. The others above 10 fF join static nets (en to ib_reg, ib_cp and vc, the filter's and trim's codes, n's bits), apart from ref to pfd_rst (13.61 fF), which a kit buffer holds low in lock.

The benches whose decks took the drawn loads were run with ``signoff sim signoff/CONFIGURATION.toml BENCH --corner CORNER`` at 0933770 (the loop at 1636ace and 0f6aa6f, whose benches are the same), one bench at a time, against the CI run of 742b929, where every deck still held the estimates. Machine time is the user and system time of the whole command.

===============  ========  ======  =============================  =========  ======  =====
Configuration    Bench     Corner  Figure                         Estimates  Drawn   s
===============  ========  ======  =============================  =========  ======  =====
clorail_lvlbuf   lvlbuf    fast    lvlbuf_duty, %                 46.21      46.18   187
clorail_lvlbuf   lvlbuf    typ     lvlbuf_duty, %                 47.75      47.66   162
clorail_div      div       typ     div_fmax                       1.75       1.75    167
clorail          div       typ     div_retarget, div_stops        0, 0       0, 0    197
clorail          pump      typ     reference_spur, dBc            -62.94     -63.52  622
clorail          pump      typ     pump_match, % (worst of 10)    1.419      1.437
clorail          mux_cell  typ     mux_cell_pulse, %              49.63      48.41   121
clorail          mux       typ     mux_pulse, %                   49.09      48.40   609
clorail          mux       typ     mux_escape, ns                 49.93      49.98
clorail          mux       fast    mux_pulse, %                   47.70      48.35   566
clorail          mux       fast    mux_escape, ns                 49.86      49.90
clorail          loop      typ     lock, ps                       57.7       83.63   1212
clorail          loop      typ     lock_start, ps                 2628       2672
clorail          loop      typ     power, mW                      4.298      4.369
clorail          loop      typ     model_match, %                 8.35       7.82
clorail          loop      slow    lock, ps                       49.67      82.68   1217
clorail          loop      slow    lock_start, ps                 2651       2719
clorail          loop      slow    power, mW                      3.825      3.886
clorail          loop      slow    model_match, %                 9.01       8.34
clorail          loop      fast    lock, ps                       22.43      34.04   1258
clorail          loop      fast    lock_start, ps                 2613       2641
clorail          loop      fast    power, mW                      5.343      5.411
clorail          loop      fast    model_match, %                 3.09       2.75
===============  ========  ======  =============================  =========  ======  =====

lvlbuf_duty at fast is set by clk_pll's low pulse at 300 MHz, which moved from 46.21 to 46.18%, so the drawn clk_pll (57.21 fF in place of 25 fF) costs the level buffer 0.03 points there. In the mux bench's tile runs the shortest pulse is clk_pll's own, from the level buffer, and it rose at fast (47.70 to 48.35%) and fell at typ (49.09 to 48.40%). The mux alone (mux_cell, and the mux bench's two runs with clk_pll stopped) has clk_pll from a kit buffer, which now drives the whole drawn route, so its pulses show that buffer's own rise and fall on 57 fF (48.41% at typ against 49.63%). With ref at 35.07 fF and fb at 29.20 fF, ref is now the later of the two at the phase detector, so the pump bench's offset of zero charge changed sign (12.8 ps against -12.68 ps) and the spur read 0.58 dB lower.

The lock row moved most. It is read on the settling run, whose fb comes from the fitted divider's ideal output bridge, which no load slows, while ref's kit buffer now drives 35.07 fF in place of 5 fF. The mean error over the last 50 cycles of that run rose from 27.15 to 52.42 ps at typ, from 23.09 to 61.41 ps at slow and from -10.86 to 5.93 ps at fast. The ten cycles in lock on transistors, where the divider drives fb's 29.20 fF, read 125.1 and 113.4 ps at their first and last cycle at typ against 168.5 and 117.9 ps, 80.7 and 26.3 ps at slow against 145.0 and 34.1 ps, and 158.4 and 83.4 ps at fast against 182.4 and 87.3 ps, so the transistor loop's offset did not grow. The row is met with 16 ps to spare at typ, 17 ps at slow and 66 ps at fast.

Coupling was tried on the level buffer's bench at fast, in a copy of its deck at 0933770 that is not kept. With every net of the ring between blocks loaded as well (osc, oscb, gate, vreg, ib_buf, ib_reg, en), lvlbuf_duty read 46.22% (157 s), and with clk_pll's 20.20 fF to ib_buf placed between the two nets in place of to ground, 46.25% (174 s), against 46.18% with the committed loads, so coupling is left out.

The decks of vco, psr_cancel, psr_fallback, psr_mismatch, regstep, lf and pump_window did not change, and neither did the model bench's at typ and fast, so they were not run again. At slow the model bench's noise runs take the drawn loads of vc, up, upb, dn, dnb, ref, fb and clk_pll, and the jitter row was not run again. The ring's own benches place no load on osc, oscb, gate, vreg or ib_buf, so the drawn wiring of those nets (9.60, 20.19, 4.83, 25.58 and 40.86 fF) is not yet in their figures.

Tuning and pushing (vco, psr_cancel, psr_fallback, psr_mismatch)
----------------------------------------------------------------

The vco bench judges range and overlap between the lowest and highest preset that the filter's ladder gives at each corner, clipped to the control window of 0.55 to 0.75 V. The presets bracket the window at every corner, so each band is run at its two ends, each point read over 60 ns from 100 ns after the ring starts, once vreg's decoupling has charged.

The pushing benches hold the regulated ring as the loop and the tile top place it. vc sits on the filter clorail_lf with its preset off and on the pump clorail_cp with up and dn off, not held, at trim code 8, as between the phase detector's pulses in lock, and starts at the corner's operating point from .ic on the filter's nodes. band, en, ff_en and the pump's and filter's inputs are tied to one kit tiehi and one tielo cell on the supply behind 0.5 ohm and 1 nH, as the loop top's benches hold the logic's codes. In psr_cancel and psr_fallback clk_pll drives the divider at N = 12 and the mux, which selects clk_pll as in lock and drives the tile's 200 fF clock root, with a 50 MHz reference through a kit buffer and both resets released through kit buffers 20 ns into the run. Every net takes its drawn wiring from ``spice/clorail_wires.spice``, and the wiring of the tied inputs is summed on their tie cell. The ring dips as the mux takes clk_pll, about 40 ns into the run, and is within 0.03% of its frequency from 120 ns. So the two DC runs, at supplies 40 mV apart, each read 60 cycles from 150 ns, and the two 10 mV tones at 3 and 4 MHz start at zero phase at 150 ns and are read over 1 us from 200 ns, which holds whole periods of both (each tone's fit takes the other beside it, and no harmonic or second- or third-order product of either falls on the other). The benches run at the band and vc of the corner's operating point in ``clorail/ring.py``, which ``tools/operating_points.py`` read by band search on the extracted ring, and they fail if the ring is more than 2% from 600 MHz there. At 2 to 4 MHz vc sees the filter's 6.5 kOhm rather than C1, and the supply reaches it through the regulator's input pair, the filter's PMOS switches and the pump, so without cancellation of that path the pushing rises with the tone. In cancel mode the regulator's upper feedforward capacitor cancels it (``doc/failures.rst``, Supply pushing at the crossings).

The mismatch bench takes ten fixed-seed samples at typ and slow, each one run from the corner's operating point: two periods of a 4 MHz tone from time zero, written point by point so that it ends at a zero crossing and read from 100 ns, then a 40 mV supply step, read over 50 ns from 50 ns after it. Its ring takes the same filter, pump, tie cells and wiring, but clk_pll drives the kit buffer and 15 fF of the ring's other benches with its drawn wiring in place of the divider and the mux, which make a run of the regulated ring about 4.7 times as long (scratch tone runs at slow_cold: 15.9 against 3.4 minutes of one thread a simulated microsecond); this is open on ``signoff/pending`` (psr_mismatch_next_stages). The supply step puts charge on vc through the same paths as the tones, so its DC term reads above two separate DC runs. The 4 MHz tone sets the figure.

In the clean-clone CI run of 407554a (extracted blocks) psr_cancel read 4.46, 10.12 and 6.30 MHz/V at typ, slow and fast, and psr_fallback 55.18, 67.20 and 44.14, each set by the 4 MHz tone but psr_cancel at fast, set by its DC term (-6.30 MHz/V). The mismatch samples read 4.60 to 6.79 MHz/V at typ and 12.71 to 15.66 at slow. At the four crossings the psr line read 8.93 to 17.37 MHz/V (``doc/crossings.rst``). A psr bench took 2,079 to 2,828 s and a mismatch sample 161 to 258 s in that run, which shared the machine with ``make crossings``.

Every run of the regulated ring takes trap at ngspice's default reltol, at most 30 ps a step and KLU (``RING_OPTIONS`` and ``RING_STEP`` in ``clorail/ring.py``). The PSP model's evaluation takes 88% of such a run and a deck's setup and operating point under 1 s, so a run's time follows its simulated span (``rusage all`` on 60 to 160 ns runs at typ). KLU halves the matrix factor time of a run on the filter (0.71 to 0.35 s of a pushing run's 10.4 s) and cuts it by 30% in a run of the ring alone (0.80 to 0.56 s of 13.7 s), which saves 2 to 4% of a run. The machine's load moves a whole bench's user time by up to 15%, so the gain does not show there: with ``signoff sim signoff/clorail.toml BENCH --corner typ`` at c30067b and 46c5265 side by side, psr_cancel took 246.2 and 245.9 s of user and system time, psr_fallback 245.4 and 226.6 s and the vco bench 212.3 and 196.6 s. KLU moves a reading by about as much as other settings that leave the method unchanged. On the first mismatch sample at typ it moves the 4 MHz reading from 26.82 to 27.03 MHz/V, where a pivot ratio ten times ngspice's default (``pivrel=1e-2``) reads 27.02 and a print step of 10 or 25 ps 26.85 and 26.81. In band 0 at 0.75 V at fast it moves the frequency from 1418.25 to 1417.78 MHz, where ``pivrel=1e-2`` reads 1418.09 and a 10 ps print step 1417.98. At 46c5265 psr_cancel read 27.81, 38.69 and 20.61 MHz/V at typ, slow and fast and psr_fallback 50.35, 61.94 and 39.45 (27.84, 38.69 and 20.63, and 50.28, 61.94 and 39.56 in the table's CI run). The vco bench read the table's figures at typ and slow, and at fast 264.13 and 1417.78 MHz, 75.22% overlap and 47.13% duty, where c30067b gave 264.12 and 1418.25 MHz, 75.25% and 47.15% beside it. ``RING_OPTIONS`` also reaches the tuning runs of the loop, model, pump and noise benches, the model bench's band staircase and supply check, and the band searches of ``tools/operating_points.py`` and ``tools/crossings.py``. Those were not run again at 46c5265.

The mismatch samples read the frequency after the supply step over 50 ns (30 cycles), so a sample runs 783 ns in place of 883 ns. The 4 MHz tone is read before the step, so its reading does not depend on that window, and it sets every sample's figure. The step's term read 4.19 and 5.49 MHz/V at typ and 14.83 and 16.43 at slow over 150 ns on the first two samples at c30067b, and 3.87 and 5.61 and 13.99 and 15.07 over 50 ns of the same runs, against 26.82 to 38.18 for the tone. With ``signoff sim signoff/clorail.toml psr_mismatch --corner typ --samples 2 -j 1`` at c30067b and 46c5265 side by side, the two samples took 319.0 and 257.8 s of user and system time and read 26.82 and 27.52 against 27.03 and 27.68 MHz/V. The ten samples at 46c5265 (``-j 2``) took 1,192 s at typ and 1,149 s at slow and read 27.03 to 28.57 and 37.02 to 39.15 MHz/V (28.53 and 39.13 at worst in the table's CI run), with the step's term at 3.91 to 5.63 and 13.91 to 16.70.

At 24c8fb3 the samples read the step 50 ns after it, so a sample runs 733 ns. The frequency after the step is flat from about 35 ns. On the first sample at typ in the CI run of f534ade, the frequency over 10 cycles read 595.79, 595.62 and 595.48 MHz at 17, 34 and 50 ns after the step and then stayed within 0.1 MHz of 595.5 MHz to the end, and the first sample at slow read 598.34, 598.13 and 597.95 MHz and then stayed within 0.1 MHz of 598.0 MHz. Read again from the twenty samples of that run, a window started at 75 ns in place of 100 ns moved the step's term by up to 1.10 MHz/V at typ and 1.21 at slow, which is the noise taken for it, and one started at 50 ns moved it by up to 0.97 and 1.34. The tone's reading is made before the step from a run that is the same up to it, so every sample's figure stays as it was. ``signoff sim signoff/clorail.toml psr_mismatch --corner typ --samples 2 -j 1`` at 5879813 and 24c8fb3 side by side took 220.1 and 207.4 s of user and system time (26,685 and 26,761 time points against 25,017 and 25,082), read the step's term at 4.85 and 3.91 against 5.54 and 3.83 MHz/V and every tone figure the same (27.03 and 27.68 MHz/V). The first two samples at slow (``--corner slow --samples 2 -j 1`` at 24c8fb3) read 37.87 and 38.10 MHz/V as in the CI run of f534ade, with the step's term at 15.17 and 13.63 against 14.82 and 13.91 MHz/V. The other sixteen samples were not run again. Their runs are the same as before up to the step, as the four samples that were run show.

Every run of the regulated ring is held at its 30 ps largest step nearly throughout (36,903 time points in the 1,103 ns tone run of psr_cancel at typ), so its time follows its simulated span. A psr bench ran 1,637 ns a corner until 5879813: the tone run and two DC runs of 267 ns, each of those settled for 100 ns and read over 100 cycles. The DC runs now read 60 cycles, 200 ns a run. The ring still creeps after its settling, so the DC figure carries noise from where its window lies. In the dc_low run of psr_cancel at slow in the CI run of f534ade, the frequency over 20 cycles read 598.66 MHz at 81 ns, 598.87 MHz at 114 ns and 598.98 MHz at 214 ns. Read again from that run's waves, which a shorter run repeats up to its stop, a 100-cycle window started 5 or 10 ns earlier moved the DC figure by up to 0.33 MHz/V over both benches and the three corners, which is the noise taken for it, and 60 cycles moved it by 0.22 MHz/V at most and f0 by 0.045 MHz at most. The DC figure lies between 2.3 and 5.5 MHz/V in magnitude, and the 4 MHz tone sets both benches' figures from a run that is not changed. ``signoff sim signoff/clorail.toml psr_cancel --corner typ`` at 5879813 and at 24c8fb3, one after the other, took 243.6 and 236.0 s of user and system time (54,755 and 50,299 time points) and read the DC figure at -3.47 and -3.39 MHz/V, f0 at 597.52 and 597.50 MHz and every tone figure the same (pushing 27.81 MHz/V). psr_fallback at typ, the two commits side by side, took 222.1 and 206.8 s and read -3.22 and -3.38 MHz/V, 597.52 and 597.51 MHz, and pushing 50.35 MHz/V both. At 24c8fb3 psr_cancel read 38.69 and 20.61 MHz/V at slow and fast and psr_fallback 61.94 and 39.45, every tone figure as in the CI run of f534ade, with the DC figure at 2.80 and -5.38 against 2.78 and -5.24 MHz/V for psr_cancel and 2.28 and -5.54 against 2.31 and -5.32 for psr_fallback, and f0 at most 0.05 MHz lower.

The setup and operating point of a psr deck take 1.1 s (the dc_low deck of psr_cancel at typ stopped at 0.1 ns), so the three runs of a psr bench in one deck, with the DC pair as further ``tran`` commands after ``alter``, would save about 2 s of a bench's 240 s, and that was not made. A single run that steps its supply between the DC levels, or resumes after ``alter``, reads the charge that the step puts on vc (``doc/failures.rst``). The tone run's settling can't be shortened either, and neither can the vco bench's points, each run alone from its operating point, nor their 60 ns reading (``doc/failures.rst``).

Regulator (regstep, regamp)
---------------------------

The regstep bench holds the regulated ring at the corner's operating point with vc through 1 kOhm and 50 fF, steps vc up by 20 mV 120 ns after the start and back 120 ns later, and ends 150 ns after that. vreg is averaged over each clock period, and the figure is the larger overshoot past the level of the last 30 ns before the next step or the end. The run takes trap at reltol=1e-4, KLU and at most 30 ps a step. At typ vreg's cycle average is within 4 uV of its final level 100 ns after the start and after each step. At slow the step back still rises 5 uV from 120 to 150 ns after it, which read the overshoot 0.02 points low (4.256 against 4.274%, read from the waves of a slow run with 150 ns levels), so the last level is held 150 ns. At c30067b the run waited 200 ns, held each level 150 ns and took at most 10 ps a step. Moving the step by 0.8 ns, half a ring period, moved the figure between 5.409 and 5.426% at typ, so it carries about 0.01 points of noise from the step's phase. With ``signoff sim signoff/clorail.toml regstep --corner typ`` at c30067b and 46c5265 side by side (the last level then held 120 ns), the bench took 157.7 and 81.3 s of user and system time and read 5.42 and 5.41%. At 96d9ee9 it read 5.41, 4.27 and 6.05% at typ, slow and fast (5.42, 4.28 and 6.05 in the table's CI run), in 79 to 86 s a corner, where c30067b took 115 s at typ run alone.

The regamp bench of ``signoff/clorail_regamp.toml`` finds the ring's load at 600 MHz at each of its four points of supply and temperature with two tuning runs and one or two runs at the vc they give, then closes the regulator loop with that load at both passive corners. Each point needs the load at its own supply and temperature, and its two passive corners already share it, so the points repeat no work. The ring runs take 45.7 s of a point's 47 s of bench time (typ, 1.14 V, 125 C), the two loop decks 1.5 s and signoff the rest. Both take KLU: with ``signoff sim signoff/clorail_regamp.toml regamp --corner typ --at vdd=1.14 --at temp=125 -j 1`` at c30067b and 46c5265 side by side, the point took 65.9 and 60.3 s with the same figures, and the twelve points at 46c5265 gave the table's least margin and DC gain at every corner (64.44, 64.09 and 64.47 degrees, 53.29, 55.33 and 50.68 dB) in 534 s. The two tuning runs as one staircase, read 60 ns after vc's step from 0.60 to 0.70 V, would save 40 ns of the point's 480 ns of ring runs, but read the upper run 0.02% higher in frequency and 0.02% lower in load. It was not taken.

Pump (pump)
-----------

The pump bench drives the phase detector, pump and filter from ref and fb through kit buffers, with the pump's output at the corner's lock voltage and the trim code that calibration picks there. It reads the up and down currents from the charge of 1 and 4 ns pulses on each side, so the reset overlap and the buffers' delays cancel: 9.97 and 10.05 uA at typ, 11.98 and 12.22 uA at slow, 9.84 and 9.79 uA at fast (code 3 at fast, where the loop now locks in band 3). The phase detector is held in reset until 5 ns before the first reference edge, as the logic holds it before acquire. Icp times R at code 8 is 0.069 of vdd at every corner. Signoff samples the mismatch row at typ. For the spur the bench finds the phase offset of zero net charge, runs four locked reference cycles with the regulated ring on vc and takes the 50 MHz term of vc's ripple (688 uV peak to peak at typ on the compact pump) with the gain that it measures on the extracted ring (2317 MHz/V at typ). The estimate leaves out the regulator's fall at 50 MHz, so it reads high.

A nominal run at typ takes about 140 s of user time, most of it in the lock run with the regulated ring on vc (85 s), the two tuning runs (21 s), the current run (16 s) and the pump's codes at DC (13 s). A mismatch sample is one current run of its three codes, 49 to 62 s. Since 7d51d07 a sample's current runs take the KLU solver, which reads every current of the ten samples at typ to the digits printed. Run one after another with ``python3 -m benches.pump`` in the environment that ``signoff sim`` had given each sample (signoff runs the samples side by side), the ten took 449 s of user and system time at 7d51d07 (whose sample runs are those of 123d6f1) against 572 s at c30067b, with every mismatch figure the same (0.221 to 1.419%). The nominal run keeps the default solver, because its charge at zero offset sets the lock runs' offset and the ring there turns the solver's last digits into the spur's (-62.95 against -62.94 dBc at typ, -64.29 against -64.27 at fast, at 7d51d07). The filter's resistance now comes from the impedance run alone, without the preset's 300 ns transient, which gives the same R in 2.8 s against 9.5 s. ``signoff sim signoff/clorail.toml pump --corner C --samples 0`` at 123d6f1 printed every figure as at c30067b and took 177, 159 and 174 s of user and system time at typ, slow and fast, against 200, 173 and 189 s. Steps longer than 50 ps, one run for the three codes and KLU in the lock runs each moved a figure and were not taken (``doc/failures.rst``).

Pump window (pump_window)
-------------------------

The pump window bench sweeps the pump's output over 0.55 to 0.75 V in 5 mV DC steps with up or down held on through the kit inverters that drive them in the phase detector, on the real bias with nominal devices, at every code that calibration uses (1 to 12), and judges the worst mismatch of the two currents. It read 2.15, 1.44 and 3.42% at typ, slow and fast in the table's CI run (extracted pump), each at code 1 and 0.55 V, where the down current is lowest, in 3 to 6 s a corner. At typ the codes that calibration uses run from 6.70 to 16.03 uA, and all 16 from 5.84 to 18.54 uA, 0.46 to 1.46 of code 8's 12.67 uA (``benches/blocks/cp_current.sp``, schematic).

Clock mux in the tile top (mux)
-------------------------------

The mux bench runs the tile top ``clorail_top`` with the pump held and vc driven for 600 MHz from the corner's operating point, the divider at N = 12, the reference at 50 MHz with 100 ps edges and 200 fF on clk_tile. Every tile run starts on the reference and switches sel four times, to clk_pll and back twice. clk_pll runs free, so a first run places sel from nominal edges and stops at 172 ns, past the last window that it predicts, and two lanes then place each sel edge 15 ps before or after an edge of the clock that samples it, at times taken from the edges and sel delays that the first run measured. The lanes differ only in sel, which moves clk_pll's edges by at most 8 ps, so one first run serves both. From 110 ns, while clk_tile carries the reference, the divider is held in reset, so each run's last switch to clk_pll and back is made with fb stopped, clk_pll running and escape low. A dead ring's level can't be chosen in the top, so the two cases with clk_pll stopped while selected, one high and one low, run the mux alone in the same bench: a bench clk_pll at 600 MHz that stops after five of its periods on clk_tile, the reference as in the top, each from 50 ohm through a kit buffer, and 200 fF on clk_tile. escape rises at the fourth reference edge after clk_pll's last edge, 0.3 ns after it as from the logic's flip-flops, and sel falls at that same edge in one case and two edges earlier in the other. These are the mux_cell bench's two cases, which each bench runs for itself. Every pulse of clk_tile in the five runs counts in mux_pulse, and escape_ns is the time from escape's rise at the mux to the end of the first whole reference pulse at clk_tile, the worse of the two cases. The mux itself moves a pulse by at most 3 ps, so the shortest pulse at clk_tile is clk_pll's own.

The tile runs take about 85% of the bench's time, and each deck's log gives ngspice's time points and Newton iterations. Their length is set by the mux. The last switch back to the reference shows its second reference edge at clk_tile at 225.4 ns at typ, so the lanes still end at 227 ns. Two changes cut the bench's work. Until c30067b the first round ran both lanes, and the stopped-clk_pll runs raised escape twelve reference edges after clk_pll's last one and dropped sel eight edges before it in the low case. The runs below are ``signoff sim signoff/clorail.toml mux --corner CORNER --out build/signoff/muxN`` on a shared 8-core machine outside CI. Their user and system time moved by a third with the machine's load between two runs of c30067b, so the table gives every run.

.. list-table::
   :header-rows: 1

   * - Commit
     - Corner
     - Tile runs (ns)
     - Runs of the mux alone (ns)
     - User + system time (s)
     - mux_pulse (%)
     - mux_escape (ns)
   * - c30067b
     - typ
     - 172, 172, 227, 227
     - 407, 407
     - 648, 861
     - 48.96
     - 49.93
   * - bb7e087
     - typ
     - 172, 227, 227
     - 407, 407
     - 584
     - 49.09
     - 49.93
   * - 22ddf24
     - typ
     - 172, 227, 227
     - 247, 247
     - 600, 648, 610
     - 49.09
     - 49.93
   * - 22ddf24
     - slow
     - 172, 227, 227
     - 247, 247
     - 555
     - 47.88
     - 50.02
   * - 22ddf24
     - fast
     - 172, 227, 227
     - 247, 247
     - 683
     - 47.70
     - 49.86
   * - 5879813
     - typ
     - 172, 227, 227
     - 247, 247
     - 591
     - 49.09
     - 49.93
   * - f85511d
     - typ
     - 172, 227, 227
     - 207, 207
     - 603
     - 49.09
     - 49.93
   * - f85511d
     - slow
     - 172, 227, 227
     - 207, 207
     - 557
     - 47.88
     - 50.02
   * - f85511d
     - fast
     - 172, 227, 227
     - 207, 207
     - 617
     - 47.70
     - 49.86

One first run (bb7e087) removes a fifth of the tile runs' time points at typ (18,342 to 14,382 accepted), and the second lane's sel edges, placed from the first lane's run, land within 2.8 ps of their aims against 2.4 ps from a run of its own. That moves mux_pulse at typ from 48.96 to 49.09%, which is noise: clk_pll's pulses at clk_tile scatter by 0.13 to 0.22% within a lane, and the shortest pulse of each of the four lanes of c30067b read 48.96 to 49.16%. At slow and fast the figure reads 47.88 and 47.70% against 47.88 and 47.67% in the table's CI run, with every sel edge within 4.8 and 2.7 ps of its aim. The shorter wait before escape (22ddf24) cuts the runs of the mux alone from 29,048 to 18,200 time points and from 69,732 to 46,941 iterations at typ. The logic raises escape after eight reference cycles without a clk_pre edge, and the mux holds its state while clk_pll is stopped, so escape_ns and the shortest pulse of these runs read 49.93 ns and 49.69% at typ with either wait. Over the three typ runs of 22ddf24 and the two of c30067b, the bench's user and system time fell by about 18%, and by 29% in the two runs made one after the other under the same heavy load (861 and 610 s). The tile runs' step and solver have no room left (``doc/failures.rst``).

In ``signoff sim signoff/clorail.toml mux --corner typ`` at 5879813 on a shared machine, the bench took 588 s of user and 3 s of system time. ngspice spent 140 s in the first run, 182 and 178 s in the lanes and 32 and 30 s in the runs of the mux alone. A tile run writes about 460 points of its waves in every 20 ns from its start to its end, so only a shorter run saves time, and the mux sets every part of a lane's 227 ns. clk_tile carries the reference from the second reference edge after the mux's reset (25.4 ns at typ), and the first switch, at the fall of r_1, is the first edge after that which can sample sel. clk_pll reaches clk_tile at 57.9 ns, when the ring has settled (its period is within 0.3% of its final value at 60 ns, and at 40 ns with an ``.ic`` that starts the ring at 1.9 ns in place of about 12 ns), so a shorter settle would not move the first switch. A sel rise before the mux carries the reference puts the mux through its own start: in a run of the mux alone with sel rising at 10 ns, clk_tile carried clk_pll from 12.4 to 18.2 ns, the reference for two cycles and then clk_pll again. After the last switch, sel falls at 167.4 ns, clk_tile carries the reference from 205.4 ns, and it shows the second reference edge that the hand-over check needs at 225.4 ns. The first run has to reach the last window, which ends at 168.9 ns. In the waves of the CI run of f534ade, clk_pll edges extrapolated from the first run's last 20 ns before 110, 120, 130 and 140 ns land 8.1, 13.7, 2.4 and 3.4 ps from the first lane's edge near 167.5 ns and 9.2, 12.5, 1.3 and 4.5 ps from the second's, where the first run's own edges are within 2.7 and 3.8 ps, so a sel edge aimed 15 ps from its edge could land on the wrong side. A lane that places its own sel edges while it runs would need no first run, but in a trial it placed one on the wrong side of its edge (``doc/failures.rst``, Lane that placed its own sel edges). The step has no room (``doc/failures.rst``, Coarser step and other settings in the tile runs): at 60 ps the bench at f85511d took 1 to 2% fewer Newton iterations in each tile run and read mux_pulse 48.72% against 49.09%.

The runs with clk_pll stopped had room at both ends. Since f85511d clk_pll stops after five of its periods on clk_tile in place of about 17, escape and sel's fall come one reference cycle earlier with it, and the run ends 2 ns after the second reference edge that clk_tile shows after escape in place of the fourth, at 207 ns in place of 247 ns. At typ each of these runs takes 7,595 in place of 9,176 time points and 19,041 in place of 23,422 iterations, and the old and new decks run side by side in two rounds took 97.4 and 82.3 s of user and system time, 16% less. The planted mux fault's runt in these runs, the first clk_pll pulse on clk_tile at 59.3 ns at typ in the CI fault run of f534ade, comes before both cuts, and its shortest runts are in the lanes. The bench read every figure as before and wrote the same tile waves. Its user and system time read 603 s against 591 s, because the machine was busier during the second run: the same tile decks took 4 to 6% longer in ngspice with the same time points. The mux_cell bench runs the same two decks and read every figure as before at each corner, in 115 s against 181 s at typ, again mostly from the machine's load (its lanes, unchanged, took 30 and 31 s against 43 and 48 s).

Clock mux alone (mux_cell)
--------------------------

The mux_cell bench runs clorail_mux alone between a 50 MHz reference with 100 ps edges and a 600 MHz clk_pll with 50 ps edges, each from 50 ohm through a kit buffer on a supply of its own, with 200 fF on clk_tile. A 40 ns run reads each clock's and sel's delay from its source to the mux, and two runs then switch sel 8 times in both directions, each sel edge 15 ps before or after a rising or falling edge of the clock that samples it. Two more runs stop clk_pll high and low while it is selected and raise escape four reference edges later (the logic waits eight; the mux holds its state while clk_pll is stopped, so the shorter wait only shortens the runs), the same cases as the mux bench's, and their pulses count in the same figure, which signoff/clorail_mux.toml judges as mux_alone_pulse on the extracted mux. The planted mux fault is aimed at it. The mux bench took 436 to 797 s a corner in the table's CI run and the mux_cell bench 72 to 85 s. The decks of the mux alone, in both benches, take KLU at c817a56: ``signoff sim signoff/clorail.toml mux_cell --corner typ`` took 103.7 s of machine time against 121.5 s before it, one run after the other, with every printed figure the same and each deck's waves equal to 0.1 nV.

Divider (div)
-------------

The div bench runs clorail_div alone at 600 MHz, its clock from a source with 80 ps edges through a kit buffer and n from sources through kit buffers, with the loads of the loop. n moves between every pair of neighbouring N, up from 6 to 12 and back, at the falling edge of a reference-like clock whose rising edges sit on fb's, as clorail_ctrl moves it in lock, and every fb period must count the N that n held at its load. One run starts the LFSR in its lock-up state 1111 by ``.ic``, and three move n across fb's period and a few hundred picoseconds before the load, where the count is upset; none of them may leave fb without an edge for longer than the longest count. In the table's CI run every count was right and no run stopped, at each corner, in 74 to 93 s a corner. On the cell before the lock-up state was decoded the run from 1111 showed no fb edge at all. ``benches/blocks/div_fmax.sp`` on the new cell (schematic, ``python3 -m clorail.run`` at commit 0dcf81b) counts every N at 1.52, 1.48 and 1.56 times 1.2 times the ring's highest frequency at typ, slow and fast, as before. The divider's decks take KLU at ccf2fde: ``signoff sim signoff/clorail.toml div --corner typ`` took 197.6 s of machine time against 302.7 s without it, one run after the other on the same machine, and printed every figure as the CI run of f534ade did (each deck's waves equal to 1 uV, the same time points).

Control logic (logic)
---------------------

The logic bench runs clorail_ctrl in Icarus with the phase-domain plant on its own time base and a reference that a case can stop, slow, speed up or jitter. Its 30 cases (``doc/ctrl.rst``) include 2 and 100 ps rms of reference jitter for 10 us in lock, the reference 5% above and below 50 MHz, a 1 us dropout in each calibration count, writes of N = 15, 3 and the N that is locked, a ring that never starts, a ring that stops on the tile and a divider that stops with the ring running. Twelve cases judge retargeting: slews up and down on the nominal, slow-like and fast-like plants, a target outside the band, a write, a loss of reference and a change of mode during a ramp, a warm relock, and a stale warm entry whose band no longer reaches the target. In the table's CI run 41 of the 42 cases passed. The slew up on the slow-like plant with the supply unknown is a listed miss: N = 12 needs 0.83 of the span between the end taps there, and with SUPPLY at 0 the logic slews only inside 0.212 to 0.686 of it, the part of the span inside the control window at every supply, so the write is taken as a relock. Two cases added after that run write SUPPLY: the same slew with the range 1.14 to 1.18 V, which slews, and a target above the 1.22 to 1.26 V range's bound, which is taken as a relock; ``signoff sim signoff/clorail.toml logic --corner typ`` at ada9060 gave 0 failures in 44 cases with the same listed miss. Before the repairs of the first 30 cases they gave 67 failed checks.

Closed loop (loop)
------------------

The loop runs at N = 12 in the band of the corner's operating point, from the vc for 600 MHz that two tuning runs in that band give, with pfd_rst held high through a kit buffer and released as clorail_ctrl releases it. The bench fails if up or dn is high before the first edge of either input (both read 0 V there at every corner). It ran in band 1, 0 and 3 at typ, slow and fast, with trim codes 5, 10 and 3 chosen from the pump current it measures at each code.

Sign-off takes the specification's two-run form, because the whole loop on transistors over 105 reference cycles took 2133 to 2393 s a corner in CI. A start run on transistors, with the phase detector held in reset as the logic holds it before acquire, finds the divider's edges. Three runs follow:

- The settling run gives lock_typ, lock and lock_start. It is the whole loop of 105 reference cycles with the reference about 2.5 ns after the divider's first edge, every block extracted but the oscillator, level buffer and divider, which are fitted to this corner's band runs. The pass device and vreg's decoupling stay as extracted, the ring and level buffer load vreg through the line through the band's staircase (as the model bench's regulator deck loads it), an XSPICE oscillator runs at the frequency that the staircase reads at clk_pll for each vreg, and its edges count down in a digital divider whose only analog output is fb. No bridge at 600 MHz sets the time step, so the run took 164 s of user time at typ with steps of at most 100 ps (250 ps took 118 s and moved lock from 58.06 to 56.48 ps, so 100 ps was kept).
- Ten reference cycles on transistors, started in lock once vreg's decoupling has charged: the phase detector is released 5 ns before an fb edge after 100 ns and the reference starts 0.3 ns ahead of that edge, so fb is late by about 0.17 ns at the detector. The bench fails unless every fb period counts 12 clk_pll periods and every cycle whose error exceeds 20 ps has up's pulse longer than dn's when fb is late, and the other way round. power_mw is the supply's average over its last five cycles.
- The phase step on transistors for model_match: the start of the whole run, the reference about 2.5 ns after the divider's first edge, for 40 reference cycles. This holds the response's rise, its zero crossing at about 0.15 us, its overshoot and most of its decay. The model runs the same start with the Kvco, Icp and regulator poles that the bench measured (2316, 1927 and 2370 MHz/V; poles at 69.0, 53.9 and 86.2 MHz), and the two phase-error traces are compared. On the whole run of c30067b at typ the largest difference read 8.794% over the first 20, 30, 40, 50 or all 105 cycles. In the clean-clone ``.ci/run`` of f534ade, whose start run stops a quarter divider period after its edge past 100 ns, the two-run form read lock 57.7, 49.67 and 22.43 ps, lock_start 2628, 2651 and 2613 ps, power 4.298 mW at typ and model_match 8.35, 9.01 and 3.09% at typ, slow and fast, in 1898, 1885 and 1947 s a corner; the shorter start run moved the step's start by a few picoseconds and model_match by up to 0.5 points.

``make loop CORNER=...`` runs the whole loop on transistors from its preset start for 105 reference cycles in place of the first two runs (``CLORAIL_LOOP=whole``), every block extracted, with the decks of the bench before the two-run form. The table gives its figures beside the sign-off form's (``signoff sim signoff/clorail.toml loop`` at each corner). The whole runs are c30067b's bench at typ and ``CLORAIL_LOOP=whole`` of the two-run bench at slow and fast, made before ff234fd was committed with the same decks; the two-run figures are from ff234fd's bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, whole
     - typ, two runs
     - slow, whole
     - slow, two runs
     - fast, whole
     - fast, two runs
   * - lock, ps (largest error over the last 50 cycles)
     - 39.16
     - 58.06
     - 39.35
     - 63.15
     - 36.02
     - 22.68
   * - lock_start, ps
     - 2628
     - 2628
     - 2653
     - 2651
     - 2611
     - 2612
   * - power, mW
     - 4.295
     - 4.298
     - 3.822
     - 3.825
     - 5.339
     - 5.343
   * - model_match, %
     - 8.79
     - 8.79
     - 9.51
     - 9.51
     - 2.99
     - 2.99
   * - first and last error of the run in lock, ps
     -
     - 168, 118
     -
     - 145, 34
     -
     - 181, 84

The fitted loop overshoots less than the transistors (289 against 364 ps at typ, cycle 16 and 15) and decays more slowly through the filter's R C1 tail, so its error at the judged window's start is larger at typ and slow (58.06 against 39.16 ps at typ). At fast the transistor loop ends 20 ps behind its mean and the fitted loop 11 ps, which sets its smaller figure. The model matches the fitted loop better than the transistors, since both take the same band staircase and load line. The mean error over the last 50 cycles was 1.50, -22.20 and -20.31 ps in the whole runs and 27.03, 31.01 and -10.84 ps in the settling runs. The typ whole run is that of c30067b, whose deck the whole form keeps. Before the phase detector's reset was held, its up flip-flop came out of the operating point set at typ and the loop read 442.1 ps and model_match 328.67% (CI run of c14dd50, ``doc/failures.rst``).

With the drawn wire loads (``spice/clorail_wires.spice``), ``make loop`` at 816247e, the three corners side by side, read lock 35.70, 45.05 and 29.71 ps at typ, slow and fast, lock_start 2672, 2719 and 2639 ps, power 4.367, 3.884 and 5.409 mW and model_match 7.82, 8.34 and 2.75%, in 1,973, 1,860 and 2,062 s of user time. The two-run form in the CI run of the same commit read lock 83.63, 82.68 and 34.04 ps. Its settling run takes fb from an ideal output bridge that no wire slows, while the reference's kit buffer now drives 35 fF of drawn wiring in place of the estimated 5 fF, so the fitted loop settles to a larger static error than the transistors (Wiring between blocks). A fitted fb with a real driver is the next change to this bench.

Cold start of the tile top with the logic (cosim)
-------------------------------------------------

``make cosim CORNER=typ`` runs the tile top ``clorail_top`` on transistors, every block extracted, from the logic's reset through band search, gain calibration, the move to the lock voltage and acquire until the tile runs on clk_pll, with ``clorail_ctrl`` co-simulated in Icarus. It is no sign-off row and is not part of ``make check``. Icarus compiles the logic with the wrapper ``rtl/cosim/clorail_ctrl_cosim.sv`` into the run folder (``build/cosim/CORNER/ctrl.vvp``), and ngspice's d_cosim code model runs it through ngspice's Icarus library (``simulation="ivlng"``). d_cosim takes the ports of the top module as one input and one output vector, most significant bit first, so the wrapper carries the reference, the logic's reset, fb and clk_pre in its input and the 22 outputs that drive the top in its output. The bench and a test of ``tests/test_cosim.py`` take both orders from the same list, and the bench fails when ngspice's log holds d_cosim's warning that the widths differ (``doc/failures.rst``).

The reference is 50 MHz with 100 ps edges from 50 ohm, the supply is behind 0.5 ohm and clk_tile carries 200 fF. The logic senses its inputs at half the supply. Its outputs leave 0.3 ns after the edge that sets them (d_cosim's delay, as from the logic's flip-flops) through bridges with 50 ps edges. div_rstb, pfd_rst, mux_rstb, sel and mux_escape reach the top through kit buffers (``sg13g2_buf_1``), as the loop and mux benches drive them, and the codes go straight to the top's ports. The logic's reset is held low for five reference cycles and released at 110 ns, between two edges. The wrapper holds a write of N = 12 on the register bus from the falling edge after the fourth reference edge that follows the release, which leaves N as reset sets it, as in the logic bench's cold_n12 case. The filter (vc and its middle node) and vreg's decoupling start at 0 V by ``.ic``, as at power-up. d_cosim holds every output of the logic low at the operating point, and the outputs take their reset values 0.3 ns into the run, with en low, so the bias and the ring are off until the start step raises en. The deck takes the loop bench's integration (trap, KLU, at most 30 ps a step).

The run stops after a count of reference cycles taken from the logic's package (``cold_start_cycles`` in ``benches/cosim.py``): 5 of reset, 2 for the reset synchroniser, 48 for the start step, 50 for each of the three band search steps and the two calibration counts (the logic bench's cold_n12 case reads 3.0 and 2.0 us for search and calibration), 21 for the move to the lock voltage, 4 of fill and six lock windows of 32 up to sel, two spare windows for an acquire whose first windows do not clear the running total, and one window on clk_pll. That is 618 cycles, 12.365 us from the start. The wrapper writes one line to ``ctrl_events.txt`` in the run folder at every change of the sequencer's state or of an output, and the bench reads the steps from it. It prints the band, trim, tap, the two calibration counts, the lock flag, sel and the error bits at the end, each step's length (start from the release to band search, search, calibration, the move to the lock voltage, and acquire until the tile moves to clk_pll), sel's time from the release, the settling time from acquire's start until clk_pll stays within 0.1% of 600 MHz over fb's periods (ten at least), clk_pll's and clk_tile's frequency over the last window, vc and vreg at the end, and ngspice's wall and machine time with the simulated microseconds per wall hour. It fails unless the logic ends with lock and sel high and no error bit, every step was reached and clk_pll is within 0.1% of 600 MHz. ``figures.txt`` in the run folder repeats what it printed.

The speed was measured on a short run of 100 reference cycles, ``python3 -m benches.cosim --cycles 100 --out build/cosim/typ-short`` at typ with the deck and wrapper of 596beaf, on the shared 8-core machine with a load average near 20. It simulated 2.005 us in 2447 s of wall time and 2346 s of ngspice's machine time (2347 s of user and system time for the whole bench), 2.95 us per wall hour. It wrote 81,717 time points, 24.5 ps a step on average with the step at its 30 ps cap for most of the run, so the time follows the simulated span, about 1,170 s of machine time a simulated microsecond against about 1,000 s for the whole loop on transistors in CI. The run showed the start step as the logic makes it. en rose at 165 ns and the divider's reset was released at 245 ns. vc rose from 0 V to within 5 mV of the middle tap (0.613 V) by 300 ns, vreg rose between 300 and 400 ns, and clk_pll's first edge came at 334.7 ns, 170 ns after en. clk_tile carried the reference from 185.4 ns. Band search began at 1105 ns, 0.995 us after the release, and the first trial, band 3 at the middle tap, ran at 382.82 MHz. The run ended in the first search count with no error bit, and the bench failed it because it ended before lock.

The logic raised mux_escape at 305 ns, eight reference cycles after its reset synchroniser let go, because clk_pre had no edge yet, and dropped it at 425 ns once clk_pre moved. sel was low throughout and clk_tile carried the reference without a break, so the pulse did no harm. It is to be expected in every cold start on transistors, where the ring started 170 ns after en at typ, and the logic bench never shows it, because its plant starts the ring with en.

The whole cold start, ``python3 -m benches.cosim --corner typ`` at 596beaf (``make cosim`` without its pex step, on the extracted netlists of a clean CI run's build), was started at 01:59 UTC on one ngspice thread and writes to ``build/cosim/typ``. It reached the second band search step at 1465 ns after 1684 s of machine time, as the short run had. Band search tried band 3, 1 and 0 at the middle tap and chose band 1, the band of the typ operating point in ``clorail/ring.py``, at 4105 ns, 3.000 us after it began, as long as in the logic bench's cold_n12 case, after 5861 s of machine time. Calibration then began at the low tap. The speed fell from about 1,200 to about 1,770 s of machine time a simulated microsecond as the trials moved to faster bands, so the whole run needs about 19,000 to 20,000 s of machine time, more than the whole check. The run did not end. Its last line in ``ctrl_events.txt`` is the start of calibration at 4105 ns, after 5861 s of machine time and about 1 h 40 min of wall time, and the ngspice process was gone by 04:15 UTC with no ``figures.txt``: it was started from a shell whose processes ended with it. Calibration, the move to the lock voltage and acquire have therefore not been run on transistors with the logic, and no band, trim, lock flag, settling time or final frequency is given here. A run to the end needs about six hours of wall time on one thread, started with ``nohup`` from a shell that stays up that long.

Model (model)
-------------

The model bench measures at its own corner Kvco and f0 in every band, Icp at every trim code, the filter, the PFD's reset pulse and the regulator's poles, and writes the plant's parameters. The bandwidth and peaking rows are read from G/(1+G) for N = 6 to 12, each in the band and trim that the RTL's cold start picks on that plant, and for every slewed state: each N that a calibrated band reaches by slewing, with the trim that the RTL chooses there (20, 12 and 16 states at typ, slow and fast). The relock row runs the RTL with the plant from 300 to 600 MHz: a cold start at 300 MHz, then N = 12, in the run that goes on to the warm relocks. The slew rows start the RTL cold at N = 12 and slew to 10 and back at the reset rate, and print the largest phase error of each ramp (3.72 ns at typ, 18.6% of the reference period). Before the slews the bench writes SUPPLY with the corner's supply range (code 2 at typ, 1 at slow, 3 at fast), as the tile's controller does. In the CI run of 008185a, whose RTL had no SUPPLY register, the write of 12 at slow was taken as a warm relock, because 600 MHz falls at 0.701 of the tap span in band 0, beyond the bound of 0.684 that holds at every supply. With SUPPLY (``signoff sim signoff/clorail.toml model --corner slow`` at ada9060) the slow slews give 0.30% and 4.38 us, with a largest phase error of 3.73 ns, and the slewed states swept are 19, 9 and 16 at typ, slow and fast (13, 5 and 9 in that CI run); bandwidth_high is then 4.29 MHz at slow and 3.61 MHz at fast, peaking 0.93 and 1.32 dB. The warm relock row calibrates 600 and 300 MHz and then relocks between them from the table. The noise runs are made at slow only, where the jitter row is judged. They find the regulator's pass device by its connections (a PMOS from vdd to vreg with its gate on the cell's gate port), so its noise is counted at vreg on the extracted ring as on the schematic. The phase detector's, divider's and level buffer's own jitter is estimated stage by stage along each edge that matters. Every input of a stage is held at the value that the transient gives where the stage's output sits at mid-supply, and the output noise there, integrated from 10 kHz to 100 GHz, is divided by the edge's slope. The estimate is pessimistic, because a stage passes through that point of highest gain in a few picoseconds. The phase detector counts the rising and falling edges of up and dn, the divider the rising edge of fb and the level buffer the rising edge of clk_pll through its osc side (its oscb side, which reaches clk_pll only through the cross-coupled stages, is not counted). The first two enter the model as white phase noise at the reference through N G/(1+G), and the level buffer as white phase noise at the output through 1/(1+G). The CI run's estimate at slow, 9.38 ps, is shared by the filter resistor (6.91 ps, 54%), the regulator (5.54 ps, 35%), the ring (2.09 ps), the pump (1.97 ps), the phase detector (0.99 ps), the divider (0.36 ps) and the level buffer (0.35 ps). The edges' own jitter was 2.21 ps a reference cycle in the phase detector, 0.80 ps in the divider and 1.11 ps in the level buffer. The regulator's share rose from 5.12 ps with the repaired amplifier's wider folding sources (8.91 ps in all in the CI run of c14dd50).

At c30067b ``signoff sim signoff/clorail.toml model`` took 397 s of user and system time at typ and 857 s at slow. Slow takes twice typ because the noise runs are made there alone: run again one by one, its 55 noise decks took 483 s, of which the impulse-sensitivity run took 116 s, the divider's edge run 82 s, the 39 stage runs 206 s, three gain runs 25 s each, the phase detector's and level buffer's edge runs 22 and 16 s, the reset run 10 s and the .noise runs 6 s. The rest is alike at both corners: the band staircase 174 s at typ (eight runs of 265 ns at 30 ps steps in one deck), the phase detector's reset run 25 s, the pump's codes 14 s, the supply check 14 s, the filter 7 s, the regulator runs 1 s, and about 160 s of the RTL in Icarus through cocotb over 26 runs (a cold start 5 to 7 s, the relock 14 s, the slew 13 s, the warm relock 20 s, and nine slewed-state runs at typ). The block runs go one at a time, the noise runs go in a thread beside them from N = 12's calibration on, and the slew, warm relock and two slewed-state runs of the RTL go beside the pushing runs, so at slow two ngspice runs and up to four Icarus runs are busy at once.

At 8dc2cd4 the noise runs take over the gain run that found 600 MHz, which they had run again (25 s). Each stage's threshold is found on a 2 ps sweep first and then swept at 0.25 ps only within 2 ps of it: the 39 stage runs at slow took 152 s against 206 s and gave the same noise in every one, with the threshold the same to 0.03 ps. The divider's edge run takes KLU, and its edge and stage runs took 119 s against 138 s with the divider's edge jitter the same (0.734 ps). On the level buffer's edge run KLU took 20.0 s against 12.8 s and on the phase detector's 21.7 s against 23.0 s, so those keep the default solver, which every .noise run needs. At 84b2d9b one Icarus build serves every RTL run, where the calibrations and the relock had each built their own (0.1 s of user time a build), and N = 12's regulator run is the lock point's when their band and vc agree, as at typ and slow (0.6 s). ``signoff sim signoff/clorail.toml model --corner slow`` at 7d51d07 printed every figure as at c30067b (jitter 9.364 ps, the noise sources to the last digit) in 879 s of user and system time, against 974 s for c30067b in the run just before it on the same machine. At typ, where only the last two levers act, it took 484 s against 488 s with every figure the same.

The band staircase can't be shortened: in the run of c30067b at typ the 0.6 V window's frequency still rose 2.2 to 2.9% from its first half to its second in every band, with vreg 7.5 mV higher. On one band's run KLU took 29.0 s against 30.4 s and moved the edges, so the staircase keeps the default solver. The phase detector's reset run takes its 4 ps print step as its largest step; a longer step moved the reset pulse (``doc/failures.rst``).

A second pass profiled ``signoff sim signoff/clorail.toml model --corner slow --out build/signoff/model0`` at 5879813 under ``/usr/bin/time`` on a quiet machine, with the user and system time of each ngspice and Icarus process read from ``/proc`` while it ran. The bench took 791 s of machine time (776 s user, 15 s system) and 648 s of wall time, and printed every figure as in the CI run of f534ade. Its runs took 741 s of it:

=============================================  =====  =====
Runs at slow                                   count      s
=============================================  =====  =====
band staircase                                     1    134
phase detector's and divider's stage runs         35    150
level buffer's stage runs                          4      6
impulse-sensitivity run                            1    115
divider's edge run                                 1     55
tuning runs for 600 MHz                            2     48
phase detector's edge run                          1     24
level buffer's edge run                            1     15
phase detector's reset runs (model, noise)         2     25
supply check, pump, filter, regulator              4     36
other .noise runs                                  4      5
RTL: seven calibrations                            7     38
RTL: slewed states, slew, warm relock, relock      8     91
=============================================  =====  =====

Four changes leave every figure as it was. The phase detector's reset and edge runs of the noise bench end at 14 ns in place of 15 ns, 0.7 ns after the last stage's hold at slow, and the divider's edge run 13 clock periods after the release in place of 14, 2.2 ns after its last hold. The model's own reset run ends at 27 ns in place of 30 ns, about 1 ns after the second reset pulse has ended at slow. Every row that these runs wrote before their new end is the same, and they lose 7% (noise) and 10% (model) of their time points, about 8 s at slow and 2 s at typ and fast. A stage run now fails when its hold would reach past the end of its edge run. At the four operating points of a stage run (the first point of each sweep, the op and the noise run's own) Newton from the start point failed at slow everywhere but at five of the level buffer's 16, and ngspice went on to gmin stepping, which starts again from zero. The stage decks stop that first attempt at 20 iterations in place of 100 (``itl1=20``), and all 39 stage runs wrote the same noise files byte for byte. Run side by side with the decks of 5879813, the divider's five stage runs took 40 s against 46 s, and the phase detector's 30 took 111 s in both. The warm relock run starts cold at 300 MHz and relocks cold to 600 MHz, which is what the relock run did, so the relock row is read there and the relock run (11 to 14 s of Icarus a corner) is no longer made. On the plants of the CI run of f534ade the warm run gave relock 5.74, 5.600 and 6.400 us at typ, slow and fast, with the band and trim of the relock run at each. ``signoff sim signoff/clorail.toml model --corner slow --out build/signoff/model1`` with the first three changes printed every figure as at 5879813 and wrote the same noise files, in 867 s of machine time on a machine so much busier that the unchanged band staircase took 186 s against 134 s. At 6e6c937, with all four, the same command (``--out build/signoff/model2``) printed every figure as at 5879813, wrote the same noise files and took 767 s of machine time (753 s user, 13 s system) and 630 s of wall time, against 791 s and 648 s, with the staircase at 138 s. At typ and fast, ``signoff sim signoff/clorail.toml model --corner C`` at 5879813 and 6e6c937 side by side took 445 and 429 s and 432 and 409 s of machine time with every figure the same, the relock run having taken 14 and 12 s of the first of each pair.

No change was found that keeps the staircase's waves and saves time. Its operating point takes 0.1 s of a band's 17 s, and saving only the three waves it reads (``.save``) gave the same waves in the same time (17.17 against 17.15 s for band 0). The impulse-sensitivity run is bound by its largest step, a 200th of a period over 415 ns, and the second run for 600 MHz at slow is made because the staircase's fit misses 600 MHz there by more than 0.5% (model_staircase), so both were kept. The noise bench's reset run and its phase detector edge run hold the same circuit but for the loads of ref and fb (35.07 and 29.20 fF), so one run would move the reset pulse. This was not tried. The other RTL runs repeat a cold start too (the slew at N = 12, each slewed-state run at its start, two of them at the same N), but each goes on from its own start, and the calibrations must end before the slewed-state plans exist, so they stay. Two other ways to the operating points of the stage runs moved their noise (``doc/failures.rst``).

Implementation of the control logic (flow)
------------------------------------------

The flow bench takes clorail_ctrl through the kit's OpenROAD flow (``flow/run``) to 7,577 cells on 95,561 um2 (the warm table's 175 flip-flops took it from 4,912 cells on 61,510 um2) and times the routed layout at the slow and fast Liberty in one session, with clk_ref at 20 ns, clk_pre at 2.25 ns and fb at 3.38 ns, the periods of 1.2 times the ring's highest frequency at fast divided by 4 and by 6 (``doc/ctrl.rst``).

The flow runs on 1 thread through detailed routing and fill cells. Its finish stage is not run, because the bench reads nothing that it writes. There the final report extracts the parasitics, analyses IR drop and saves reports and images, and KLayout merges the GDS. The timing session extracts the routed database itself with the platform's OpenRCX rules, which gives the final report's SPEF apart from its date line. No stage writes its metric reports (``SKIP_REPORT_METRICS``), and detailed routing takes the pin access that global routing stored in the database (``-no_pin_access``) in place of computing it again. Global routing derates Metal2 by 0.8 and the other layers by 0.3, so most vertical wires go to Metal4.

Before these changes the bench (``python3 -m benches.flow`` under ``/usr/bin/time`` at c30067b, with ``SIGNOFF_DIR`` pointing at a run folder of its own, on a machine whose 8 cores were shared with other runs) took 1485 s of machine time (1454 s user, 30 s system) and 939 s of wall time, and printed setup_slack_ns 0.3592, hold_slack_ns 0.0889 and no violation. Each step's wall and machine time (user plus system) below comes from the flow's own logs, the sub-steps of routing from the router's, and the timing session's from two runs of it alone on that run's database.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - Stage
     - Step
     - Wall, s
     - Machine, s
   * - synth
     - Yosys canonicalisation, synthesis, database
     - 12.2
     - 10.8
   * - floorplan
     - floorplan, macros, taps, power grid
     - 6.9
     - 6.4
   * - place
     - global placement without and with pins, pin placement
     - 23.8
     - 29.0
   * -
     - resizing, detailed placement
     - 20.2
     - 20.9
   * - cts
     - clock tree, repair after the tree
     - 15.6
     - 17.4
   * - grt
     - pin access
     - 50
     - 79
   * -
     - global routing, repair, antenna check
     - 24
     - 28
   * - route
     - pin access again
     - 49
     - 78
   * -
     - iterations 0, 1 and 2 (2537, 1256 and 1266 violations)
     - 536
     - 947
   * -
     - iterations 3 to 6 (26, 5, 5 and 0 violations)
     - 111
     - 178
   * -
     - track assignment, antenna check, database, fill cells
     - 15
     - 24
   * - finish
     - final report, with extraction, IR drop and images
     - 28.0
     - 30.4
   * -
     - fill copy, GDS merge
     - 3.9
     - 3.7
   * - timing
     - ``flow/report.tcl``
     - 3 to 4
     - 3 to 4

The rest, 29 s, went to the OpenROAD start before every step, make and Python. Each change was measured alone, on the same machine, by the machine time of the part of the flow that it touches. Where two variants were run at the same time, each ran on 1 thread.

.. list-table::
   :header-rows: 1
   :widths: 26 38 12 12 12

   * - Change
     - Run
     - Before, s
     - After, s
     - Figures
   * - finish stage not run, timing session extracts
     - finish stage and old timing session against the new session, twice, on a copy of the c30067b run
     - 45.4, 48.2
     - 5.4, 4.0
     - same SPEF and report
   * - ``SKIP_REPORT_METRICS``
     - synthesis to global routing, both at once
     - 223.8
     - 184.2
     - every stage's database the same
   * - ``-no_pin_access``
     - detailed routing from the c30067b run's global routing, both at once
     - 1353.8
     - 1263.4
     - same routed DEF
   * - Metal2 derated by 0.8
     - whole flow with the three changes above, both at once
     - 1423.3
     - 655.1
     - see below
   * - 1 thread in place of 2
     - whole flow at 9614172, on 2, 1, 2 and 1 threads in turn
     - 721.4, 641.5
     - 644.3, 654.7
     - every stage's database the same

Derating Metal2 is a design change. Detailed routing started with 1235 violations in place of 2537 and ended after four iterations in place of seven, with no violation, in 454 s against 1224 s of the same pair of runs. Worst setup slack at slow moved from 0.3592 to 0.3630 ns and worst hold slack at fast from 0.0889 to 0.0894 ns. At the other corners setup went from 1.5080 to 1.5101 ns at fast and hold from 0.2141 to 0.2117 ns at slow. The cells and their area did not change. Other derates moved hold the other way (``doc/failures.rst``).

With the first four changes the bench (``python3 -m benches.flow`` at 9614172, 2 threads) took 709 s of machine time (680 s user, 29 s system) and 398 s of wall time, and printed setup_slack_ns 0.3630, hold_slack_ns 0.0894, route_violations 0, 7,577 cells and 95,560.8 um2. Detailed routing took 484 s of it (iterations 0 to 3 at 1235, 227, 174 and 0 violations) and global routing 117 s, 91 s of which was pin access.

Every stage gives the same database on 1 and 2 threads, so the thread count changes only the time. On 2 threads the whole flow's machine time spread from 641 to 721 s as the machine's load changed, and on 1 thread from 644 to 655 s, with half the system time (11 to 14 s against 24 to 28 s). The saving is within the spread of the runs on 2 threads, and the wall time grows from about 400 to 650 s, which is still a third of the loop bench's.

At 9ea7e2b, on 1 thread, the bench took 669 s of machine time (657 s user, 12 s system) and 680 s of wall time, against 1485 s at c30067b, and printed the same figures as at 9614172. Detailed routing took 492 s of it, global routing 100 s (81 s of which was pin access), and every other step together 49 s. ``signoff sim signoff/clorail.toml flow --corner typ`` at that commit met logic_setup at 0.363 ns, logic_hold at 0.0894 ns and logic_route at 0.

Check time
----------

In the clean-clone ``.ci/run`` of 407554a on 8 cores (empty HOME, a copy of the lock beside it), with ``make crossings`` running beside it on up to 7 threads for most of the run, ``make check`` took 7233 s of wall time and 40,226 s of machine time (39,929 s user, 297 s system), and all eleven configurations ended SIGNOFF PASS. psr_cancel and psr_fallback now drive the divider and the mux from clk_pll, which makes a run of the regulated ring about 4.7 times as long: they took 2,079 to 2,828 s a bench against 201 to 372 s at 816247e, and they were the last benches of ``signoff/clorail.toml`` to end. The loop bench took 3,928 to 4,072 s a corner and the model bench 1,860 to 3,347 s in the same run, against 1,582 to 1,689 and 582 to 1,278 s at 816247e, so the machine shared with the crossings slowed every bench by about 2.4 times, and the run's wall time does not stand for the check alone. Both targets, 12,000 s of machine time and 30 minutes of wall time, are missed, and ci_time stays on ``signoff/pending``.

In the clean-clone ``.ci/run`` of cfb6081 on 8 cores (empty HOME, a copy of the lock beside it), ``make check`` took 2876 s of wall time and 21,810 s of machine time (21,611 s user, 199 s system), and every figure read as in the run of f534ade. Both targets, 12,000 s of machine time and 30 minutes of wall time, are missed, and ci_time stays on ``signoff/pending``. Bench times in that run, as wall time with up to 17 processes runnable on the 8 cores: loop 1851, 1755 and 1863 s at typ, slow and fast; model 620, 1426 and 687 s; mux 699, 788 and 970 s; psr_cancel 372, 364 and 327 s; psr_fallback 252, 201 and 213 s; vco 372, 435 and 403 s; a psr_mismatch sample 92 to 137 s; pump 133 to 168 s a corner and 42 to 91 s a sample; regstep 119 to 130 s; div 132 to 139 s; mux_cell 170 to 173 s; logic 238 s; flow 1465 s on one thread. In the drawn blocks' configurations: lvlbuf 370 to 391 s, div_fmax 275 to 351 s, a regamp point 65 to 109 s, mux_cell 212 to 221 s, pfd 91 to 100 s, osc 57 to 69 s, cp 55 to 63 s, lf 28 to 30 s and bias 4 to 6 s a corner.

In the clean-clone ``.ci/run`` of 816247e on 8 cores, with the tile top drawn and signed off in its own configuration, the model_top bench and its fault in the loop's and the drawn wire loads in the loop's benches, ``make check`` took 2895 s of wall time and 18,614 s of machine time (18,441 s user, 173 s system), while ``make crossings`` ran beside it on two threads for most of the run. All eleven configurations ended SIGNOFF PASS. The tile top's configuration adds its DRC, LVS, extraction and abstract, the top bench (97, 93 and 101 s at typ, slow and fast) and its layout fault, and the loop's adds model_top (120 s) and the fault that runs it again. Bench times: loop 1656, 1582 and 1689 s at typ, slow and fast; model 582, 1278 and 605 s; mux 696, 670 and 789 s; psr_cancel 372, 354 and 352 s; psr_fallback 325, 273 and 272 s; vco 419, 343 and 371 s; a psr_mismatch sample 106 to 141 s; pump 145 to 183 s a corner and 50 to 83 s a sample; regstep 119 to 157 s; div 120 to 130 s; mux_cell 169 to 171 s; logic 238 s; flow 1386 s. The machine time is 1,000 s under that of 742b929's clean-clone run (19,905 s), within the machine's own spread, and both targets are still missed.

The levers taken between f534ade and cfb6081 were each measured alone at typ, in the sections above: KLU in the divider's decks (302.7 against 197.6 s of machine time for the div bench), KLU in the decks of the mux alone (121.5 against 103.7 s for mux_cell), the shorter runs with clk_pll stopped, the pushing benches' shorter DC and step readings and the model bench's second pass. Scaled to the check's runs (three corners, both mux_cell benches, the faults that run the same benches), they come to about 1,100 s, every figure unchanged. The check's machine time rose by 1,230 s against f534ade all the same, while the benches' wall times summed over the check fell from 26,797 to 25,593 s. The machine's speed moves by more than these levers: the loop bench's held start run at typ, run alone on the idle machine, took 105.5 s of machine time at 20:45 and 96.9 s at 23:05 on the same day, and CI runs of the same work have differed by 14% (``doc/failures.rst``). One run reads the check's machine time to about 10%. The clean-clone ``.ci/run`` of 519d24f, whose code is that of cfb6081 with only documents changed, ran the same work right after it and took 2603 s of wall time and 19,652 s of machine time (19,476 s user, 176 s system), 10% less, with every figure the same.

The rows as they are cannot reach 12,000 s. The machine time of the benches of ``signoff/clorail.toml``, each run alone at this commit or at the one its section names, sums to about 15,000 s: the loop bench about 1,520 s a corner (4,560 s), the twenty psr_mismatch samples 2,230 s, mux 1,780 s, model 1,600 s, psr_cancel and psr_fallback 1,360 s, pump 960 s, flow 670 s, vco 600 s, div 590 s, mux_cell 310 s, regstep 240 s and the logic, filter and pump window benches about 280 s. The nine block configurations (their spec runs, DRC, LVS and extraction) and the faults add about 4,000 s of run time (wall) in CI. Most of what is left is transistor time that the rows require: the loop's phase step of 40 reference cycles for model_match, its ten cycles in lock and its held start, the tile top's runs for mux_pulse (85% of the mux bench, no cut left), and twenty mismatch samples. The levers that remain change what a row simulates (fewer cycles of the phase step, fitted blocks in the tile runs, fewer samples), and each is excluded while every row keeps its corners, samples and runs.

In the clean-clone ``.ci/run`` of f534ade on 8 cores (empty HOME, a copy of the lock beside it), ``make check`` took 3008 s of wall time and 20,580 s of machine time (20,394 s user, 186 s system), against 24,384 s of machine time and 3183 s at c30067b. Both targets, 12,000 s of machine time and 30 minutes of wall time, are missed, and ci_time stays on ``signoff/pending``. Other work ran on the machine during part of that run, so its wall time reads high. Bench times in that run: loop 1898, 1885 and 1947 s at typ, slow and fast; model 727, 1511 and 784 s; mux 795, 701 and 870 s; psr_cancel 550, 477 and 457 s; psr_fallback 392, 334 and 301 s; vco 390, 371 and 529 s; a psr_mismatch sample 98 to 166 s; pump 116 to 128 s a corner and 41 to 54 s a sample; flow 921 s. The levers, each measured alone at one corner in the runs that the sections above name: the loop's two-run form cut its transistor time points from about 78,000 to 45,000 a corner (1,828 against 1,521 s of user time at typ on a busier machine); the mux bench's single first-round run and shorter escape runs about 18%; KLU in the ring runs 2 to 4% of each and the shorter mismatch samples and regulator step about 600 s; the flow stopped after routing, with Metal2 derated in global routing, 55% of the flow bench; the model's and pump's dropped repeats about 270 s. Together they took 3,800 s from the check's machine time.

In the CI run of bed7ee0, with all nine blocks drawn and the ten configurations signed off side by side, ``make check`` took 2482 s on 8 cores, 18,803 s of user and 157 s of system time, within the 45 minutes that bound it. The CI run of ebf5a98, whose code differs only by refactoring and which gave every figure the same, took 2835 s (21,560 s of user time, the loop bench 2133 to 2393 s a corner), over the 45 minutes, so the check sits within the machine's speed spread of its bound; this is open on ``signoff/pending`` (ci_time). The spec check of ``signoff/clorail.toml`` took 2212 s and its faults 190 s, with the loop bench at 1893 to 2047 s a corner, the model bench 473 to 1076 s, the flow bench 1353 s, the mux bench 527 to 615 s, a psr_mismatch sample 95 to 124 s, and the nine block configurations 4 to 268 s of spec each. The drawn blocks' configurations run one after another beside the loop's. At 22ddf24 the mux bench makes three tile runs in place of four and stops its runs of the mux alone at 247 ns in place of 407 ns, with the same figures within their noise. Its user and system time at typ read 600 to 648 s in three runs on this machine against 648 and 861 s for c30067b, about 18% less, and 555 and 683 s at slow and fast (Clock mux in the tile top, above); no CI run has timed it yet. The CI run of 204dae4, before the five new blocks were drawn, had taken 2707 s (20,678 s of user time) with every bench about 10% slower than in the run of 008185a (2407 s); the machine's speed varies by that much from run to run (``doc/failures.rst``). The CI run of 83aa877 had taken 3425 s and 26,166 s of user time: every run of the regulated ring now takes ngspice's default reltol with 30 ps steps in place of 1e-4 and 20 ps, which halves those runs and moves their figures by under 0.5% (``doc/failures.rst``). The loop's rows come first in the limits file, so signoff starts the loop bench at once; the loop bench, 105 reference cycles of the whole loop on transistors, sets the check's floor. Every bench's minutes are at least twice its longest measured time and ``patience = 2`` doubles the tools' own time-outs, so a slower machine is judged by CI's two hours and not by a bench's time-out. The four planted faults of ``signoff/clorail.toml`` were caught (the filter fault by the lf bench, the logic fault by the logic bench, the divider fault, whose terminal gate leaves the lock-up state undecoded, by the div bench, and the mux fault, whose last clk_pll synchroniser stage takes the rising edge, by the mux_cell bench), and the layout faults of the nine drawn blocks by LVS, but clorail_cp's by cp_pair_charge. The divider and mux faults patch the schematic and the drawing alike, and each fault's build draws and extracts only its own block (``make pex CELLS=...``). The configurations are signed off side by side. ``.ci/run`` prints the wall, user and system time of the check and the time of every bench run, and then builds the datasheet from the run.

The levers of ``doc/benches.rst`` for the model and pump benches (sections Model and Pump) leave every figure as it was. They take about 95 s from the model bench at slow, about 1 s at typ and fast, about 120 s from the pump bench's ten samples and 14 to 23 s from each of its nominal runs, so about 270 s from the check's machine time.

The model bench's second pass (section Model) leaves every figure as it was. Reading the relock row from the warm relock run drops one RTL run of 11 to 14 s at each corner (``signoff sim signoff/clorail.toml model --corner C`` at 5879813 and 6e6c937 side by side, 445 against 429 s of machine time at typ and 432 against 409 s at fast). Ending the phase detector's and divider's edge and reset runs after their last read takes 7 to 10% of those runs' time points, about 8 s at slow and 2 s at typ and fast (``signoff sim signoff/clorail.toml model --corner slow`` at 6e6c937, every row before the new ends as at 5879813). Cutting Newton's first attempt to 20 iterations in the stage runs takes about 6 s from the divider's stage runs at slow (their decks of 5879813 and of the change run side by side, 46 against 40 s). At slow the bench took 767 against 791 s (``signoff sim signoff/clorail.toml model --corner slow`` at 6e6c937 and 5879813, one after the other, with the unchanged band staircase at 138 and 134 s), so the pass takes about 55 s from the check's machine time.

The regulated ring's benches were shortened at 96d9ee9 (Tuning and pushing, Regulator): KLU in every ring run, mismatch samples of 783 ns in place of 883 ns, and a regulator step run of 390 ns at 30 ps steps in place of 500 ns at 10 ps. Scaled from the side-by-side runs at typ, that takes about 500 s from the twenty mismatch samples (2,661 s in CI, 19% less), about 100 s from the three regstep runs (79 against 115 s at typ, each run alone) and 2 to 4% from the other ring runs, about 700 s of the check's machine time in all. No CI run of the whole check has been made at 96d9ee9, so the check's time there is not measured.

The regulated ring's pushing benches were shortened again at 24c8fb3 (Tuning and pushing). The DC runs of psr_cancel and psr_fallback read 60 cycles in place of 100, which cut 8% of each bench's time points and took 7.6 s of user and system time from psr_cancel at typ (243.6 against 236.0 s, ``signoff sim signoff/clorail.toml psr_cancel --corner typ`` at 5879813 and 24c8fb3 one after the other) and 15.3 s from psr_fallback at typ (222.1 against 206.8 s, side by side). The psr_mismatch samples read the supply step 50 ns after it in place of 100 ns, which cut 6% of a sample's time points and took 12.7 s from two samples at typ (220.1 against 207.4 s, ``--samples 2 -j 1`` side by side). Scaled to the CI run of f534ade, that is about 200 s from the six psr bench runs and about 170 s from the twenty samples. No CI run of the whole check has been made at 24c8fb3.

The mux bench's two runs of the mux alone with clk_pll stopped, which the mux_cell benches of ``signoff/clorail.toml`` and ``signoff/clorail_mux.toml`` run as well, end at 207 ns in place of 247 ns since f85511d, 16% less of those runs' time (about 8 s a pair at typ on this machine) with every figure as before at typ, slow and fast, so an estimated 70 s of the check, not yet timed in CI (Clock mux in the tile top).

Bias alone (bias)
-----------------

The bias bench runs clorail_bias alone as extracted, each of its three outputs through an ammeter into a copy of its user's input diode with the gates that the diode mirrors into, as drawn in clorail_cp, clorail_regamp and clorail_lvlbuf. One run holds en low with the supply steady and raises it through a kit buffer; the other ramps the supply over 10 us with en tied high. The final current of each output is the mean of the run's last 0.5 us, which must itself be flat to 0.5%, and the figure is the longest time from en's rise or the ramp's end until every output stays within 5% of it. The decks use Gear integration, because trapezoidal steps made the ammeters' currents alternate by 1.6%. ``signoff run signoff/clorail_bias.toml`` at e720b77 gave 0.22, 0.31 and 0.15 us at typ, slow and fast from en, in about 4 s a corner; after the ramp every output was already within 5%.

Phase detector alone (pfd)
--------------------------

The pfd bench runs clorail_pfd alone as extracted in one run of 16 reference cycles at 50 MHz, with fb's offset against ref stepped each cycle through 0, 5, 10, 20, 50, 100, 150 and 200 ps either way. ref and fb come from 50 ohm through kit buffers, and the offset is read at the detector's pins. up, upb, dn and dnb each drive a copy of the pump's switch input as drawn in clorail_cp. The detector's reset is held and released 5 ns before the first edge, as the logic releases it. The figure is the largest deviation of up's high time less dn's from the offset plus that difference at zero offset. ``signoff run signoff/clorail_pfd.toml`` at b851417 gave 2.93, 4.21 and 3.05 ps at typ, slow and fast in 42 to 49 s a corner; the deviation is a gain about 1.7% above unity, from clock-to-Q delays that move by up to 2.2 ps between zero and 200 ps of offset, and there is no dead zone near zero.

Level buffer on the ring (lvlbuf)
---------------------------------

The lvlbuf bench drives clorail_lvlbuf from the regulated ring, every block as extracted, at the band and vc for 300 and 600 MHz from the tables in ``clorail/ring.py`` (``tools/operating_points.py``, with ``--target 300`` for the lower table), and fails when either point is more than 2% off. clk_pll drives clorail_div at N = 6 and 12 and clorail_mux selecting clk_pll, as the loop top and the tile top place them, with both resets held and released through kit buffers. Each run settles for 70 ns and reads 40 ns, and the figure is clk_pll's shorter pulse as a share of its period. ``signoff run signoff/clorail_lvlbuf.toml`` at c4d9278, with the bias, divider and mux from their schematics, gave 47.76, 48.14 and 46.22% at typ, slow and fast, in 144 to 158 s a corner; the divider's and mux's 14 flip-flops take most of that time. The runs take KLU from ``RING_OPTIONS``, as they did before from an option of their own. At typ the decks of c30067b and 46c5265 wrote the same waves, so the bench was not run again at slow and fast. Running both points in one transient would save 30 ns of 220 but moves the 600 MHz point (``doc/failures.rst``).

Divider's highest clock (div, signoff/clorail_div.toml)
--------------------------------------------------------

The div_fmax bench measures the regulated ring's highest frequency, in its fastest band at the top of the control window, and then clocks clorail_div as extracted through the level buffer from two sources shaped as the ring's taps. n changes in the middle of each count, so that every N from 6 to 12 takes exactly one count, and clk_pre must divide by 4. The clock is searched by halves in three runs from 1.5 times the ring's highest frequency, in steps of 0.25, and the figure is the highest clock at which every count was right, over the ring's frequency. ``signoff run signoff/clorail_div.toml`` at ae1a622, with the bias and level buffer from their schematics, gave 1.75, 1.625 and 1.875 at typ, slow and fast (the last the top of the search), in 163 to 180 s a corner; at the first failing clock N = 12 was counted as 6. The ring's run takes KLU from ``RING_OPTIONS``. At 46c5265 it read 1034.2, 755.18 and 1417.8 MHz at typ, slow and fast, and the bench gave the same ratios; the three runs of the divider are its own, and each runs a different clock.

Behavioural model of the tile top (model_top)
---------------------------------------------

``rtl/model/clorail_top_model.sv`` is the tile's behavioural view of clorail_top, a frequency plant that follows the logic bench's phase-domain plant (``clorail/plant.py``). Each band's frequency is read from the band table by linear interpolation in the regulator's output and extended linearly beyond the table's ends, never below zero. The preset taps drive both filter nodes through the preset resistor, so a move of the tap settles as in the plant. The pump's current is set by the trim code and fades out over its last 0.1 V of compliance, and hold replaces it with the leakage. The phase detector's up and down pulses end together a reset delay after both are high, and the filter, the preset and the regulator's poles are integrated by a fourth-order Runge-Kutta step of 0.25 ns between events. clk_pll's edges fall on the phase's half cycles to 1 ps, the divider loads n one ring cycle after fb rises, and clk_pre is clk_pll divided by 4. The clock mux is the schematic's: two synchroniser stages a side, the second on the falling edge, with the requests crossed and escape clearing the clk_pll side. The model starts from a discharged filter with the ring stopped. Synthesis tools, where ``SYNTHESIS`` is defined, read its ports alone. Its port list is ``rtl/model/clorail_top_ports.svh``, in the order of the ``.subckt`` line of ``spice/clorail_top.spice``, and its parameters are ``rtl/model/clorail_top_params.svh``, which ``python3 -m benches.ctrl_tb.model_params`` writes from ``tests/cases/plant_nominal.toml``. It compiles in Icarus, passes ``verilator --lint-only --timing`` and is read by Yosys's ``read_slang`` (tests/test_model_top.py).

The model_top bench runs eight cases of the logic bench twice on the same sequence of writes and reference events: clorail_ctrl with the phase-domain plant, and clorail_ctrl with the model, whose parameters are written from the case's plant file into the run folder. The cases are cold starts at N = 12 and 6, the failed calibration on the half-speed plant (miss), a dead ring, a relock from 300 to 600 MHz (retarget without the relock back), the slew from 10 to 12, the warm relocks after both N were calibrated (model_warm) and a loss of reference in lock. The bench compares the sequences of values of sel, lock and the error flags, the time of each change, and every band search and calibration window's state, band and clk_pre count. Two changes within one lock window of 32 reference cycles, and two counts within 1, are the same, because the model and the plant start from different ring phases and lock is judged on whole windows. Each difference is printed, and model_differences counts them. The bench also prints tile_pulse_pct, the shortest clk_tile pulse of a model run that spans a move of either enable of the mux, as a share of the faster clock's last period. A run that does not finish fails the bench.

``python3 -m benches.model_top`` at 83ba565 (2 jobs) gave model_differences 0 over the eight cases and their 60 count windows, with every check of the cases met in the model runs as well, and tile_pulse_pct 50.00 (in the dead-ring case), in 88 s of wall time and 150 s of machine time. The planted slip ``tests/faults/model_bands_reversed.patch`` reads the band table in reverse: on the cold start at N = 12 alone the bench found 8 differences (sel and lock never rose, error[4] was set, and all five windows counted 5 to 69 fewer edges). The bench and its row model_differences are in signoff/clorail.toml beside the logic bench, since the bench simulates no circuit of clorail_top, and an analog configuration judges only benches that read the circuit's netlist. ``signoff sim signoff/clorail.toml model_top --corner typ`` on the merged work gave model_differences 0 and tile_pulse_pct 50 in 160 s of machine time.

Tile top (top, signoff/clorail_top.toml)
----------------------------------------

The top bench runs the drawn top extracted whole with the loop held off, as clorail_ctrl holds it in reset: en and preset low, hold and pfd_rst high, the divider in reset, sel and mux_escape low, and band 3, trim 8, N = 12 and tap 1 from the reset values of ``rtl/clorail_ctrl_pkg.sv``, each tied to a kit tie cell. mux_rstb is released through a kit buffer 0.3 ns after the second reference edge, where the reference domain's reset synchroniser lets go. A 50 MHz reference of 50% duty with 100 ps edges drives ref_in from 50 ohm, and clk_tile carries 200 fF. The run ends 2 ns after the seventh reference edge. Every pulse of clk_tile after mux_rstb's release is judged, and the bench fails if clk_tile's period is more than 2% from the reference's, if clk_pll moves after the release or if a wave is missing or garbled. The delay is read from ref_in to clk_tile at half swing and the slew from 20 to 80%, as the kit's Liberty reads them. A second run, beside the first, moves each input in turn from its held level and back with 50 ps ramps, the reference first and sel and mux_rstb last, and takes each input's capacitance as the larger charge of its two moves over 0.6 ns, over the swing.

``signoff sim signoff/clorail_top.toml top --corner C`` at 34bdd40 printed:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ
     - slow
     - fast
   * - ref_pulse_pct, %
     - 49.90
     - 49.87
     - 49.94
   * - delay_rise_ns and delay_fall_ns
     - 0.375, 0.355
     - 0.528, 0.502
     - 0.271, 0.259
   * - slew_rise_ps and slew_fall_ps
     - 69.7, 53.8
     - 107.8, 83.9
     - 44.3, 37.3
   * - input capacitance, fF
     - 9.5 (sel) to 170.5 (band[2])
     - 9.3 to 162.2
     - 9.7 to 180.1
   * - machine time, s
     - 117.4
     - 111.3
     - 116.6

The same decks on the first drawing (1897314) took 100.0 to 129.3 s a corner as the machine's load varied, so the bench adds about 350 s to the check's machine time. The reference run takes ``trtol=1`` at 100 ps largest steps and the capacitance run 20 ps steps (``doc/failures.rst``). The inputs that reach the ring's band switches and the bias (band, en) carry the most, and the logic's other inputs 9 to 62 fF, most of it their wires across the drawn top.

``make liberty`` writes ``views/clorail_top_slow.lib`` and ``views/clorail_top_fast.lib`` from the slow and fast runs with ``tools/views.py``, and ``views/clorail_top.sdc`` beside them. The logic's inputs are checked against ref_in at the logic's own port budget of ``flow/clorail_ctrl.sdc`` (4.0 ns setup, 0.0 ns hold), which the routed logic meets in the flow's report (the flow bench at typ on the logic of 1b810b6, which drives mux_rstb: 0.353 and 1.505 ns of setup and 0.262 and 0.110 ns of hold slack at slow and fast). The committed views were written by ``tools/views.py liberty`` and ``tools/views.py lef`` from the runs above, the steps of ``make liberty`` and ``make lef`` after their simulations and drawing. The SDC makes clk_pll, clk_pre and fb clocks of their own at the periods that ``flow/clorail_ctrl.sdc`` times them at, and clk_tile two physically exclusive clocks: the reference through the measured arc, and clk_pll at 600 MHz with 115 ps of setup uncertainty, 1% of its period for slew_overshoot and seven times the jitter row's 14 ps. ``tests/test_views.py`` reads both libraries with the SDC in OpenSTA on a one-instance netlist and fails on any warning or error. ``make lef`` writes ``views/clorail_top.lef`` from the drawing, and ``signoff run signoff/clorail_top.toml --only lef`` at 34bdd40 passed its three items (size 562 by 421.5 um, 29 pins, no metal outside a PIN or OBS).
