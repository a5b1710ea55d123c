Crossings
=========

Sign-off runs three corners, and in each of them the passives and the supply move with the
transistors: slow process at 1.14 V and 125 C with high resistors and capacitors (wcs), fast
process at 1.26 V and -40 C with low ones (bcs). The specification's ranges of supply, temperature
and process also allow the crossings below, and each block's shortest deck is run once at every
one of them by ``make crossings`` (``tools/crossings.py``). The figures are from the schematic
netlists with estimated wire loads, since no block is drawn yet.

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

``python3 -m clorail.run DECK --corner slow --passives bcs`` runs one deck the same way, and
``tools/crossings.py --block ring regulator`` reruns some lines. Each run leaves its deck, log and
``result.json`` in ``build/crossings/CROSSING/DECK/``, and the table of every stored result in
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
     - phase margin at least 60 degrees, closed-loop bandwidth at least 50 MHz, output noise at
       most 15 nV/rtHz above 1 MHz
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

The regulator's and the level buffer's decks take their bias from an ideal 10 uA source, and the
regulator's deck stands the ring's average load at typ in for the ring. Their lines therefore
leave out the bias cell's own spread, which is 6.5 to 16.9 uA over the crossings.

Results
-------

Every block met its own target at every crossing except the ring's band set at slow_cold, where
the ring does not start at vc 0.55 V (see below). The table is the one that ``tools/crossings.py``
writes, and each line names its run folder and the commit of the cells it ran. The ring and
regulator lines are from the folded-cascode regulator (commits 8393b6d and b573c80, with the same
cells), and the others from 1e67a1f, whose cells are the same apart from the regulator. The
seconds are wall time with two decks at once on a shared machine.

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
     - 5 uA at 1.19 us of a 1 us ramp, restart 0.37 us, ib_cp 6.47 uA
     - pass
     - 1
     - ``build/crossings/slow_cold/bias_startup`` at 5d18c48
   * - clorail_bias
     - ``bias_startup``
     - fast_hot
     - 5 uA at 0.74 us of a 1 us ramp, restart 0.18 us, ib_cp 16.89 uA
     - pass
     - 1
     - ``build/crossings/fast_hot/bias_startup`` at 5d18c48
   * - clorail_bias
     - ``bias_startup``
     - slow_bcs
     - 5 uA at 1.07 us of a 1 us ramp, restart 0.27 us, ib_cp 16.33 uA
     - pass
     - 2
     - ``build/crossings/slow_bcs/bias_startup`` at 5d18c48
   * - clorail_bias
     - ``bias_startup``
     - fast_wcs
     - 5 uA at 0.94 us of a 1 us ramp, restart 0.21 us, ib_cp 7.21 uA
     - pass
     - 1
     - ``build/crossings/fast_wcs/bias_startup`` at 5d18c48
   * - clorail_pfd
     - ``pfd_timing``
     - slow_cold
     - 1 ns lead gives 1006 ps up, 1 ns lag 1002 ps down, equal phase 635 and 634 ps
     - pass
     - 155
     - ``build/crossings/slow_cold/pfd_timing`` at 1e67a1f
   * - clorail_pfd
     - ``pfd_timing``
     - fast_hot
     - 1 ns lead gives 1004 ps up, 1 ns lag 1001 ps down, equal phase 421 and 420 ps
     - pass
     - 145
     - ``build/crossings/fast_hot/pfd_timing`` at 1e67a1f
   * - clorail_pfd
     - ``pfd_timing``
     - slow_bcs
     - 1 ns lead gives 1006 ps up, 1 ns lag 1002 ps down, equal phase 644 and 643 ps
     - pass
     - 164
     - ``build/crossings/slow_bcs/pfd_timing`` at 1e67a1f
   * - clorail_pfd
     - ``pfd_timing``
     - fast_wcs
     - 1 ns lead gives 1003 ps up, 1 ns lag 1001 ps down, equal phase 334 and 334 ps
     - pass
     - 170
     - ``build/crossings/fast_wcs/pfd_timing`` at 1e67a1f
   * - clorail_cp
     - ``cp_current``
     - slow_cold
     - code 8 10.82 uA (code 0 4.97, code 15 15.85), worst mismatch 1.35%, worst change at 0.55 and 0.75 V 0.44%, Icp R/vdd 0.0672
     - pass
     - 23
     - ``build/crossings/slow_cold/cp_current`` at 1e67a1f
   * - clorail_cp
     - ``cp_current``
     - fast_hot
     - code 8 13.38 uA (code 0 6.19, code 15 19.48), worst mismatch 2.46%, worst change at 0.55 and 0.75 V 1.22%, Icp R/vdd 0.0701
     - pass
     - 10
     - ``build/crossings/fast_hot/cp_current`` at 1e67a1f
   * - clorail_cp
     - ``cp_current``
     - slow_bcs
     - code 8 13.06 uA (code 0 6.03, code 15 18.79), worst mismatch 2.38%, worst change at 0.55 and 0.75 V 1.21%, Icp R/vdd 0.0685
     - pass
     - 15
     - ``build/crossings/slow_bcs/cp_current`` at 1e67a1f
   * - clorail_cp
     - ``cp_current``
     - fast_wcs
     - code 8 12.43 uA (code 0 5.75, code 15 18.19), worst mismatch 4.17%, worst change at 0.55 and 0.75 V 1.24%, Icp R/vdd 0.0699
     - pass
     - 19
     - ``build/crossings/fast_wcs/cp_current`` at 1e67a1f
   * - clorail_lf
     - ``lf_preset``
     - slow_cold
     - presets 491 to 761 mV, settling 216 ns up and 293 ns down
     - pass
     - 41
     - ``build/crossings/slow_cold/lf_preset`` at 1e67a1f
   * - clorail_lf
     - ``lf_preset``
     - fast_hot
     - presets 501 to 768 mV, settling 116 ns up and 129 ns down
     - pass
     - 35
     - ``build/crossings/fast_hot/lf_preset`` at 1e67a1f
   * - clorail_lf
     - ``lf_preset``
     - slow_bcs
     - presets 491 to 752 mV, settling 141 ns up and 157 ns down
     - pass
     - 40
     - ``build/crossings/slow_bcs/lf_preset`` at 1e67a1f
   * - clorail_lf
     - ``lf_preset``
     - fast_wcs
     - presets 550 to 855 mV, settling 159 ns up and 180 ns down
     - pass
     - 38
     - ``build/crossings/fast_wcs/lf_preset`` at 1e67a1f
   * - clorail_regamp
     - ``regamp_loop``
     - slow_cold
     - 65.3 degrees, closed loop 127.0 MHz, noise 9.3 nV/rtHz above 1 MHz
     - pass
     - 1
     - ``build/crossings/slow_cold/regamp_loop`` at 8393b6d
   * - clorail_regamp
     - ``regamp_loop``
     - fast_hot
     - 72.2 degrees, closed loop 51.9 MHz, noise 13.0 nV/rtHz above 1 MHz
     - pass
     - 1
     - ``build/crossings/fast_hot/regamp_loop`` at 8393b6d
   * - clorail_regamp
     - ``regamp_loop``
     - slow_bcs
     - 70.8 degrees, closed loop 80.5 MHz, noise 13.4 nV/rtHz above 1 MHz
     - pass
     - 0
     - ``build/crossings/slow_bcs/regamp_loop`` at 8393b6d
   * - clorail_regamp
     - ``regamp_loop``
     - fast_wcs
     - 74.5 degrees, closed loop 71.2 MHz, noise 9.1 nV/rtHz above 1 MHz
     - pass
     - 0
     - ``build/crossings/fast_wcs/regamp_loop`` at 8393b6d
   * - clorail_osc
     - ``osc_outputs``
     - slow_cold
     - 467.1 MHz in band 1 at vc 0.646 V, duty 49.4% and 50.2%
     - pass
     - 18
     - ``build/crossings/slow_cold/osc_outputs`` at 8393b6d
   * - clorail_osc
     - ``osc_outputs``
     - fast_hot
     - 753.8 MHz in band 1 at vc 0.646 V, duty 50.4% and 48.6%
     - pass
     - 19
     - ``build/crossings/fast_hot/osc_outputs`` at 8393b6d
   * - clorail_osc
     - ``osc_outputs``
     - slow_bcs
     - 500.8 MHz in band 1 at vc 0.646 V, duty 48.9% and 50.0%
     - pass
     - 17
     - ``build/crossings/slow_bcs/osc_outputs`` at 8393b6d
   * - clorail_osc
     - ``osc_outputs``
     - fast_wcs
     - 742.7 MHz in band 1 at vc 0.646 V, duty 51.7% and 47.5%
     - pass
     - 17
     - ``build/crossings/fast_wcs/osc_outputs`` at 8393b6d
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - slow_cold
     - shortest pulse 48.7% (duty_high_pct_vreg730_mhz600)
     - pass
     - 251
     - ``build/crossings/slow_cold/lvlbuf_duty`` at 1e67a1f
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - fast_hot
     - shortest pulse 49.4% (duty_high_pct_vreg730_mhz820)
     - pass
     - 217
     - ``build/crossings/fast_hot/lvlbuf_duty`` at 1e67a1f
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - slow_bcs
     - shortest pulse 48.9% (duty_high_pct_vreg730_mhz600)
     - pass
     - 219
     - ``build/crossings/slow_bcs/lvlbuf_duty`` at 1e67a1f
   * - clorail_lvlbuf
     - ``lvlbuf_duty``
     - fast_wcs
     - shortest pulse 49.3% (duty_high_pct_vreg730_mhz820)
     - pass
     - 227
     - ``build/crossings/fast_wcs/lvlbuf_duty`` at 1e67a1f
   * - clorail_div
     - ``div_count``
     - slow_cold
     - every N counts at 600 to 1200 MHz
     - pass
     - 367
     - ``build/crossings/slow_cold/div_count`` at 1e67a1f
   * - clorail_div
     - ``div_count``
     - fast_hot
     - every N counts at 600 to 1200 MHz
     - pass
     - 284
     - ``build/crossings/fast_hot/div_count`` at 1e67a1f
   * - clorail_div
     - ``div_count``
     - slow_bcs
     - every N counts at 600 to 1200 MHz
     - pass
     - 316
     - ``build/crossings/slow_bcs/div_count`` at 1e67a1f
   * - clorail_div
     - ``div_count``
     - fast_wcs
     - every N counts at 600 to 1200 MHz
     - pass
     - 307
     - ``build/crossings/fast_wcs/div_count`` at 1e67a1f
   * - clorail_osc
     - vco sweep
     - slow_cold
     - did not run: edges: 0 values, at least 2 needed
     - FAIL
     - 397
     - ``build/crossings/slow_cold/vco`` at b573c80
   * - clorail_osc
     - vco sweep
     - fast_hot
     - 292.5 to 1118.6 MHz, least overlap 44.1%, over vc 0.550 to 0.750 V
     - pass
     - 587
     - ``build/crossings/fast_hot/vco`` at b573c80
   * - clorail_osc
     - vco sweep
     - slow_bcs
     - 168.2 to 804.7 MHz, least overlap 70.4%, over vc 0.550 to 0.750 V
     - pass
     - 476
     - ``build/crossings/slow_bcs/vco`` at b573c80
   * - clorail_osc
     - vco sweep
     - fast_wcs
     - 235.3 to 1220.2 MHz, least overlap 76.8%, over vc 0.550 to 0.750 V
     - pass
     - 610
     - ``build/crossings/fast_wcs/vco`` at b573c80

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
the least margin, 1.48 times what band search needs. The ``div_count`` lines above are from the
cell before its synchroniser and prescaler were added, and ``div_count`` has not been run again at
the crossings.

