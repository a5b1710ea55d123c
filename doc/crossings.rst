Crossings
=========

Sign-off runs three corners, and in each of them the passives and the supply move with the
transistors: slow process at 1.14 V and 125 C with high resistors and capacitors (wcs), fast
process at 1.26 V and -40 C with low ones (bcs). The specification's ranges of supply, temperature
and process also allow the crossings below, and each block's shortest deck is run once at every
one of them by ``make crossings`` (``tools/crossings.py``). Every deck takes each drawn block
(each ``layout/clorail_*.py`` but the tile top's, which is no block of these decks) from its
extracted netlist (``build/extracted/CELL.merged.spice``, made by ``make pex``) in place of its
schematic. The script fails when an extracted netlist is missing, and a run fails on ngspice's warning of an ``.ic`` or ``.nodeset`` on a node that does
not exist.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - slow_bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - fast_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs

The decks run side by side, three at a time unless ``CROSSINGS_JOBS`` (or ``--jobs``) sets
another count, each ngspice on one thread and each in its own run folder, the longest first.
``tools/crossings.py --block regulator psr`` reruns some lines, and every line can be rerun so.
``tools/crossings.py --deck benches/blocks/NAME.sp --crossing slow_cold --param vc_set=0.5`` runs
any plain deck at one crossing with the drawn blocks and prints its figures. ``python3 -m
clorail.run DECK --corner slow --passives bcs`` runs a plain deck on the schematic netlists alone.
Each run leaves its decks, logs and ``result.json`` in ``build/crossings/CROSSING/DECK/``, which is
emptied when the run starts, and the table of every stored result in
``build/crossings/table.rst``. The target exits non-zero when a deck fails to run or misses its
target.

Targets
-------

Each block is held to its own target, which comes from the plan's operating point or from the
row that the block serves.

.. list-table::
   :header-rows: 1

   * - Cell
     - Deck
     - Target
   * - clorail_bias
     - ``bias_startup``
     - ib_cp reaches 5 uA within 1 us of the end of a 1 us supply ramp, restarts within 1 us of
       en and settles above 5 uA
   * - clorail_pfd
     - ``pfd_timing``
     - a 1 ns lead or lag gives an up or down pulse 1 ns +-50 ps longer than the other, and at
       equal phase both pulses last at least 200 ps and agree within 5 ps
   * - clorail_cp
     - ``cp_current``
     - up and down currents within 10% of each other at every code and at vc 0.55, 0.65 and
       0.75 V (nominal devices), each within 5% of its value at 0.65 V, and code 0 below code 8
       below code 15
   * - clorail_lf
     - ``lf_preset``
     - lowest preset at most 0.55 V and highest at least 0.75 V, and a move across the window
       settled to 1 mV within 350 ns
   * - clorail_regamp
     - ``regamp_loop``
     - in each mode (ff_en high and low), phase margin at least 60 degrees, DC loop gain at least
       40 dB, closed-loop bandwidth at least 50 MHz and output noise at most 15 nV/rtHz above
       1 MHz
   * - clorail_regamp and clorail_osc
     - ``psr_cancel``
     - supply pushing at 600 MHz at most 40 MHz/V from DC to 4 MHz with cancellation on
   * - clorail_osc
     - ``osc_outputs``
     - osc and oscb run, each with a duty cycle of 45 to 55%
   * - clorail_osc
     - vco sweep
     - the vco bench's rows: lowest frequency at most 300 MHz, highest at least 600 MHz and
       adjacent bands overlapping by 3%, between the presets clipped to 0.55 to 0.75 V, from the
       8 bands at vc 0.55, 0.65 and 0.75 V (``clorail.ring.sweep`` with the regulator, bias and
       level buffer)
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - both pulses of clk_pll at least 45% of the period at vreg 0.73 to 1.0 V and 300 to 820 MHz
   * - clorail_div
     - ``div_count``
     - N = 6, 7, 11 and 12 count exactly at 600 to 1200 MHz
   * - clorail_div
     - ``div_fmax``
     - N = 6, 7, 11 and 12 and the prescaler count exactly up to 1.2 times the ring's highest
       frequency at the same corner, which band search can reach

The regulator's, ring's and level buffer's decks take their bias from the bias cell (ib_reg or
ib_buf, with the other outputs sunk in NMOS diodes), so each runs at the bias cell's own current
for the crossing, 6.5 to 16.9 uA.