Findings
--------

At slow_cold the ring does not start from its DC point at vc 0.55 V (vreg 0.734 V) in any band,
so clk_pll stays at a rail and the sweep has no edges to time. ``osc_outputs.sp`` with its vc_set
at 0.55 V and band 0 runs with a full swing below 400 MHz when its ``.ic`` on ring1 is kept, and
stays still without it. Without the ``.ic`` the ring starts at vc 0.58 and 0.60 V. At ss and -40 C
the ring's DC point is therefore stable up to a vreg between 0.734 and 0.774 V, while a running
ring keeps going there. The lowest preset at slow_cold is 0.491 V. Whether a running ring stops
when band search moves vc there was not run, but a ring that has stopped does not restart below
vc 0.58 V. The ring is listed for this case and has not been changed here.

The other crossings leave some margins thin, and these are recorded here because the sign-off
corners do not show them. The band set's lowest frequency at fast_hot is 292.5 MHz against
300 MHz.

The filter's presets bracket the control window with almost nothing to spare. The lowest preset is
549.99 mV at fast_wcs and the highest is 751.9 mV at slow_bcs, against 0.55 and 0.75 V. The ladder
divides vdd, and its ratio moves with the resistor corner against the switches' resistance. A
preset above 0.55 V narrows the window that calibration sees, which is the failure that set the
present taps.

The regulator's closed-loop bandwidth is 51.9 MHz at fast_hot against 50 MHz, and its DC loop
gain there is 38 dB, against 52 to 62 dB at the other crossings and 57 dB at typ. Its deck chooses
the ring's load by the supply alone, so at fast_hot (1.14 V) it takes the slow corner's load. The
deck is also fed 10 uA, while the bias cell gives 6.5 uA at slow_cold and 7.2 uA at fast_wcs, so
the regulator at its lowest bias has not been run at a crossing.

The bias cell's outputs span 6.5 to 16.9 uA over the crossings, 2.6 to 1, which is the constant-gm
reference's 1/(mu Cox R^2) with the resistor corner set against the transistors.

The pump's Icp R/vdd stays within 0.0672 to 0.0701 at the crossings, against 0.0687 at typ, and
its worst up and down mismatch on nominal devices is 4.2% (fast_wcs, code 0, vc 0.55 V). At the
sign-off corners, ten fixed-seed mismatch samples of ``cp_mismatch.sp`` give at most 3.4% at typ,
2.5% at slow and 4.9% at fast, against the 10% of the pump_match row.

The divider and its prescaler count exactly at 2199 MHz or more at fast_hot and fast_wcs, against
the 1630 MHz (1.2 times 1358 MHz) that band search can ask of them there.