The regulator's line first finds the ring's 600 MHz point at the crossing by band search, as the
control logic runs it (``clorail.ring.search_band``), and fails when the ring is more than 2% off
600 MHz there. Two runs of the ring at vc 10 mV either side of that point, each read over 36
cycles after vreg has settled for 100 ns, give the pass device's current against vreg, and so
the ring's average load as a resistance to an open-circuit voltage (``load_line`` of
``benches/model.py``). The loop bench's tuning staircase, which reads each step 25 ns after it,
put the ring at 580.9 MHz at the band search's vc at slow_bcs (3.2% low), so it is not used. ``benches/blocks/regamp_loop.sp`` then runs the
amplifier with that load on the extracted clorail_osc's pass device and decoupling, and cuts the
loop between the amplifier's output and the pass device's gate for ac only. The loop gain is
Middlebrook's double injection, with the two runs and their reading taken from
``benches/regamp.py`` (``injection_runs``, ``read_injection`` and ``loop_margins``). The DC loop
gain is read at 1 kHz, and the closed-loop bandwidth is the last frequency at which vreg/vc falls
3 dB under its value there. The deck is completed by the script, so it can't run alone.

The psr line runs the psr bench (``benches/psr.py cancel``) as signoff runs it, with the crossing's
models and the drawn blocks given through signoff's variables (``SIGNOFF_HEADER``,
``SIGNOFF_NETLIST``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``). The bench reads its band and vc from the
table of ``clorail/ring.py`` by corner name, which is the sign-off corner's point and not the
crossing's, so the script finds the crossing's point by band search first and puts it in that
table for the bench's run. The bench itself checks that the ring runs within 2% of 600 MHz.

Results
-------

The table is the one that ``tools/crossings.py`` writes, with every block extracted. Each line
names its run folder, the commit of the cells and decks it ran and the blocks it took from their
extraction. Every line is from ``tools/crossings.py --jobs 7`` at 0c78e91 (40 lines in 9,088 s), which ran
beside a clean-clone CI run. For part of that time the lines other than psr were paused or ran at
a lower share of the machine, so the seconds are wall time with the pauses and the sharing in
them, not a deck's own time.

Three of the regulator's lines miss the closed-loop bandwidth of at least 50 MHz in both modes:
45.4 MHz at slow_cold, 49.4 MHz at fast_hot and 38.6 MHz at slow_bcs (58.0 MHz at fast_wcs), with
the upper feedforward capacitor and the 5.3 pF lead capacitor, against 42.8, 47.5 and 37.7 MHz
before them (785ca18) and 57.9, 51.9 and 77.7 MHz on the amplifier before its repair, which missed
at fast_wcs instead (43.6 MHz).
Runs on the extracted amplifier at 3b031f0, with devices swapped in a scratch copy of its netlist
and the deck completed by the script's own functions at each crossing's ring load, took the
repair apart. Above the output pole (5.1 to 7.4 MHz) and the lag zero, the amplifier's gain is the
input pair's gm times MLAG's resistance, so the crossover follows MLAG (30/1 on pb2, 1.12 to
1.31 kOhm). With the old PMOS stack and the present MLAG the closed loop read 40.5, 42.2, 35.6 and
50.3 MHz at slow_cold, fast_hot, slow_bcs and fast_wcs, and with the old MLAG alone 54.1, 57.2,
73.2 and 40.2 MHz. The PMOS stack changed the DC loop gain only (33.8 dB at fast_hot with the old
stack). The loop crosses about 1.6 times higher at fast_wcs than at slow_bcs, so MLAG's width
alone can't give 50 MHz at slow_bcs and keep 60 degrees at fast_wcs. MLAG 21/1 with a 35 um lead
capacitor gave 53.7 to 91.5 MHz at the four crossings, but the least regamp_margin fell to 61.56
degrees and regulator_step at fast rose to 8.36%, and it was not taken. The miss is open on
``signoff/pending`` (``regulator_bandwidth``). Every phase margin is at least 63.4 degrees and
every DC loop gain at least 51.4 dB, against 60 degrees and 40 dB. psr_cancel reads 14.66 MHz/V
at slow_cold, 8.93 at fast_hot, 13.00 at slow_bcs and 17.37 at fast_wcs against 40, each set by
the 4 MHz tone, with the drawn wiring, the idle pump and clk_pll on the divider and the mux. The
same bench on the regulator without the upper feedforward capacitor read 55.66 MHz/V at slow_cold
(``doc/failures.rst``, Supply pushing at the crossings). The PLL's bandwidth and peaking rows take
the regulator's poles as the model bench measures them at each corner, so they include this
response. Every other line met its target.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bench
     - Crossing
     - Figure
     - Target
     - Seconds
     - Run
   * - clorail_bias
     - ``bias_startup``
     - slow_cold
     - 5 uA at 0.97 us of a 1 us ramp, restart 0.14 us, ib_cp 6.48 uA
     - pass
     - 2
     - ``build/crossings/slow_cold/bias_startup`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_bias
     - ``bias_startup``
     - fast_hot
     - 5 uA at 0.67 us of a 1 us ramp, restart 0.04 us, ib_cp 16.93 uA
     - pass
     - 3
     - ``build/crossings/fast_hot/bias_startup`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_bias
     - ``bias_startup``
     - slow_bcs
     - 5 uA at 0.82 us of a 1 us ramp, restart 0.09 us, ib_cp 16.36 uA
     - pass
     - 2
     - ``build/crossings/slow_bcs/bias_startup`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_bias
     - ``bias_startup``
     - fast_wcs
     - 5 uA at 0.77 us of a 1 us ramp, restart 0.04 us, ib_cp 7.22 uA
     - pass
     - 2
     - ``build/crossings/fast_wcs/bias_startup`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_pfd
     - ``pfd_timing``
     - slow_cold
     - 1 ns lead gives 1006 ps up, 1 ns lag 1001 ps down, equal phase 651 and 650 ps
     - pass
     - 4686
     - ``build/crossings/slow_cold/pfd_timing`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_pfd
     - ``pfd_timing``
     - fast_hot
     - 1 ns lead gives 1004 ps up, 1 ns lag 1001 ps down, equal phase 430 and 429 ps
     - pass
     - 4011
     - ``build/crossings/fast_hot/pfd_timing`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_pfd
     - ``pfd_timing``
     - slow_bcs
     - 1 ns lead gives 1006 ps up, 1 ns lag 1001 ps down, equal phase 672 and 672 ps
     - pass
     - 3900
     - ``build/crossings/slow_bcs/pfd_timing`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_pfd
     - ``pfd_timing``
     - fast_wcs
     - 1 ns lead gives 1003 ps up, 1 ns lag 1001 ps down, equal phase 333 and 333 ps
     - pass
     - 3510
     - ``build/crossings/fast_wcs/pfd_timing`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_cp
     - ``cp_current``
     - slow_cold
     - code 8 10.82 uA (code 0 4.97, code 15 15.85), worst mismatch 1.35%, worst change at 0.55 and 0.75 V 0.44%, Icp R/vdd 0.0672
     - pass
     - 38
     - ``build/crossings/slow_cold/cp_current`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_cp
     - ``cp_current``
     - fast_hot
     - code 8 13.38 uA (code 0 6.19, code 15 19.49), worst mismatch 2.46%, worst change at 0.55 and 0.75 V 1.22%, Icp R/vdd 0.0701
     - pass
     - 32
     - ``build/crossings/fast_hot/cp_current`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_cp
     - ``cp_current``
     - slow_bcs
     - code 8 13.06 uA (code 0 6.03, code 15 18.79), worst mismatch 2.38%, worst change at 0.55 and 0.75 V 1.21%, Icp R/vdd 0.0685
     - pass
     - 26
     - ``build/crossings/slow_bcs/cp_current`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_cp
     - ``cp_current``
     - fast_wcs
     - code 8 12.43 uA (code 0 5.75, code 15 18.19), worst mismatch 4.17%, worst change at 0.55 and 0.75 V 1.24%, Icp R/vdd 0.0699
     - pass
     - 33
     - ``build/crossings/fast_wcs/cp_current`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lf
     - ``lf_preset``
     - slow_cold
     - presets 491 to 761 mV, settling 217 ns up and 294 ns down
     - pass
     - 95
     - ``build/crossings/slow_cold/lf_preset`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lf
     - ``lf_preset``
     - fast_hot
     - presets 501 to 768 mV, settling 117 ns up and 130 ns down
     - pass
     - 55
     - ``build/crossings/fast_hot/lf_preset`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lf
     - ``lf_preset``
     - slow_bcs
     - presets 491 to 752 mV, settling 142 ns up and 158 ns down
     - pass
     - 57
     - ``build/crossings/slow_bcs/lf_preset`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lf
     - ``lf_preset``
     - fast_wcs
     - presets 550 to 855 mV, settling 160 ns up and 181 ns down
     - pass
     - 59
     - ``build/crossings/fast_wcs/lf_preset`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp
     - ``regamp_loop``
     - slow_cold
     - cancel 67.7 degrees, DC loop gain 62.2 dB, closed loop 45.4 MHz, noise 10.8 nV/rtHz above 1 MHz; fallback 67.4 degrees, DC loop gain 62.2 dB, closed loop 45.9 MHz, noise 10.8 nV/rtHz above 1 MHz; ib 6.49 uA, band 0 at vc 0.651 V, load 119.5 Ohm to 0.648 V
     - FAIL
     - 170
     - ``build/crossings/slow_cold/regamp_loop`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp
     - ``regamp_loop``
     - fast_hot
     - cancel 64.5 degrees, DC loop gain 51.4 dB, closed loop 49.4 MHz, noise 13.7 nV/rtHz above 1 MHz; fallback 64.5 degrees, DC loop gain 51.4 dB, closed loop 49.4 MHz, noise 13.7 nV/rtHz above 1 MHz; ib 16.99 uA, band 3 at vc 0.667 V, load 114.1 Ohm to 0.564 V
     - FAIL
     - 318
     - ``build/crossings/fast_hot/regamp_loop`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp
     - ``regamp_loop``
     - slow_bcs
     - cancel 63.6 degrees, DC loop gain 55.3 dB, closed loop 38.6 MHz, noise 14.4 nV/rtHz above 1 MHz; fallback 63.4 degrees, DC loop gain 55.3 dB, closed loop 38.8 MHz, noise 14.4 nV/rtHz above 1 MHz; ib 16.43 uA, band 0 at vc 0.639 V, load 161.1 Ohm to 0.586 V
     - FAIL
     - 336
     - ``build/crossings/slow_bcs/regamp_loop`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp
     - ``regamp_loop``
     - fast_wcs
     - cancel 66.1 degrees, DC loop gain 61.3 dB, closed loop 58.0 MHz, noise 10.3 nV/rtHz above 1 MHz; fallback 66.0 degrees, DC loop gain 61.3 dB, closed loop 58.2 MHz, noise 10.3 nV/rtHz above 1 MHz; ib 7.24 uA, band 2 at vc 0.633 V, load 94.2 Ohm to 0.596 V
     - pass
     - 254
     - ``build/crossings/fast_wcs/regamp_loop`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - ``osc_outputs``
     - slow_cold
     - 469.0 MHz in band 1 at vc 0.646 V, duty 49.2% and 49.0%
     - pass
     - 29
     - ``build/crossings/slow_cold/osc_outputs`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - ``osc_outputs``
     - fast_hot
     - 767.0 MHz in band 1 at vc 0.646 V, duty 50.0% and 48.4%
     - pass
     - 26
     - ``build/crossings/fast_hot/osc_outputs`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - ``osc_outputs``
     - slow_bcs
     - 505.2 MHz in band 1 at vc 0.646 V, duty 48.4% and 49.5%
     - pass
     - 30
     - ``build/crossings/slow_bcs/osc_outputs`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - ``osc_outputs``
     - fast_wcs
     - 755.4 MHz in band 1 at vc 0.646 V, duty 51.4% and 46.9%
     - pass
     - 29
     - ``build/crossings/fast_wcs/osc_outputs`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - slow_cold
     - shortest pulse 48.7% (duty_high_pct_vreg850_mhz600)
     - pass
     - 2308
     - ``build/crossings/slow_cold/lvlbuf_duty`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - fast_hot
     - shortest pulse 49.3% (duty_high_pct_vreg730_mhz820)
     - pass
     - 712
     - ``build/crossings/fast_hot/lvlbuf_duty`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - slow_bcs
     - shortest pulse 48.8% (duty_high_pct_vreg730_mhz600)
     - pass
     - 704
     - ``build/crossings/slow_bcs/lvlbuf_duty`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - fast_wcs
     - shortest pulse 49.1% (duty_high_pct_vreg730_mhz820)
     - pass
     - 722
     - ``build/crossings/fast_wcs/lvlbuf_duty`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_div
     - ``div_count``
     - slow_cold
     - every N counts at 600 to 1200 MHz
     - pass
     - 1522
     - ``build/crossings/slow_cold/div_count`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_div
     - ``div_count``
     - fast_hot
     - every N counts at 600 to 1200 MHz
     - pass
     - 1436
     - ``build/crossings/fast_hot/div_count`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_div
     - ``div_count``
     - slow_bcs
     - every N counts at 600 to 1200 MHz
     - pass
     - 1486
     - ``build/crossings/slow_bcs/div_count`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_div
     - ``div_count``
     - fast_wcs
     - every N counts at 600 to 1200 MHz
     - pass
     - 6131
     - ``build/crossings/fast_wcs/div_count`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - vco sweep
     - slow_cold
     - 115.6 to 889.9 MHz, least overlap 121.5%, over vc 0.550 to 0.750 V
     - pass
     - 833
     - ``build/crossings/slow_cold/vco`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - vco sweep
     - fast_hot
     - 274.7 to 1169.5 MHz, least overlap 42.0%, over vc 0.550 to 0.750 V
     - pass
     - 2597
     - ``build/crossings/fast_hot/vco`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - vco sweep
     - slow_bcs
     - 160.0 to 837.1 MHz, least overlap 67.1%, over vc 0.550 to 0.750 V
     - pass
     - 4461
     - ``build/crossings/slow_bcs/vco`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_osc
     - vco sweep
     - fast_wcs
     - 223.3 to 1286.4 MHz, least overlap 72.6%, over vc 0.550 to 0.750 V
     - pass
     - 4236
     - ``build/crossings/fast_wcs/vco`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp and clorail_osc
     - ``psr_cancel``
     - slow_cold
     - worst 14.66 MHz/V (DC -7.37, 3 MHz 9.13, 4 MHz 14.66) at 596.0 MHz in band 0 at vc 0.651 V
     - pass
     - 3325
     - ``build/crossings/slow_cold/psr_cancel`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp and clorail_osc
     - ``psr_cancel``
     - fast_hot
     - worst 8.93 MHz/V (DC -4.22, 3 MHz 6.74, 4 MHz 8.93) at 600.2 MHz in band 3 at vc 0.667 V
     - pass
     - 3536
     - ``build/crossings/fast_hot/psr_cancel`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp and clorail_osc
     - ``psr_cancel``
     - slow_bcs
     - worst 13.00 MHz/V (DC 3.77, 3 MHz 11.21, 4 MHz 13.00) at 598.5 MHz in band 0 at vc 0.639 V
     - pass
     - 3279
     - ``build/crossings/slow_bcs/psr_cancel`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp
   * - clorail_regamp and clorail_osc
     - ``psr_cancel``
     - fast_wcs
     - worst 17.37 MHz/V (DC -5.84, 3 MHz 12.41, 4 MHz 17.37) at 598.6 MHz in band 2 at vc 0.633 V
     - pass
     - 3665
     - ``build/crossings/fast_wcs/psr_cancel`` at 0c78e91, extracted clorail_bias, clorail_cp, clorail_div, clorail_lf, clorail_lvlbuf, clorail_mux, clorail_osc, clorail_pfd, clorail_regamp

Divider at band search's highest frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``div_fmax`` finds by bisection the highest clock that each N and the prescaler count exactly,
between 500 and 3500 MHz in steps of 12 MHz. Each trial takes three whole periods of fb after the
divider's synchronised release, and three of clk_pre after two to settle. The ring's highest
frequency is that of the extracted ring at typ, slow and fast (the vco bench of the sign-off), and
1358 MHz at the two fast crossings. The cells are those of commit 0038efd, with rstb released
through two flip-flops on clk and the prescaler by 4, and the deck is that of 413f8b8. The
divider's figure is the lowest over N, which was N = 12 everywhere.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Divider, MHz
     - Prescaler, MHz
     - Needed, MHz
     - Target
     - Run
   * - typ
     - 1953
     - 3125
     - 1288 (1.2 × 1073)
     - pass
     - ``build/runs/div_fmax-typ``
   * - slow
     - 1379
     - 2199
     - 933 (1.2 × 778)
     - pass
     - ``build/runs/div_fmax-slow``
   * - fast
     - 2773
     - 3488 or more
     - 1772 (1.2 × 1477)
     - pass
     - ``build/runs/div_fmax-fast``
   * - fast_hot
     - 2199
     - 3453
     - 1630 (1.2 × 1358)
     - pass
     - ``build/runs/div_fmax-fast-v1.14-t125-bcs``
   * - fast_wcs
     - 2750
     - 3488 or more
     - 1630 (1.2 × 1358)
     - pass
     - ``build/runs/div_fmax-fast-wcs``

A prescaler figure of 3488 MHz is the last step below the deck's upper bound. The slow corner has
the least margin, 1.48 times what band search needs.

The divider's terminal gate was later changed to leave q3 out, so that its lock-up state loads
too, and ``div_fmax`` was made to bisect every N from 6 to 12. On that cell (commit 0dcf81b) it gave
the same N = 12 figures at typ, slow and fast (1953, 1379 and 2773 MHz, prescaler 3125, 2199 and
3488 MHz or more), with N = 6 to 11 faster. The two fast crossings were not run again on it.

Findings
--------

Regulator margin at slow_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator's line at slow_bcs reads 60.8 degrees in both modes, where the review of the drawn
core read 54.7 degrees by double injection at the same point. The difference is in what the loop
drives, not in the method. The deck of commit fea0015 was completed by the script's own functions
at slow_bcs and run three more times, with the results not kept:

.. list-table::
   :header-rows: 1

   * - Pass device and decoupling
     - Ring's load
     - Phase margin, degrees
     - Crossover, MHz
     - DC loop gain, dB
   * - extracted clorail_osc (one merged decoupling device and 4.1 pF of wiring on vreg)
     - found at slow_bcs: vc 0.629 V, 165.4 Ohm to 0.579 V
     - 60.86
     - 52.8
     - 45.5
   * - schematic clorail_osc (nine decoupling rows)
     - found at slow_bcs
     - 57.99
     - 50.6
     - 45.5
   * - extracted clorail_osc
     - the slow corner's lock point (``tests/cases/regamp_lock_points.toml``: vc 0.660 V,
       171.7 Ohm to 0.552 V)
     - 57.69
     - 58.1
     - 48.1
   * - schematic clorail_osc
     - the slow corner's lock point
     - 54.75 (cancel), 54.70 (fallback)
     - 55.3
     - 48.1

The last line reproduces the review's figure and crossover (54.7 degrees, 55 MHz) with the
schematic ring's supply devices and the slow corner's load, as ``benches/regamp.py`` takes them
today. At slow_bcs band search settles on band 0 at vc 0.629 V, where the slow corner's point is
0.660 V, so vreg sits about 40 mV lower and the two load lines give the ring 1.58 mA in place of
1.91 mA. The pass device's transconductance falls with it, and so does the crossover. The line in
the table is the drawn ring at its own 600 MHz point, 0.8 degrees above the target, which is a
thin margin: the extracted decoupling alone is worth 2.9 degrees of it.

The two modes give the same loop within 0.05 degrees, because the feedforward capacitor's driven
end (ffdrive, 1.14 V in cancel mode and 0 V in fallback, both printed) is an ac ground for the
loop in either mode. The modes differ in the supply's path to vreg, which the psr line measures.

Ring start at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

Without a start, the range sweep at slow_cold finds no edges at vc 0.55 V on the extracted ring as
it did on the schematic one (commit 5c38097, 271 s). ``benches/blocks/osc_start.sp`` shows why,
on the extracted ring at slow_cold (``tools/crossings.py --deck benches/blocks/osc_start.sp
--crossing slow_cold``, commit cd95b56).

.. list-table::
   :header-rows: 1

   * - vc, band
     - vreg at the DC point
     - Stage gains
     - 70 uV offset to 30 mV
     - Swing at 250 to 300 ns
   * - 0.55 V, band 7
     - 0.734 V
     - -36.7, -39.9
     - 11.2 ns
     - 736 mV
   * - 0.491 V, band 7
     - 0.655 V
     - -36.3, -39.2
     - 32.6 ns
     - 659 mV

The regulator holds vreg at vc/0.75, and the three ring nodes sit at 0.334 V (0.296 V at the lowest
preset). With stage gains near -37 the ring's DC point is far from stable, and an offset of the
size of a ring node's kT/C (36 to 70 uV at -40 C) starts the ring within 33 ns even at the lowest
preset. The level buffer plays no part, since the figures are read on ring1. A transient starts
exactly on the equilibrium and has no noise, so only its numerical error can seed the start, and
at -40 C and low vreg that takes longer than the sweep's 200 ns. The crossings' range sweep
therefore holds ring1 at vss for each run's initial point, as ``osc_outputs.sp`` has always done,
and with that the band set covers 119.5 to 926.7 MHz at slow_cold. The vco bench of sign-off still
starts each run from the DC point, and at the three sign-off corners the ring has always started
from it.

Preset dither
~~~~~~~~~~~~~

``benches/blocks/lf_dither.sp`` drives psel as the logic does through the acquire move: tap 3 during
the high count, the predicted tap for one cycle, the sigma-delta's 20 cycles at 50 MHz and the
release, with 100 ps edges behind 1 kOhm, on the filter loaded by a held pump and the regulator's
input. It runs taps 0-1, 1-2 and 2-3 at half the span, where the taps alternate every cycle, and
taps 1-2 at a quarter of it (``python3 -m clorail.run benches/blocks/lf_dither.sp --corner X``,
commit 1210323, schematic filter). Errors are against the taps' mean weighted by the duty, read on
the unloaded ladder before the move. The first figure of each pair of columns is the range of the
three half-span cases and the second the quarter case.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap step, mV
     - C1 mean over the last 4 cycles, mV
     - vc ripple, mV peak to peak
     - C1 ripple, mV peak to peak
     - C1 at the release, mV
     - vc at 1.5 us, mV
     - vc dip after the release, mV
   * - typ
     - 95.0
     - -0.6 to +1.7; +0.1
     - 42.5 to 44.4; 53.8
     - 28.7 to 32.3; 40.8
     - -12.3 to -13.7; -9.1
     - -13.8 to -15.2; -9.6
     - 3.3 to 3.4; 2.6
   * - slow
     - 86.7
     - -0.6 to +1.5; +0.1
     - 35.8 to 37.2; 44.1
     - 19.5 to 22.4; 28.3
     - -8.0 to -9.4; -5.8
     - -9.1 to -10.4; -6.1
     - 2.6 to 2.9; 2.1
   * - fast
     - 103.0
     - -0.5 to +2.0; +0.3
     - 51.7 to 55.2; 66.8
     - 41.7 to 45.6; 57.2
     - -18.4 to -19.6; -13.8
     - -20.2 to -21.3; -14.3
     - 4.1 to 4.2; 3.1

The dither puts C1's mean on the predicted voltage within 2 mV at every corner, and it makes no
glitch. The release leaves C1 low, though, because the ladder drives C1 with a time constant of 19
to 40 ns over the crossings (the 63% time of ``lf_preset``'s move), and in these patterns the last
cycle is at the lower tap, so C1 is released at the bottom of its ripple. vc settles to C1 within
about 50 ns of the release, 9 to 21 mV under the mean of the two taps at half the span, which is a
tenth to a fifth of a tap step and well under the half step of a release from the nearest tap. The
logic's plant cases, with 1.2 kOhm of ladder resistance, give 4 mV, while the lf bench reads 363
Ohm on the filter at typ (``signoff sim signoff/clorail.toml lf --corner typ``, commit db0fb6e,
where filter_peaking stays at 1.031 dB). Before the ladder's enable was reordered (commit cd95b56)
the release also dipped vc by 13 to 16 mV and C1 by about 3 mV (``doc/failures.rst``).

Other margins
~~~~~~~~~~~~~

The regulator's lines run at the bias cell's current for the crossing, 6.47 uA at slow_cold to
16.89 uA at fast_hot, and at the ring's own 600 MHz point there. Its closed-loop bandwidth is
57.9 MHz at slow_cold, 51.9 MHz at fast_hot and 43.6 MHz at fast_wcs (7.21 uA), where the deck
that broke the loop with an inductor, on the schematic regulator and a load chosen by the supply,
read 89.9, 71.1 and 57.6 MHz. Its DC loop gain is 60.4 to 61.1 dB at the cold crossings, 45.5 dB
at slow_bcs and 33.3 dB at fast_hot. The level buffer's shortest pulse did not move with its bias
(48.6 to 49.3% on the extracted buffer at 785ca18).

The band set's lowest frequency at fast_hot is 281.3 MHz on the extracted ring, 6% under the
300 MHz row, where the schematic ring gave 292.5 MHz. The ring's oscb duty at fast_wcs is 46.9%
against the 45% of its target.

The filter's presets bracket the control window with almost nothing to spare. The lowest preset is
549.99 mV at fast_wcs and the highest is 751.9 mV at slow_bcs, against 0.55 and 0.75 V. The ladder
divides vdd, and its ratio moves with the resistor corner against the switches' resistance. A
preset above 0.55 V narrows the window that calibration sees, which is the failure that set the
present taps.

The bias cell's outputs span 6.5 to 16.9 uA over the crossings, 2.6 to 1, which is the constant-gm
reference's 1/(mu Cox R^2) with the resistor corner set against the transistors.

The pump's Icp R/vdd stays within 0.0672 to 0.0701 at the crossings, against 0.0687 at typ, and
its worst up and down mismatch on nominal devices is 4.2% (fast_wcs, code 0, vc 0.55 V). At the
sign-off corners, ten fixed-seed mismatch samples of ``cp_mismatch.sp`` give at most 3.4% at typ,
2.5% at slow and 4.9% at fast, against the 10% of the pump_match row.

The divider and its prescaler count exactly at 2199 MHz or more at fast_hot and fast_wcs, against
the 1630 MHz (1.2 times 1358 MHz) that band search can ask of them there.
The extracted ring's band set tops out at 1210 and 1335 MHz there (the range sweep above), below
the 1358 MHz of the schematic ring that the divider's target was taken from.
