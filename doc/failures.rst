Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made.

Loop and benches
----------------

Behavioural loop stopped with a segmentation fault
   The bias stand-in sourced its currents into nodes with no path to ground, and ngspice crashed
   in the operating point instead of reporting a singular matrix. Every stand-in that takes a bias
   current now sinks it in a resistor, as the transistor cells sink it in an NMOS diode.

Behavioural ring would not start from a DC operating point
   A current integrator for the ring's phase has no DC solution. The stand-in now uses an XSPICE
   controlled oscillator driven by the frequency that the regulator's output sets.

The loop with a behavioural ring was too slow to finish
   The loop closed first with every block behavioural (``spice/behavioural``): 11.5 ps of largest
   phase error over the last 50 cycles at typ. With the pump side and divider swapped for
   transistors and the ring still behavioural, the XSPICE oscillator's output bridge forced
   steps of about 2 ps, and the run was stopped after 15 minutes in its band selection. The whole
   transistor loop was then closed in one step once the ring, regulator and level buffer were
   ready.

Tuning points read the previous point's frequency
   The tuning sweep held vc through 1 kOhm and 80 pF with one initial condition for every point, so
   each point started 80 ns away from its vc and was measured before it had settled. The sweep now
   uses 1 pF there. Only the pushing runs, which keep vc constant, load vc with the filter's 80 pF.

Tuning and loop runs took far longer than planned
   The kit's PSP transistor model costs about 1.5 ms per time point for the regulated ring, so a
   sweep of 40 points of 540 ns took 40 minutes a corner, and band selection by a full sweep took
   as long again. The sweep now measures 32 cycles after 40 ns of settling at three vc points, and
   the loop and pushing benches find their band by a binary search at mid window, as the control
   logic will, followed by two points in the chosen band.

Whole check over its 45 minutes
   The check took 53 to 56 minutes. signoff starts the benches in the order of the limits file's
   rows, so the loop bench (21 to 28 minutes a corner) started after 16 to 20 minutes, and the
   filter fault reran the model bench at three corners. The pushing benches now run at the
   corner's operating point with DC, 2 and 4 MHz, the loop bench tunes only in its table band,
   the vco bench runs the window ends, the model's noise runs beside its other runs and only at
   slow, and the filter fault is caught by the lf bench in seconds.

Whole check over its 45 minutes again
   With the loop bench first the check took 51 to 56 minutes. Putting vc on the transistor filter in the
   pushing benches doubled their time: a psr_mismatch sample took 290 s at typ against 151 s
   with the 1 kOhm and 80 pF stand-in, over the same number of time points, because the filter's
   preset decoder and switches double the devices of the run. KLU and a 33 ps largest step gave
   no gain (287 and 314 s). The pushing benches keep the filter, and the time stays open in
   ``signoff/pending``.

Whole check over its 45 minutes a third time
   In CI on a clean clone of fa7de05 the check took 2747 s (46 minutes). The pushing runs there
   tied every input to one tiehi and one tielo cell in place of a tie cell each (a 150 ns
   psr_cancel run at typ took 42 s against 55 s), psr took its 3 and 4 MHz tones in one run in
   place of a 2 MHz and a 4 MHz run, and each psr_mismatch sample was one run of 857 ns in place
   of two of 500 and 603 ns. The pushing benches fell from 9,327 to 7,504 s of bench time
   (psr_mismatch from 5,495 to 4,508 s over twenty samples), but the machine ran slower than in
   the CI run of 163821c: the loop bench took 1,664 to 1,843 s a corner against 1,428 to 1,552 s,
   and the model and vco benches rose alike. The faults took 154 s, most of it the div bench's
   two rounds of three corners under the divider fault. The div bench now runs four decks side
   by side (39 s at typ against 88 s), the logic bench six cases at once, the psr DC runs 100
   cycles each, the vco bench a fifth less (see the next note), the filter's preset decoder has
   twelve transistors fewer (a nand3 for each PMOS gate and an inv_2 for each NMOS gate, with
   the preset input unbuffered; the ladder still turns off after every switch), and the two
   configurations are signed off side by side.
   With these the CI run of f45f3b8 took 2427 s, the loop bench 1,579 to 1,745 s a corner, within
   the 45 minutes; the runs of a3db94b and c20e37f, with the loop bench at 1,834 to 2,137 s, took
   longer (the first stopped on the faults of the next notes, the second took 2825 s).

Whole check over its 45 minutes with the drawn core
   In CI on a clean clone of 83aa877 the check took 3425 s, 26,166 s of user time on 8 cores, so it
   could not fit even if perfectly packed. Every run of the regulated ring (tuning, load, pushing,
   the model's band staircase) ran trap at reltol 1e-4 with at most 20 ps a step. KLU and a 33 ps
   step alone had given no gain, but reltol was the limit: on the deck of psr_mismatch's first
   sample at typ the default reltol with 30 ps steps took 118 s of user time against 246 s and read
   25.28 against 24.98 MHz/V at 4 MHz. These runs now take the default reltol and 30 ps steps.
   Run alone at one corner each with ``signoff sim``, psr_cancel and psr_fallback read within 0.4%
   of the CI run of 83aa877 in 213 to 247 s (467 to 527 s there), the vco bench at fast 0.3% on
   range_high in 208 s (532 s), the model bench at typ 261 s (930 s), a regulator point 34 s
   (207 s, the same margin and DC gain), and a psr_mismatch sample 112 to 124 s (227 to 314 s). The loop bench at typ, whose band
   search and block runs take the same settings, read lock 40.14 ps and model_match 9.27% (45.69 ps
   and 9.24% there) in 1623 s.

Whole check 7 s over its 45 minutes with the slew modes
   In CI on a clean clone of 204dae4 the check took 2707 s (20,678 s of user time), where the run
   of 008185a had taken 2407 s, with every bench about 10% slower, the loop bench 2089 to 2303 s a
   corner against 1866 to 2057 s on the same loop code. The check is slot-bound: its eight slots
   held about 18,600 s of bench time, 6,600 s of it the loop bench's. Two cuts were tried and not
   taken. The loop run's largest step at 50 ps in place of 30 ps (start and lock runs alike, the
   loop bench at typ with ``signoff sim``) took 1406 s against 1584 s, but moved lock from 39.37
   to 56.27 ps and model_match from 9.18 to 9.71%, and 70 ps was slower than 50 ps. One 4 MHz tone
   period in a psr_mismatch sample would have shortened each sample by 28%, but the tone fit of
   ``clorail/edges.py`` needs two whole periods to separate the tone from its drift terms. The CI
   run of bed7ee0, with all nine blocks drawn and their nine configurations, took 2482 s (18,803 s
   of user time) with the new blocks' benches added, within the 45 minutes by 218 s, but the run of
   ebf5a98, with the same work and every figure the same, took 2835 s (21,560 s of user time): the
   machine's speed alone moved the check by 14%, so it is not within its bound on every run. The
   two-run form of the loop bench that the specification
   allows where a corner takes over 30 minutes (35 to 38 minutes a corner in that run) is the
   next lever; the check's time is open on ``signoff/pending`` (ci_time).

Tuning runs read the ring before it had settled
   The vco bench and the tuning runs of the loop and noise benches measured from 40 ns after the
   ring started, but the ring's frequency still rises there while vreg's decoupling charges. Band 4
   at 0.55 V read 235.6 MHz at 60 ns and 251.5 MHz from 120 ns on, so the 40 to 200 ns window read
   248.8 MHz, 1.1% low, and band 0 at 0.55 V read 501.4 against 503.1 MHz (vco bench at typ in
   CI at fa7de05, extracted ring). The noise bench had met the same drift and put its first kick at
   80 ns. Every tuning run now measures from 100 ns, and the vco bench reads each point over the
   next 60 ns (10 to 64 cycles), so its runs are a fifth shorter than the 200 ns runs before. The
   ring is not settled to the same degree in every band at 100 ns. In the vco runs of the CI run
   of f534ade (extracted ring), the frequency over 130 to 160 ns differs from that over 100 to
   130 ns by at most 0.02% at fast and 0.07% at typ, but by 0.16 to 0.93% at slow in bands 5 to 7
   at 0.55 V (135 to 165 MHz), where vreg is lowest and its decoupling charges slowest. Those
   points lie far below range_low's 300 MHz and set no figure.

Three benches stopped after the tuning runs' settling moved
   The CI run of a3db94b ended SIGNOFF FAIL. The pump bench's two tuning runs had a span of 100 ns
   of their own, which the new 100 ns settling left empty, so it stopped at every corner; the
   level buffer's noise run at slow took its edge and its nodes' levels after the new settling,
   and the DC sweep that holds the buffer's third stage at its threshold no longer found it; and
   the flow bench, which took 13.5 minutes in the run before, passed its 15-minute time-out in the
   last seconds of its report on a machine that ran the loop bench in 1,903 to 2,137 s a corner.
   The pump runs now read 60 ns after the settling, the noise bench's edge run keeps its own 40 ns
   start (it needs the ring running, not settled), and the flow bench has 30 minutes. The pump
   bench at typ and the model bench at slow were run again (signoff sim): the spur read -63.67
   dBc against -63.75, and the jitter 8.92 ps against 8.91.

Mismatch samples at slow read the 4 MHz tone low
   In the CI run of c20e37f the psr_mismatch samples read 19.3 to 25.3 MHz/V at slow, where the
   psr_cancel bench read 31.94 at the same point and the samples of the run before up to 33.41.
   Their tone had been written to end at a zero crossing 600 ns into the run, so it started at a
   phase of 0.6 of a period where the psr benches' tone starts at zero. At slow the ring is still
   settling 100 ns after its start, and what the fit's drift terms leave of that settling lands on
   the tone by its phase. With the tone at zero phase at time zero, as in the psr benches, and
   ending at its next zero crossing (625 ns), two samples at slow read 31.68 and 32.19 MHz/V
   (``signoff sim``, extracted ring), where the same two had read 24.48 and 23.91 before. The
   reading's dependence on the tone's phase at slow stays open as a measurement question: a longer
   settling would show which phase reads the ring's own pushing.

Datasheet stopped on the new benches
   The first CI run with the mux_cell, pump_window and div benches passed its check and then
   stopped at ``make datasheet``, because the generator names the source of every bench's
   figures and had none for the three. They are now listed as schematic, and the datasheet was
   built again from the same run's tables.

Loop start error under 1 ns at slow
   To shorten the loop bench, the reference edge was put 1.5 ns after the start run's first fb
   edge. On the extracted ring at slow, the loop run's first fb edge came 0.7 ns later than the
   start run's, so the start error was 784 ps against the 1000 ps of lock_start, and model_match
   read 43% of that small step. The edge is 2.5 ns after again, and the run is 105 cycles.

Run in lock 4.5 ns out after its first cycle
   The first run of ten reference cycles in lock put its reference on an fb edge that the start
   run gave after 100 ns. The start run released the phase detector with the divider, so with the
   reference held low dn stayed on from fb's first edge and pulled vc down: fb's period rose from
   22 to 27.7 ns, the run in lock met fb 4.46 ns late at its second edge, and it read 4461 to
   2495 ps. The start run now holds the detector in reset throughout, as the logic holds it before
   acquire, so the ring runs free on the filter's vc, and the run in lock releases it 5 ns before
   its first edge. The run then read 168 ps falling to 118 ps at typ.

Fitted settling run above the transistors' lock figure
   The settling run with the oscillator, level buffer and divider fitted to the band's staircase
   read lock at 58.06, 63.15 and 22.68 ps at typ, slow and fast against 39.16, 39.35 and 36.02 ps
   for the whole loop on transistors. Its overshoot is smaller (289 against 364 ps at typ) and its
   tail through the filter's R C1 slower, as in the model, which takes the same staircase and load
   line, so the error is larger where the judged window starts. A 250 ps largest step in place of
   100 ps saved 28% of the run and read 56.48 ps, and was not taken. The figures stand as the
   fitted run's, with the whole runs of ``make loop`` recorded beside them (``doc/benches.rst``).

One settling run for both DC supplies read the supply step
   psr_cancel and psr_fallback settle the regulated ring from its operating point once for each
   DC supply. One run at 1.18 V that steps to 1.22 V after its 100 cycles, read over 100 cycles
   from 100 ns after the step, gave +5.33 MHz/V at typ with cancellation (+5.10 from 50 ns after),
   where the two runs give -3.21 (the dc_low deck of ``signoff sim signoff/clorail.toml psr_cancel
   --corner typ`` at c30067b with its supply stepped). The step puts charge on vc through the
   regulator's input pair and the filter's switches, as in the mismatch samples, so the two runs
   stay.

Chained tuning points read the ring's slow drift
   The vco bench settles each of its sixteen points for 100 ns from the operating point. Run as
   one transient on the tune deck of ``signoff sim signoff/clorail.toml vco --corner typ`` at
   c30067b, vc at 0.55 V through bands 0 to 7 and then at 0.75 V from band 7 back to 0, each point
   read over 60 ns from 40 ns after its change, the points took 1,660 ns in place of 2,560 ns
   (125 s of user time against about 200 s). The point after vc's step read 0.11% low, vreg not
   yet settled (0.44% with 25 ns), and at 0.75 V the band changes read up to 0.054% high, so
   range_high read 1034.83 MHz against 1034.27. vreg was the same there, but the ring's frequency
   still creeps at constant vreg (1034.12 MHz from 85 to 115 ns and 1034.29 from 130 to 160 ns of
   a fresh run in band 0), so a point's reading depends on how long the ring has run. KLU moves
   the same points by under 0.01% at typ. The level buffer bench's two points, chained with the
   600 MHz point read 40 ns after the switch from 300 MHz, took 134 s against 156 s of user time
   on the deck at typ, but read 600 MHz's high pulse at 49.25% against 49.30% and its low pulse
   at 50.54% against 50.60%. Neither was taken.

Shorter settling and reading of the ring's runs moved their figures
   Each change below was read again from the waves of the CI run of f534ade, which a shorter run
   repeats up to its stop. The vco bench's points read over 100 to 140 ns in place of 100 to 160 ns
   gave range_low 134.19 MHz at slow against 134.61, and read over 80 to 140 ns gave 132.80, because
   band 7 at 0.55 V still rises there. At typ the same windows gave 179.78 and 178.31 MHz against
   179.80. The psr benches' tone run read from 90 ns in place of 100 ns, and stopped 10 ns sooner,
   gave the 4 MHz tone at 61.74 against 61.94 MHz/V for psr_fallback at slow and at 38.76 against
   38.69 for psr_cancel at slow, and read from 80 ns it gave 61.76 and 38.54. The first would have
   saved 10 ns of a bench's 1,637 ns. Neither change was taken.

Measurement code
----------------

Tests of edge times could never fail
   ``numpy.allclose`` has a default absolute tolerance of 1e-8, larger than any difference of
   nanoseconds expressed in seconds. Every time comparison now uses an absolute tolerance of 1 fs.

A harmonic of the frequency deviation leaked into the fundamental
   With a drift term in the fit, a second harmonic a third the size of the fundamental read the
   deviation 3% low, even over whole tone periods. The fit now takes out the second and third
   harmonics as well.

Pump, filter and bias
---------------------

Up current above down current
   The NMOS mirrors lose about 13%/V of output conductance even at 6 um length, and the copy device
   sat 0.4 V above its diode. The NMOS devices are now 6/6 um, which raises the diode's Vgs to
   match. The worst mismatch (fast, vc 0.55 V) went from 5.7% to 3.7%.

Trim compressed at the top code at 1.14 V
   The series NMOS switches of the trim had too little overdrive. Each unit's gate is now switched
   between the mirror's gate and vdd, so the trim tracks from 0.5 to 1.43 times.

Pump current 2% low
   The reference amplifier had an offset of -12 mV from an unbalanced load. A 1/2 um load fixes it.

Slow preset fall at slow and cold
   The mid-rail transmission gates of the preset ladder are weak at 1.14 V and -40 C, and a fall
   from 0.75 to 0.55 V took 484 ns. The gates on the C1 path are twice as wide and the ladder is
   about 1.2 kOhm, which gives 330 ns within the 350 ns budget. The ladder draws about 1 mA while a
   preset is on and nothing otherwise.

Trim centred on 11 uA ran out at the slow corner's top code
   Slow needs relatively more current, because R is 11% higher, vdd 5% lower and the ring's gain
   falls to 2.6/V at the window's top. The pump now has 13 always-on units and 35 reference
   fingers, which put code 8 at 12.7 uA and leave 14 to 17% of margin at both ends.

Up and down mismatch grew at the lower current
   The mirror diodes' Vgs fell while the drains stayed where they were, which gave 5.0% at fast
   and code 0. The NMOS mirrors are 12 um long and the PMOS 4 um, for 3.7% worst on nominal
   devices.

Pump deck lost its figures between operating points
   Each ``op`` makes a new plot, so vectors of an earlier point are gone. Values carried between
   points are control variables (``set``).

PFD reset pulse longer than planned
   The kit flip-flop takes about 300 ps from RESET_B to Q at typ, so the reset pulse is 0.39 ns
   before any added delay. A two-inverter delay is kept for reset margin. The minimum up and down
   pulses (457 ps at typ) stay equal within 1 ps, so the pump sees no net charge at zero phase
   error.

Presets did not bracket the control window at fast and slow
   The ladder's taps were fractions of vdd that gave 0.55 to 0.75 V at 1.2 V, so at fast
   (1.26 V) the lowest preset was 0.577 V and at slow (1.14 V) the highest was 0.706 V. Judged
   between its presets, the band set's lowest frequency at fast was 326.7 MHz, above the 300 MHz
   that range_low needs (vco bench, fast, schematic). The taps are now 0.432 to 0.670 of vdd,
   which gives 0.496 to 0.756 V at slow and 0.545 to 0.854 V at fast.

Ring and regulator
------------------

DC pushing read zero
   An ``alter`` of a supply's DC value has no effect on a source that also carries a SIN term, so
   the first DC pushing runs measured the same frequency twice. The DC supply and the tone are now
   separate sources in the block decks, and the sign-off bench writes a deck for each supply.

A tuning sweep repeated its first results
   ``reset`` in a control block undoes earlier ``alter`` commands, and a failed ``.meas`` keeps its
   old value. The block deck now resets first, then alters, and clears its measures at every point.

Too few cycles at the slow corner's lowest band
   Band 7 runs at about 145 MHz at slow, which gave fewer than 15 cycles in the 100 ns window. The
   block deck measures 10 cycles, and the sign-off sweep measures 32 cycles after 40 ns.

Thin range margin at fast
   The lowest frequency at fast was 292 MHz against 300 MHz. The fixed and band unit capacitors are
   10% larger, which gives 285.6 MHz.

The ring's own load made the regulator ring
   With the ring replaced by its average load the regulator showed 74 degrees of margin, but the
   real ring gave 14% overshoot on a vc step at fast, from the ring's delayed current response.
   The lag resistor from gate to vdd went from 4 to 2 kOhm, which was not enough (next entries).

DC pushing of -38.7 MHz/V at slow in both modes
   The input pair's drains sat on the pass gate, about 0.25 V above the tail and at the edge of
   saturation, so the amplifier gained only 13 to 17. The gate has to follow the supply one for
   one and the bias current rises 39%/V, and both were divided by that small gain. With an ideal
   bias the same run gave -16.5 MHz/V, so the bias set more than half of it. The amplifier is now
   a folded cascode with the input drains at about 0.84 V and 52.5 dB of DC loop gain at slow,
   and the DC term is 7.1 MHz/V. A longer input pair (triode), a symmetric amplifier (46 to 58
   degrees of margin, 16 to 19 nV/rtHz), a level-shifted input (-46 MHz/V), a slow offset loop
   (no help at 1 to 4 MHz) and a wide-band auxiliary amplifier (no headroom at slow) were tried
   first and dropped.

Regulator overshoot of 15% at fast
   The loop's crossover moved by about 3.5 times over the corners with a fixed rppd lag resistor,
   and the block deck with a resistive load read the margin optimistically. The lag resistor is
   now a PMOS biased from ``ib``, whose resistance falls where the pass device's gain rises, and a
   1.5 pF capacitor across the upper divider resistor adds lead. Overshoot on the ``regstep`` bench
   at fast went through 20.0, 16.7, 13.3, 11.6 and 9.3% before the final 8.1%. A 5.2% design was
   dropped because its bandwidth at slow was 38 MHz.

Regulator noise above the budget at slow
   The output noise was 16.1 nV/rtHz at 1 MHz, from the amplifier's PMOS load and input-pair
   flicker. Loads of 1 um length instead of 0.5 um give 14.7 nV/rtHz.

Feedforward over-cancelled at DC
   With longer loads the plain regulator tracked the supply better on its own, and the resistive
   feedforward then made DC pushing worse with the path on (18.5 MHz/V) than off (2.8 MHz/V). The
   feedforward is now a 0.75 pF capacitor from a node that ff_en drives to vdd into the
   divider's lower tap, which acts only where the regulator's own gain falls.

osc duty cycle of 57.6%
   The tap inverter's threshold sat below the middle of the ring's slow edge. A weaker tap PMOS
   and a matched transmission gate on the osc side give 50.5% and 1.5 ps of skew.

Level buffer and divider
------------------------

Figures lost inside control blocks
   Braced expressions such as ``{per}`` are not substituted inside ``.control``, and ``$var""_x``
   left quotes in figure names. The decks use ``let`` vectors and ``{$var}_x``.

A miscount aborted the divider's frequency search
   A ``.meas`` that finds no edge prints an error, which fails the whole run. The deck counts fb
   edges with vector operations first and measures only when there are at least four.

Duty cycle of 48.4% at slow
   The output driver had a 2:1 PMOS to NMOS ratio. A 10 um PMOS gives 49% or better at every corner.

Model and noise
---------------

Model's phase step 12.8% off the transistor loop at typ
   The model's tuning points stepped vc downward, and vreg falls only through the ring's load, so
   the regulator's slow tail (about 17 ns) was not over and the model started 0.75% slow. The
   tuning staircase now rises from the lowest vc after a start at 0.75 V, and the loop bench takes
   the locked band's line from its own band search, which gives 5.0%.

Supply-step check read 126 MHz/V
   A DC check after a single start-up read the regulator's start-up tail, then 14 MHz/V, against
   8.5 from the ``.ac``. The check now makes two runs with the same start-up, which agree within 3%.

Noise runs at slow read 612 MHz instead of 600 MHz
   The model bench took the noise runs' vc from its tuning fit, which missed 600 MHz by 2% at
   slow, and the jitter estimate refuses sources measured more than 2% from the loop's frequency.
   The bench now sets that vc on the ring itself, from two tuning points either side of it.

Impulse-sensitivity kicks bunched at thirds of the cycle
   A spacing of 9.618 cycles with a 0.3% period error stepped the phase by nearly 2/3 a kick. The
   kicks now move by 1/40 of a cycle at each step (8.025 cycles apart), so a period error only
   changes the pitch of the walk. The first kick also read 0.19 cycles because the ring's period
   still drifted 1% at 40 ns, so the first kick is at 80 ns and the phase fit has a curvature term.

Noise vectors misnamed in ``wrdata``
   PSP devices list their flicker generator twice, so ``wrdata`` wrote 1882 names over 1762
   columns. Each noise plot is written as an ASCII raw file whose variable and point counts are
   checked, and ``destroy all`` runs before each ``.noise`` because ``setplot noise1`` moved after an
   ``.op``.

Reset run with longer steps moved the reset pulse
   The model's reset run of the phase detector takes its largest step from its 4 ps print step,
   25 s of user time at typ. With at most 10 ps it took 8 s but read the reset pulse as 464.7
   against 464.3 ps (465.9 ps with 20 ps), on the deck of ``signoff sim`` at c30067b at typ, and
   the pulse enters the plant of every RTL run. The run keeps 4 ps.

Stage runs' operating points by source or gmin stepping at once
   Newton from the start point fails at every operating point of the phase detector's and divider's
   stage runs at slow and at 11 of the level buffer's 16, and ngspice goes on to gmin stepping and,
   in eight runs, to source stepping. Going to source stepping at once (``gminsteps=0``) took the
   phase detector's second falling stage of up from 7.1 to 3.1 s of user time, but moved the jitter
   of the phase detector's and divider's 35 stages by up to 0.24% (decks of ``signoff sim
   signoff/clorail.toml model --corner slow`` at 5879813), and the level buffer's first stage ended
   in NaN after 49 s. Going to gmin stepping at once (``noopiter``) let the sparse solver pick its
   pivots on another matrix and moved a stage's noise by up to 2e-5 of itself, and the two runs
   tried took 13.8 s against 10.7 s. Neither was taken. The stage runs stop Newton's first attempt
   at 20 iterations, which leaves every noise file the same.

Control logic
-------------

Register writes lost after reset
   The register block leaves reset two reference cycles after ``rstb``, so the bench's first writes
   were dropped. The bench waits three cycles.

vc droop read as 81 mV in the loss-of-reference case
   That was the pump's current times R at the vc node before hold took over. The bench judges the
   droop that C1 keeps once hold is on (17 mV) and prints the dip apart.

Acquire from the nearest preset took 2.1 us at the slow-like plant
   The release left up to 48 mV on C1, which settles with R C1 (0.4 to 0.6 us), at an arbitrary
   divider phase. During the move the preset now alternates between the two taps around the
   predicted lock voltage for 20 cycles, and the divider and PFD are held and released with the
   preset at one reference edge. Acquire takes 0.5 to 1.0 us over every plant case.

First lock window counted short after the divider's release
   The fb synchroniser was still filling, so a 2% error read as a window difference of 3. The
   first window opens 4 cycles after the release.

Two plant cases out of reach of the re-centred trim
   The fast-like plant gained 7.8/V at 300 MHz, half as much again as the fast ring's 5.2/V, and
   with the pump's measured law its N = 6 start was 22% off at code 0, so calibration failed where
   the case expects a clamp. The gain plant's N = 12 start was 15.4% off where the case expects a
   lock. The plants were made with 1.2 and 1.8 times the nominal relative gain (from 1.35 and 2),
   so the fast-like N = 6 start clamps at code 0 (8.7% off) and the gain plant still fails at
   N = 6 (19.4% off).

Loss of reference tripped in lock with 2 ps of reference jitter
   The fb domain sampled a toggle that moved at clk_ref's rising edges, which fb's edges sit on in
   lock, and 2 ps rms of jitter, or a reference 5% off 50 MHz, gave four samples in a row with no
   change. The detector now samples a Gray count of the reference's falling edges, half a period
   from fb's edges.

A dropout in calibration parked the loop with error[0] or error[1]
   The detector was armed in acquire and run only, so a 1 us dropout lengthened a count window
   unseen. It is armed in band search and calibration too, with 8 quiet samples so that fb up to
   340 MHz never trips it, and a loss repeats the count that it may fall in.

Detector's flag never cleared after a loss at the end of the count at tap 3
   It was found from the RTL before any run. The move to the lock voltage holds the
   divider, so fb stops and the acknowledge cannot reach the flag, which would hold the pump for
   good. A loss seen there goes back to the count at tap 3, with the divider running.

N = 15 accepted, a rewrite of the locked N relocked, a dead ring read as a band miss
   A write of N outside 6 to 12 is refused with error[5], a write of the present N is ignored
   outside the failure state, and a band search or calibration window with no fb edge sets
   error[4] and starts again from the start step.

Stopped clk_pll left the tile with no clock
   The clock mux lets go of clk_pll only on its own edges. ``mux_escape`` now rises when clk_pre has
   not moved for 8 reference cycles (10.4 cycles after its last edge in the logic bench), with sel
   low.

The divider_stuck case checked for the restart too early
   The sequencer reaches the start step only at the band search window after the relock, so the
   check moved after the wait for lock.


Drawn oscillator
----------------

Decoupling MIM over the kit's largest unit
   The 130 um decoupling capacitors broke MIM.g, which allows at most 5625 um2 in one MIM. The
   decoupling is 32 units of 65 um in the layout and the schematic, the same 203 pF.

TopMetal1 plates too close
   The 130 um capacitor cell insets its top plate by only 0.11 um, so neighbouring plates were
   1.42 um apart against the 1.64 um of TM1.b. The 65 um units inset by 0.37 um, sit 1.94 um apart
   and are joined by TopMetal1 bridges.

Extracted ring 1.35 to 1.43 times the schematic
   The drawn wiring is about 100 fF a node, where the schematic carried an estimated 388 fF. Each
   node's fixed capacitor grew from 12.6 by 12.6 um to 12.6 by 28 um (about 530 fF), which brings
   the extracted ring within 2.2% of the schematic with its old wire loads.

Middle node loaded more than the outer two
   The middle node's Metal3 track coupled about 12 fF to each neighbour. Metal3 vss shields run
   between and beside the three tracks.

Band set short of its margin at fast on the extracted ring
   The slowest band reached 282 MHz at fast, 6% under 300 MHz against the 10% wanted. A square band
   unit of 13 um widened every column and failed LVS, with two band0 switches and one plate group
   of each node off their nets. The unit grew in height only, to 12.2 by 13.8 um (254 fF), with the
   rows at their own pitch, and the drawing passed DRC and LVS again.

Extracted ring simulated finger by finger
   Magic lists each finger as its own device, 175 where the schematic has 34, and the ring's
   tuning runs took twice as long as on the schematic. ``tools/merge_fingers.py`` joins the
   fingers of each transistor into one device with the drawn widths, diffusion areas and
   perimeters, and the configurations simulate that netlist with all of Magic's capacitance. The
   merged ring runs about 6% faster than the finger-by-finger one.

Control logic in the OpenROAD flow
----------------------------------

Loss flag read on the register bus without a synchroniser
   The first routed run missed setup by 1.61 ns at slow from the fb-domain ``ref_lost`` flop to
   ``rdata[2]``, and by 1.36 ns to the ``hold`` port. STATUS bit 2 was ``hold``, which ORs the
   unsynchronised flag, and the tile samples the bus on clk_ref. STATUS now reads the sequencer's
   hold ORed with the flag after its two-flop synchroniser. The ``hold`` port itself keeps the direct
   flag, since the reference domain has no clock when it is needed, and its crossing is bounded at
   one fb period beyond the port's output budget.

clk_pre counter with 0.01 ns of setup margin
   At 2.25 ns (443 MHz, the fast ring at 1.2 times its highest frequency, over 4) the Gray register
   took the incrementer and the binary-to-Gray gates in one cycle, and global routing left 0.01 ns
   at the slow Liberty. The Gray register now takes the previous cycle's count, so it lags the count
   by one clk_pre cycle and the path is the incrementer alone. The routed slack of the counter was
   0.47 ns at slow, and 0.29 ns once synthesis mapped for area.

Flow close to its ten minutes
   With the default speed mapping the flow bench took 566 s on 2 threads beside other runs, 423 s
   of it in detailed routing, for 4793 cells. Synthesis now maps for area (``ABC_AREA``), which
   gives 4626 cells and 57,090 um2 against 66,032 um2, and the bench takes 387 s.

Metal2 derates that lowered hold slack
   Global routing was run again from the clock-tree database of the run at c30067b with Metal2
   derated by 0.6, 0.7, 0.85 and 0.9 in place of 0.3, in some runs with Metal3 at 0.5, and each
   result was routed in detail on 1 thread. Every one routed without violation, in 451 to 721 s
   against 1263 s, and setup slack at slow rose to between 0.3599 and 0.3676 ns from 0.3592 ns, but
   hold slack at fast fell to between 0.0861 and 0.0881 ns from 0.0889 ns. Metal2 alone at 0.8
   routed in 517 s with 0.3630 and 0.0894 ns, and the flow now takes it.

Jitter estimate
---------------

Pass device lost in the extracted ring
   The noise runs chose the regulator's devices by the schematic's instance name ``xmpass``. The
   extracted oscillator names its merged devices X0 to X213, so the pass device's noise fell among
   the ring's devices in the ring run and was missing from the regulator's noise at vreg. The
   noise runs now find the pass device by its connections (a PMOS from vdd to vreg with its gate
   on the cell's gate port) in the netlist of the run itself, and fail when it gives no noise.

Phase detector path taken on the falling reference edge
   The first stage run of the phase detector took the first crossing of the reference input after
   half a period, which was its falling edge, and the path stopped at the slave latch, which does
   not move on that edge. The paths now start just before the second rising reference edge.

Level buffer stage run without a DC point
   On the schematic netlists the level buffer's second stage run stopped in its DC sweep with the
   timestep too small at the supply node. The free ring has no single DC point to continue from.
   The ring's three nodes are now held at their transient values in every stage run of the level
   buffer, as the buffer's own inputs are.


Crossings, preset dither and ring start
---------------------------------------

Ring held on its DC point at ss and -40 C
   At slow_cold (ss, 1.14 V, -40 C) the range sweep found no edges at vc 0.55 V, on the schematic
   ring and again on the extracted one (``tools/crossings.py``, commit 5c38097). The regulator
   gives vreg 0.734 V there, as vc/0.75 should, and the ring's three nodes sit at 0.334 V. The DC
   point is not stable: ``benches/blocks/osc_start.sp`` reads stage gains of -37 and -40 in band 7,
   and a 70 uV offset on one node (kT/C of a ring node is 36 to 70 uV at -40 C) grows to 30 mV in
   11 ns and to the full 736 mV swing, and at the lowest preset (vc 0.491 V, vreg 0.655 V) to 30 mV
   in 33 ns. The transient starts exactly on the equilibrium and carries no noise, so only its
   numerical error seeds the start, and at low vreg and -40 C that takes longer than the run. The
   level buffer plays no part, since the ring node itself stays still. The crossings' range sweep
   now holds ring1 at vss for each run's initial point, as ``osc_outputs.sp`` does, and gives 119.5
   to 926.7 MHz with 116.6% least overlap at slow_cold (commit 1210323). No circuit was changed.

Release of the preset pulled C1 down
   At the end of the dithered preset, vc dipped 13 to 16 mV and C1 fell by about 3 mV in the
   nanosecond after preset fell (``lf_dither.sp``, typ). The ladder's PMOS enable turned off one
   inverter before its NMOS enable and two gates before the tap switches opened, so C1 and vc
   were tied for that time to a ladder held only at vss. The ladder is now enabled by the OR of
   preseten and any tap switch still on, so it stays on until every switch is open. The dip is 2.6
   to 3.4 mV at typ and the step in C1 about 1.5 mV (commit 1210323). The lf_preset figures did not
   move (presets 491 to 761 mV, settling 216 and 293 ns at slow_cold).

Dithered preset released at the bottom of C1's ripple
   The 20-cycle dither puts C1's mean within 2 mV of the weighted mean of the two taps at every
   corner, but the ladder drives C1 with a time constant of 19 to 40 ns, so C1 ripples 19 to
   46 mV peak to peak at half the span. The pattern ends on a cycle at the lower tap, and the
   release takes C1 at the bottom of that ripple: 12 to 14 mV under the mean at typ, 8 to 9 mV at
   slow and 18 to 20 mV at fast, against the 4 mV that the logic's plant cases give with 1.2 kOhm
   of ladder resistance. A ladder slow enough for 4 mV (about 100 ns) would settle a preset move
   in about 500 ns, against the 350 ns that band search waits, so the filter was not slowed. Not
   fixed in the filter, since the release instant is set by the logic.


Clock mux
---------

Switch lost when sel was taken a cycle late
   The first schedule raised sel 41 ps before a rising edge of the reference and lowered it again
   two reference cycles later. The kit flip-flop's setup is longer than 41 ps, so the reference
   side took sel one cycle late, and sel fell before the reference side had let go, so clk_tile
   never moved to clk_pll. Every slot of the schedule now leaves room for sel to be taken one
   reference cycle after the edge it aims at.

Lanes that started on clk_pll
   The ring starts about 18 ns after the supply comes up at typ, so a run that started on clk_pll
   and left it at 16 ns switched away before clk_pll had run. Every run starts on the reference,
   as the control logic does after reset.

Last pulse of the old clock counted in the new stretch
   The hand-over check split clk_tile at each sel edge plus 0.5 ns, but the old clock runs on for
   up to one and a half of its own cycles after sel moves, so the reference's last rising edge fell
   into the clk_pll stretch. The check now judges only the last periods of each stretch, with the
   split 1 ns after each sel edge, and leaves out the stretch before the first switch.

Placement of sel from a nominal 600 MHz grid
   clk_pll runs free at 599.3 MHz at typ, so a grid from its nominal frequency put the aimed
   clk_pll edges 0.5 to 0.7 ns away from the real ones. The bench runs twice, and the second round
   places sel from the edge times that the first measured. The two rounds differ only in sel, and
   their clk_pll edges agree within about 8 ps, so sel lands within 6 ps of its aim and always on
   the aimed side of the edge.

Coarser step and other settings in the tile runs
   With the mux bench's tile runs at a largest step of 100 ps in place of 50 ps (the code of
   bb7e087 otherwise, ``signoff sim signoff/clorail.toml mux --corner typ``), mux_pulse read 48.25%
   against 49.09%, clk_pll ran at 595.8 MHz against 596.9 MHz, and the bench took 700 s of user and
   system time against 584 s. The truncation error near the ring's edges sets most steps, so the
   aimed lanes kept about 5,700 time points in place of 6,000 and needed 5.0 Newton iterations a
   point in place of 4.6. The aimed second lane's deck of the 50 ps run, cut at 100 ns and run with
   ngspice alone, took 11,926 iterations. A 60 ps step took 1% fewer and moved the shortest clk_pll
   pulse from 48.95 to 48.56%, 40 ps took 4% more, gear took 55% more and moved clk_pll to
   595.5 MHz, and abstol at 1e-10 with vntol at 1e-5 took 2% fewer. Against a 20 ps step the 50 ps
   runs read clk_pll 0.9 MHz slow and its pulses 0.2 to 0.5% short, so any change of step moves the
   figures. The tile runs keep trap with 50 ps steps. In the second pass, the whole bench at 60 ps
   (``signoff sim signoff/clorail.toml mux --corner typ`` at f85511d) took 4,358, 5,772 and 5,747
   time points in its tile runs against 4,585, 6,012 and 6,027, but 20,697, 27,330 and 27,248
   iterations against 21,053, 27,669 and 27,720, and read mux_pulse 48.72% against 49.09%, clk_pll
   at 596.42 against 596.90 MHz and the shortest low pulse 50.04% against 50.22%.

Lane that placed its own sel edges
   A lane can place sel from its own edges while it runs, with no first run: ngspice stops before
   each switch, reads the edges so far, rewrites sel's PWL with ``alter`` and resumes. Lane 0's
   deck at typ (f85511d) run this way, with the first run's sel delays for the first switch and its
   own for the later ones, took 5,981 time points and 27,570 iterations, about as many as the
   bench's lane (6,012 and 27,669), and would have saved the first run's 4,585 points and 21,053
   iterations. Its second switch landed 0.7 ps after the clk_pll edge that it aimed 15 ps before,
   because clk_pll's period, taken from the edges 52 to 60 ns, was still settling and 15 ps off
   over four periods. The other switches landed 6.5, 3.9 and 4.2 ps from their aims against at most
   1.9 ps in the bench, since the corners of an altered PWL are not breakpoints of the run and
   sel's ramp falls between time points. The bench keeps its first run.


PFD reset input, divider release and prescaler
----------------------------------------------

Reset pulse lengthened by the PFD's new reset input
   A gate that takes rst in the reset chain puts a second series device on one edge of the chain.
   At typ with the pump as load, the 456.6 ps pulse grew to 472 ps with an a21oi in place of the
   NAND and to 468 ps with a NAND in place of the first inverter. A NOR in place of the second
   inverter gave 465 ps with rst on the PMOS next to the output, and 460 ps with rst on the PMOS
   at the supply end, where the idle device's node is already charged. The cell takes the last of
   these.

Flip-flop load left without its reset pin
   The clk_pre load in the divider's decks was written with six nodes, and ngspice stopped on too
   few parameters for ``sg13g2_dfrbp_1``. The kit's flip-flop has seven (Q, Q_N, CLK, D, RESET_B,
   VDD, VSS).


Pump bench
----------

Ripple's 50 MHz term read a third low from a short lock run
   The lock run starts the regulated ring with the run, and vreg settles over about 60 ns. With two
   warm-up cycles and three judged, vc's 50 MHz term read 19.4 uV where three and four gave 29.4 uV
   (typ, schematic ring), and vreg's read ten times its settled value. The bench keeps three
   warm-up cycles and judges four.

Currents read from long pulses with vc far from lock
   The pump's output is vc, which the filter's C2 lets move by about Icp times R during a pulse.
   With pulses of 2 and 6 ns vc moved 30 mV, and the mismatch read 1.44% at typ where 1 and 4 ns
   read 0.34% with vc within 22 mV. The bench uses 1 and 4 ns.

Charge at zero offset set by the bench's buffers
   ref went through sg13g2_buf_2 and fb through sg13g2_buf_1, and the charge at zero offset read
   0.43 fC at typ (43 ps of offset). Through the same buffer it reads 0.16 fC (16 ps). Both now use
   sg13g2_buf_2.

Calibration 0.46% from the next code at slow
   The mismatch samples take the lock code from the bench's table, since they do not measure the
   ring's gain. At slow, Icp Kvco/N of the nominal run is 0.46% from the midpoint to a neighbouring
   code, against about 1% sigma of Icp over the samples, so a sample's own calibration could pick
   code 9 or 11. Each sample reads the lock code and both neighbours on one draw of mismatch and is
   judged on the worst.

Shorter pump runs moved the mismatch and the spur
   A mismatch sample's three current runs take 49 to 62 s of user time at typ with at most 50 ps a
   step. On the first sample at typ (decks of ``signoff sim`` at c30067b, run again alone) at most
   200 ps or 1 ns a step took 35 and 32 s, but the worst code read 1.462 and 1.455% against
   1.419%. One run for the three codes, with the trim switched between groups of cycles and a
   settling cycle after each switch, read 7.07 and 11.63% for the second and third codes against
   1.350 and 1.419%, because the pump does not settle from a change of trim within a reference
   cycle. KLU in the lock run at typ took 91 s against 110 s, but read vc's ripple as 715 against
   683 uV and the spur as -62.88 against -62.94 dBc, and KLU in the nominal current run, whose
   charge at zero offset sets the lock run's offset, moved the spur to -62.95 dBc at typ and
   -64.29 at fast (``signoff sim`` at 7d51d07). Each code keeps its own run at 50 ps, and only
   the samples' current runs take KLU, which reads their currents to the digits printed.


Datasheet
---------

Sampled row looked for at every corner
   The first whole CI run with the pump bench (clean clone of 491208b) ended SIGNOFF PASS on both
   configurations, and then ``make datasheet`` stopped on "row pump_match has no value at slow".
   signoff samples a row that names no corners at the typical corner alone, so pump_match has
   values at typ only. The generator now expects a sampled row with no corners of its own at the
   typical corner, and a test covers it.


Clock mux escape and short bench
--------------------------------

Dead ring held clk_tile high
   With clk_pll stopped high while selected and no escape, the mux alone kept clk_tile high from
   clk_pll's last edge at 87 ns to the end of the run at 407 ns, through sel's fall at 325 ns (typ).
   The clk_pll side lets go only on clk_pll's own edges. escape now resets the clk_pll side's
   flip-flops and withdraws its request without them, and the first whole reference pulse at
   clk_tile ends 50 ns after escape rises.

Gate on sel changed the pulses of clk_pll on the tile
   The first escape gated sel with escape in one gate ahead of both requests, so that escape alone
   would take the reference. sel's path grew by a gate, the supply current of the switches moved
   with it, and so did clk_pll's own pulses: with the divider running as before, the shortest pulse
   at clk_tile read 48.96% at typ, on a clk_pll pulse of 49.11%, against 49.38% before. escape now
   withdraws the clk_pll request through an OR with en_a, sel passes one gate to each request as
   before, and the reference side is asked for once sel is low. The shortest pulse reads 49.37%.

Divider reset shortened a pulse on the tile
   The stuck-divider case first reset the divider at 162 ns, while clk_tile carried clk_pll. The
   reset's current through the bench's 0.5 ohm supply made the next pulse of clk_tile about 2 ps
   shorter than clk_pll's own, the shortest of the run at typ (49.30%). A divider stuck in a bad
   state stops without such a kick, so the reset now comes at 110 ns, while clk_tile carries the
   reference.

Short bench in two rounds
   The mux's short bench first ran both lanes twice, the second round aimed from the edges that the
   first measured, as the tile bench does, and took 72 s at typ. Its bench clocks are strictly
   periodic, so a 40 ns run now reads each clock's and sel's delay from its source to the mux, and
   the lanes run once, in 31 to 35 s a corner with every sel edge within 3 ps of its aim.

Coarser step in the runs with clk_pll stopped
   A 100 ps largest step halved the time of a stopped-clk_pll run, but read the shortest pulse at
   clk_tile as 49.70% against 49.79% with 30 ps (typ). The decks of the mux alone keep 30 ps.

Runs with clk_pll stopped and sel a reference cycle earlier
   The runs of the mux alone with clk_pll stopped were tried with sel rising at 10 ns in place of
   30 ns, which would let clk_pll stop and the run end one reference cycle sooner. The mux took sel
   before clk_tile carried the reference: clk_tile carried clk_pll from 12.4 to 18.2 ns, then the
   reference for two cycles, then clk_pll again, and the runs' shortest low pulse read 50.20%
   against 50.22% (typ, both decks run alone with clk_pll stopping at 68 ns as at f85511d).
   clk_tile carries the reference from the second reference edge after the mux's reset, so sel
   still rises at 30 ns, and the tile runs' first switch stays at the fall of r_1.

Analog repairs
--------------

Lag capacitor larger than the kit's largest MIM
   clorail_regamp's 9.6 pF lag capacitor was one cap_cmim of 80 by 80 um, beyond the 75 by 75 um
   that rule MIM.g allows, so the schematic simulated a device that could not be drawn. It is now
   two units of 56.55 by 56.55 um, 9.612 pF with their edges against 9.613 pF before.

Pushing read low through a stand-in on vc
   The pushing benches held vc through 1 kOhm and 80 pF from a clean source and drove band, en
   and ff_en from clean sources. In the loop vc sits on the filter, and at 2 and 4 MHz it sees the
   6.5 kOhm resistor rather than C1, while the supply reaches it through the regulator's input
   pair and the filter's PMOS switches, whose gates and wells are on vdd. An AC run of the
   pushing deck at typ put 0.9% of a supply tone on vc at 4 MHz with the filter and 0.5% with an
   ideal 6.5 kOhm, 80 pF and 1.5 pF in its place. With vc on the filter and the control inputs
   from tie cells on the rippled supply, psr_cancel rose from 5.14 to 20.35 MHz/V at typ and
   from 15.12 to 32.47 MHz/V at slow, and psr_fallback from 24.60 to 42.16 MHz/V at typ (extracted
   ring), each set by the 4 MHz tone. The benches keep the filter and the tie cells, and every
   figure run is within its limit.

Pump mirror sized for a current it never runs at
   The reason beside the pump's mirror claimed up and down within 5% at 5 uA, below the 5.84 uA
   of code 0, and no bench read the match away from the lock voltage. The pump window bench now
   sweeps the output over the window at codes 1 to 12 at every corner, and reads at most 3.42%
   (fast, code 1, 0.55 V, schematic pump), where the down source's drain has the least headroom.

Feedback divider
----------------

Lock-up state never decoded
   The terminal gate of clorail_div decoded 0111 alone, and the shift with its XNOR tap never
   leaves 1111. A load that n crosses can take some seed bits from the old N and some from the
   new, and the seeds of 9 and 10 together cover 1111, so such a load could stop fb for good. In
   the div bench on the old cell at typ, the run started in 1111 by .ic gave no edge of fb in its
   17.5 clock periods (stops = 1). The terminal gate is now an AND of q2, q1 and q0, which takes
   1111 as terminal as well. A load out of 1111 with n steady gives a state of the count, so at
   N = 6 the first count after it is 7 and the next is 6, and no state is more than 16 clocks from
   a load.

Upset window moves with the corner
   n changed from 9 to 10 at a fixed time before the load edge upsets the load only inside a
   narrow window. Single runs 50 ps apart found it at 250 and 300 ps before the edge at typ, 300 to
   450 ps at slow and 150 and 200 ps at fast, so no one offset falls in it at every corner. The
   bench changes n at 300 and at 200 ps before the load, one of which upsets the load at each
   corner, and once on the load edge itself.

Run too short to show a stop
   The first runs with n changed on the load ended 15.6 clock periods after it. A divider stuck by
   that load would have shown about 16.47 periods after fb's last edge, short of the 16.5 that
   count as a stop, and would have passed. The runs now end 16 periods after the load, and a test
   checks that every such run lasts long enough.

Change with fb's edge read before fb rose
   A change of n aimed at fb's own edge came about 60 ps before fb's first rising edge at typ, so
   it had no fb period to be placed in. The change now comes a tenth of a clock period after fb's
   edge, which still sets the count of the period it falls in.

Bench over its two minutes
   Five sweep runs and the lock-up run brought the bench to 225 clock periods, 131 and 148 s at
   typ. The coarse sweep now uses N = 6 and 7, and the offset of 400 ps was dropped, since 300 ps
   also upsets the load at slow. The 200 clock periods left took 135 to 142 s a corner with all
   eight cores of the machine busy, and about 0.59 s a clock period when fewer were.

Drawn filter
------------

VC switches too close to the mid switches
   The first drawing put each vc switch 0.54 um from its mid switch, which left their pSD 0.18 um
   apart against the kit's 0.31 (pSD.b). The vc pair now sits 0.94 um from the mid pair.

Cell pins off the drawing grid
   Vias placed at the centres of the kit cells' pins fell on 2.5 nm (0.4675 and 1.6975 um), and
   DRC refused every via and pad built on them. The pin vias now sit on the 5 nm grid.

Via pads notching the standard cells
   Metal1 pads of our own over the cells' pins left notches with the cells' Metal1, and the nand4's
   A and B pins are too small to enclose a Via1 with its endcap. The pin vias now use the cells'
   own Metal1, B's sits where its pin widens, and A's pin is lengthened downward by 0.05 um.

Tap 0 riser on the wrong ladder end
   tap0's riser first landed on the long unit's top, which is no tap, and LVS found tap0 open with
   one rppd too few. It now lands on the dog-leg that joins the two units of tap0.

Bandwidth held on the measured R is blind to R
   Setting Icp so that Icp times the measured R equals 17 uA times 6.5 kOhm removes R from the
   loop above the zero: R doubled read 3.45 MHz and C1 halved 3.52 MHz in the model, both inside
   2.5 to 5 MHz. The pump's current follows its own reference units, so the bench now sets Icp
   from four kit rppd units of the filter's size at the corner, and a drawn R that departs from
   them moves the bandwidth (R doubled reads 7.14 MHz).

The row cannot see a slip that LVS passes
   LVS compares the width and the merged length of the filter's series units within 1%, so every
   drawn R that the row could see is refused by LVS first, and the extraction that the row needs
   is not made. C1 and C2 move the bandwidth little (C2 five times larger reads 3.07 MHz and C1 at
   a quarter 3.88 MHz in the model). The planted layout fault is therefore aimed at LVS.


Drawn regulator amplifier
-------------------------

Lag resistor beyond the well tie distance
   MLAG was one finger of 20 um, so the far end of its diffusion lay 21.5 um from the tie on the
   vdd rail, and DRC reported rule LU.a (at most 20 um) at eleven places. It is drawn as two
   fingers of 10 um, and the schematic has ng=2 to match.

Capacitor tabs off the drawing grid
   The tabs that take each capacitor's plates down to Metal4 were placed at a quarter and three
   quarters of the unit's side, which for the 56.55 um lag units is off the kit's 5 nm grid. Every
   tab is now at a whole number of micrometres from its capacitor's corner.

Loop gain read without the pass device's gate on the amplifier
   The first bench cut the loop with a large inductor from the amplifier's output to the pass
   device's gate and drove the gate through a large capacitor. The amplifier's output then saw no
   load from the 320 um pass device, and the margin read high. On the schematic with ff_en low it
   gave 73.85, 73.87 and 70.69 degrees at typ, slow and fast, against 67.65, 67.28 and 64.62 by
   double injection. The bench now measures the loop gain by Middlebrook's double injection at
   the same cut, with a 0 V source in series and a current source into the gate, and a known loop
   with loading on both sides of the cut checks the combination in ngspice. The voltage ratio
   alone, taken with the cut loaded, crossed unity a second time near 570 MHz at fast.


Drawn pump
----------

Pair charge of 27 to 65% with every shared net at the edge
   The first floorplan took every net that two channels share, pu, pd and the switch gate nets
   among them, out to the Metal4 columns at the left edge, with the switches far from both
   mirrors. The extracted gate nets carried 19 to 20 fF and pu and pd 31 and 38 fF of wiring,
   and the cp bench at typ read 27 to 65% rising with vc, where the schematic read 3.4%. The
   down source's drain dipped by 0.24 V during the pair, and as it recovered its 5.4 fF to out
   put about 1.3 fC back into out. The switch rows now face one channel, the down row over the down source and the up
   row under the flipped up mirror, so pu and pd stay near 6 fF. This read 14.5% at 0.75 V.

Gate nets slowed by the tracks through the switch area
   The gating devices sat beyond the trim gates, and up, upb, dn and dnb came from edge columns,
   so the gate nets still carried 10 to 13 fF, and the share rose with vc to 14.5% at 0.75 V. The
   trim gates moved nearest the edge, the up gating left and the down gating right of the
   switches, and up, upb, dn and dnb are labelled on their own tracks. The worst share fell to
   3.77% at typ, 7.50% at slow and 5.30% at fast.

Inverter pin vias off the 5 nm grid
   The via on each inverter's input was centred on the pin, 2.5 nm off the grid, and DRC found 110
   offgrid shapes. The via now sits on the grid inside the pin.

Pump drawing larger than its devices
   The drawn pump is 236.7 by 206.3 um (48,822 um2), mostly empty, since each channel carries one
   Metal3 track for every net it serves and 28 Metal4 columns run down the left edge. A redraw with
   explicit coordinates, the switches between the gating rows and eleven shared columns placed the
   same devices in 16,948 um2, but it still had five Metal1 and thirteen Metal2 spacing errors and
   the divider's vdd end open in LVS, so it was not taken. A later redraw on five shared rails, each
   row facing one Metal3 channel and nine Metal4 columns at the left edge, is 11,715 um2, DRC and
   LVS clean (see below).

Reference spur from out beside a gate track
   In the first compact drawing of the pump, out's Metal3 track lay beside gdndump, which swings at
   both edges of every down pulse. The pump bench at typ read a spur of -55.35 dBc with 1,545 uV of
   vc ripple. Out's lane now runs between hold and dump, and the spur reads -63.03 dBc with 641 uV
   (-67.91 dBc on the older, larger drawing). Out's coupling to the up switch's gate (0.75 fF) is
   still not matched by the down switch's (0.59 fF).

Inverters on the pump's shared NMOS rail
   The rail's tap strip and Metal1 ran into the taps and pins of sg13g2_inv_1 (pSD.d, pSD.j, CntB,
   M1.b). The cells' vss rail now lies flush with the top of the reference resistor and the rail's
   taps are cut under the cells. Two ogate risers 0.16 um apart gave V2.a and M2.b errors, so risers
   of one net now either line up exactly or keep 0.65 um apart.

Steering fault too weak on the compact pump
   The planted fault first sent all four steering gate nets to edge columns, as it did on the old
   drawing, and cp_pair_charge read only 10.9% at typ. Sending only the out switches' gates
   (gupout, gdnout) over 80 to 90 um of Metal3 reads 13.20% at typ and 72.25% at slow, and the row
   fails.


Oscillator decoupling
---------------------

Decoupling over the block's area goal
   The 203 pF of vreg decoupling was 32 MIM units of 65 um, 0.14 mm2 of MIM, and made clorail_osc
   170,101 um2 against its goal of 60,000 um2. It is now nine rows of thin-oxide nmos under the
   ring, 72 fingers of 11 by 3 um each with the gate on vreg, and the block is 50,514 um2. The
   slow corner sets the size, since the MIM's capacitor corner is highest there and the gate's
   capacitance lowest. There the rows give at least 231.4 pF over vreg 0.55 to 1.0 V, against
   223.5 pF from the MIM.

Gate density read from one finger
   A single finger of 10 by 3 um gave 10.95 fF/um2 at slow and 0.55 V, and nine rows sized from
   it would have carried about 5% more than the MIM there. Measured as drawn, with 72 fingers a row, the
   rows give 10.82 fF/um2, and the margin at slow is 3.5%. The osc_decap deck now measures the
   rows with the schematic's sizes.

Regulator step overshoot rose with the gate capacitance
   The gate's capacitance rises at typ and fast, where the MIM's falls, so the rows carry 21% more
   than the MIM at typ and 43% more at fast. In the regulator's loop deck the unity gain fell from
   57.2 to 45.0 MHz at typ and from 68.4 to 47.4 MHz at fast, and the phase margin stayed at 73.7
   and moved from 71.0 to 68.0 degrees. The regstep bench at typ read 8.98% against 5.53% with the
   MIM, from the step down. The row is met at typ. Its fast corner, which read 7.33% with the MIM,
   was not run on the new drawing.

Step overshoot at fast with the nmos decoupling
   With the nine nmos rows and the extracted amplifier, the regstep bench read 14.99% at fast
   (10.03% up, 14.99% down), against its limit of 10%. The rows carry up to 280 pF at fast, which
   pulled the regulator's crossover below the zero of the 1.5 pF lead capacitor. Six rows (about
   186 pF at fast) read 8.69% at fast, but regamp_margin then fell to 56.53 degrees at slow, where
   the rows give only 154 pF, and seven rows read 10.95% at fast. The decoupling stays at nine
   rows and the lead capacitor grew to 50 um (3.7 pF): 40 um read 11.71% at fast and 54 um left
   60.65 degrees at slow. With 50 um the regstep bench read 4.37, 0.92 and 7.51% at typ, slow and
   fast, pushing_cancel 32.45 MHz/V at slow and 14.56 at fast, and pushing_fallback 54.86 MHz/V at
   slow (one bench at one corner a run, on the amplifier's extraction with the lead capacitor's
   size changed in its netlist). On the redrawn amplifier regamp_margin read 67.74, 61.39 and
   64.22 degrees.


Filter fault after the filter was drawn
   The planted filter fault labelled the lower end of R's first unit mid in the schematic. With
   clorail_lf drawn and simulated from its extraction, that schematic no longer matches the
   layout, and the row would come back not measured rather than high. The fault now enters R's
   units 1.515 um long in place of 6.06 um in the schematic and the drawing alike, so LVS matches,
   and filter_peaking read 5.69 dB at typ on a patched copy (R 1.837 kOhm, extracted filter).


Loop start error after the lead capacitor grew
   The loop bench started the reference 2.5 ns after fb's first edge as a separate deck of the
   regulated ring and the divider predicted it. With the 3.7 pF lead capacitor the loop's own
   start-up put that edge later, the start error at typ was 6.3 ns in place of about 3, and the
   loop's slow tail still read 364 ps in the last 50 of its 105 cycles (lock at typ, limit 100 ps;
   model_match at typ 197%) in the CI run of d82eff1. The edge is now read from the loop's own deck
   with the reference held low, which is the loop run itself up to that edge, and the start error
   is 2.6 ns at every corner. That did not mend typ: in the CI run of c14dd50 the loop at typ
   swung vc from 0.634 to 0.69 V over its first cycles, settled on a slow tail and read 442.1 ps
   (model_match 328.67%), while slow and fast read 38.1 and 25.4 ps. A trial with the 1.5 pF lead
   had read 51.7 ps at typ. The lead capacitor was not the cause (see the next note).

Phase detector set by the operating point
   The loop bench tied pfd_rst low and set ``.ic`` on up's and dn's output nodes, which fixes the
   nodes during the operating point but not the flip-flops. At typ the up flip-flop came out of the
   operating point set, so up rose 0.1 ns into the run and stayed high until fb's first edge at
   36.7 ns. The pump charged the filter that whole time, vc rose from 0.634 to 0.700 V, and the
   loop then settled on the filter's own R C1 mode (6.5 kOhm by 80.4 pF, 0.52 us), which gave the
   442.1 ps and 328.67% above. Slow and fast happened to start reset. The start run and the loop
   run now hold pfd_rst high through a kit buffer and release it with the divider's reset, as
   clorail_ctrl does, and the bench fails when up or dn is high before the first edge of either
   input. With that, the loop at typ read 43.85 ps and model_match 10.17% (``signoff sim
   signoff/clorail.toml loop --corner typ`` at 6415a6c, extracted core, up and dn at 0 V at the
   first input edge of both runs). The pump, model and noise benches release the detector's reset
   before their first input edge in the same way.


Band switches' reason did not hold
   The band switches carried the reason "ron c under 20 ps", which was never measured. The 6 um
   switch gave 102 ohm at typ and 140 ohm at slow, and every via from its drain to the capacitor's
   plate was a single cut, about 36 ohm more at typical sheet values that the capacitance-only
   extraction does not see. Bit 2 came to about 61 ps at typ and 80 ps at slow. The switches are
   now 12, 24 and 48 um, and every via from drain to plate is an array (2 by 3 to 2 by 9 on Via1,
   3 by 15 on Via2 to Via4). Their measured on-resistance (51.1, 25.5 and 12.8 ohm at typ) and the
   series resistance estimated from the drawing (7.6, 5.5 and 4.0 ohm) stand beside each bit, 15 to
   17 ps at typ and 23 to 26 ps at slow. The wider switches' drain capacitance lowered band 0's top
   by about 3% (range_high 755.58 MHz at slow, vco bench).

Regulator bench at the wrong operating point at its supply and temperature points
   The regulator bench read vc, the ring's load and ib from a table by the corner's name, which
   signoff keeps at every point of a row's ``at``. At ff, 1.14 V, 125 C it would have run with the
   fast corner's 9.45 uA and load. Each point now finds its own: vc from tuning runs of the
   extracted ring at 600 MHz, checked to 2%, the load from the pass device's current less the
   regulator divider's, and ib from clorail_bias in the loop's deck at wcs and at bcs. At ff and
   125 C the table's band 4 did not reach 600 MHz between the two tuning runs (590.6 MHz at 0.70 V),
   so the bench follows the tuning line within the window of 0.55 to 0.75 V.

Regulator crossing deck broke the loop with an inductor
   The crossing deck broke the regulator's loop with a 1 GH inductor and a 1 kF injection, which
   drove the pass device's gate from an ideal source and took the gate's load off the amplifier. It
   read 68.9 degrees at slow_bcs where double injection reads 54.7, and it chose the ring's load by
   the supply alone, so fast_hot took the slow corner's load. The deck now uses the regulator
   bench's double injection, with the load found at each crossing by band search and two runs 10 mV
   either side. The remaining gap to the review's 54.7 degrees came from the schematic supply
   devices and the slow corner's table load, which gave 54.75 degrees in the same deck, against
   60.86 with the extracted ones and the crossing's own load.


Regulator amplifier out of headroom at 125 C
   The folding sources (160/1 at 28 ib) and the cascodes (40/0.5) needed 0.26 to 0.29 V of vdss
   each at 125 C, more together than the 0.44 V of source-gate voltage that the pass device leaves
   at ff, 1.26 V, 125 C, and the wide-swing mirror's input-side cascode MNC1 left saturation there
   too. The regulator's DC loop gain fell to 32 to 37 dB at every process at 125 C (the regamp
   bench at its twelve points read 34.12 dB at fast, 1.14 V, 125 C). The folding sources are now
   400/0.5 at 26 ib, the cascodes 80/0.5 at 6 ib, the pb2 diode 5.5/1, the mirror's input side a
   plain diode and the tail 240/1. The bench now reads 51.04 dB at that point and at least that
   everywhere.

Regulator margin followed the bias current
   The lag resistor MLAG had its gate on the ib diode, so its resistance rose with ib (2.2 to
   2.5 kOhm at 125 C) while the crossover rose with the input pair's gm, and the margin fell to
   59.63 deg at slow, 1.14 V, 125 C with bcs passives (16.3 uA). With the gate on pb1 alone the
   margin fell to 41.8 deg at ff, 1.26 V, -40 C. MLAG is now 30/1 with its gate on pb2, 1.0 to
   1.3 kOhm, and the least margin is 63.78 deg. The cost is about 2 dB of loop gain at 4 MHz at
   slow: psr_cancel rose from 32.40 to 33.41 MHz/V there.

Regulator's feedback node and output over bare substrate
   The lead capacitor had vfb on its bottom plate and the lag capacitor gate on its, with nothing
   beneath, so the extraction gave vfb 34.4 fF and gate 59.9 fF to the substrate and substrate
   noise entered one input of the amplifier only. Every capacitor of the amplifier now has its
   low-impedance node (vreg, the lag resistor's end, ffdrive) on the bottom plate, and a vss tap ring
   encloses the input pair. The substrate capacitance is 18.9 fF on vfb and 15.8 fF on gate.


Warm relock changed a retarget case
   Once 300 MHz was stored in the warm table, the logic bench's retarget case relocked back to
   300 MHz without band search, and its check that every step of a cold relock is seen failed.
   The case now clears the table before that relock, and warm relocks are judged in cases of
   their own.

A stale band out of speed order broke band search
   The stale-entry case first moved the slowest band (7), stored for 300 MHz, faster than the
   others, and the cold relock that follows the failed warm try failed too (ERROR[0]), because band
   search takes the bands in order of speed. The case now moves the 600 MHz band (band 0) faster,
   which keeps the order, and the cold relock finds band 1.

The plant's divider cut counts short
   The phase-domain plant divided by whatever n was present at each ring edge, so a change of n in
   the middle of a count shortened or stretched that count, which clorail_div never does: it loads
   n one ring cycle after fb rises and counts that value out in full. The plant now takes n at
   the load. The relock row then read 5.74 us at typ (model), against 5.82 in the CI run of 83aa877.

Slewed-state runs read states the logic had already left
   A write of an N outside the slew window starts a relock that keeps the band and sel for a few
   cycles, and the model bench's sweep of slewed states read band 3 at N = 11 and 12 with trim 6
   there (2.56 MHz at N = 12). A run now ends at any state other than slew, acquire or run after
   the write.

No slew from 10 to 12 at slow
   clorail_ctrl takes a slew target inside 55/256 to 175/256 of the span from tap 0 to tap 3, which
   stays inside the control window of 0.55 to 0.75 V at every supply from 1.14 to 1.26 V, because
   the taps follow vdd and the window does not. At slow (1.14 V, band 0) the line through the
   counts puts 600 MHz at 0.701 of the span (0.683 V), so the write of 12 is taken as a warm relock
   and the slew rows give no figure there (CI run of 008185a). The tile's controller now writes its
   supply range into SUPPLY (0x0B), and each range has its own bounds (55 to 218/256 at 1.14 to
   1.18 V). The model bench writes its corner's code, and the slow slews give 0.30% and 4.38 us
   (model with the RTL, ``signoff sim`` at ada9060). With SUPPLY at 0 the logic keeps the bounds
   that hold at every supply.

Drawn bias
----------

Bias start-up over 0.5 us at slow
   MS2 was the same size as MN1, so it cleared the start-up kick once the core carried about
   0.2 uA, and the core then built up alone through about 1.5 pF a node: 0.53 us at slow on the
   schematic. MS2 is now 1/4, an eighth of MN1, so the injector holds until the core is near its
   own current: 0.31 us at slow on the extracted bias (``signoff run signoff/clorail_bias.toml``).

Ringing on the bias bench's ammeter currents
   With trapezoidal integration the ammeters' currents alternated by 1.6% from sample to sample,
   and the check that the final current is flat failed. The bias decks use Gear integration.

Mirror dummies kept by LVS
   The end dummy fingers of the PMOS mirror had their gate on pbias with source and drain on vdd,
   so LVS kept them and counted one PMOS too many. The dummy pairs now have their own poly bar on
   the rail side, tied to vdd.

Drawn clock mux
---------------

Off-grid vias on standard-cell pins
   Via1 placed at the centres of the kit's LEF pins fell off the 5 nm grid (0.4275 um, for
   example), and DRC reported off-grid Via1 and Metal2 and slivers under minimum width. Each pin's
   access point is now rounded to the grid, inside the pin's Metal1.

Metal2 notches
   A 0.2 um Metal2 jog between two 0.37 um via pads left a notch narrower than 0.21 um (M2.b),
   and the merged path's corner sat 0.18 um above its pad. Jogs are drawn as tall as the pads, and
   that path's corner moved up to 6.9 um.

Via1 end cap on the output stage's gate bar
   The Via1 on the gate bar ended a 0.2 um Metal2 line with a 0.005 um end cap (M2.c1). A Metal2
   pad now surrounds the via.

Drawn phase detector
--------------------

Off-grid vias on kit pins
   The kit cells' pin centres fall on a 2.5 nm grid, so vias placed there failed the 5 nm grid
   and the Via1 and Via2 width checks. Every pin point is snapped to 5 nm before drawing.

Metal2 notches at risers
   Risers 0.2 um wide between 0.29 um via pads left notches under the 0.21 um spacing rule. The
   risers are now as wide as their pads (0.3 um).

Decap cells failed LVS
   The decap_4 cells that close the row added devices that the schematic lacked. The decaps are
   in the schematic, with their reason.

Unequal qup and qdn
   With the reset nand off the row's axis, qdn carried 6.7 fF against qup's 5.2 fF. Fill cells
   put the nand on the axis, which gives 6.19 and 6.12 fF.

Phase detector bench too slow
   A largest step of 1 ps made the 16-cycle run take 9 minutes. Steps of at most 10 ps take 42 to
   49 s a corner, and steps of 3 ps move the figure by 0.09 ps (slow, extracted).

Drawn level buffer
------------------

No band for 300 MHz at fast
   The band search tunes each band at 0.60 and 0.70 V alone. At fast the slowest band reaches
   300 MHz at 0.575 V, inside the control window, so the search reported that no band reaches
   300 MHz. ``tools/operating_points.py`` now follows the end band's line through its two tuning
   runs into the control window (``ring.control_for``).

Level buffer bench time
   With the divider and the mux as clk_pll's load, each run took 5 to 8 times as long as the same
   ring with a buffer load, because of the device count of their 14 flip-flops; holding the
   divider in reset saved only 10%. The runs settle for 70 ns (the frequency is then within 0.12%
   of its final value), read 40 ns and use KLU, which gives about 2.5 minutes a corner, over the
   minute a corner that the plan allows.

Read window too short at 300 MHz
   A 35 ns window held only 9 whole cycles near 280 MHz, and the bench refused it. The window is
   40 ns, 11 whole cycles at 300 MHz.

Drawn divider
-------------

Inner nets lost on the extracted divider
   Magic's netlist is flat, so ``.ic v(xdiv.xstate0.net5)`` named a node that no longer existed,
   and ngspice only warned. The nets are labelled in the drawing by their flat names
   (``xstate0_net5``), and the benches take each name from ``Setting.inner``, which gives the flat
   name for an extracted block and the hierarchical one for a schematic.

Extra devices on the supplies in LVS
   The decap_8 cells in the rows hold devices that the schematic lacked. The ten decaps are in
   the schematic, and fill cells close the rows elsewhere.

First div_fmax bench took over 9 minutes a corner
   Six clock ratios of 117 clocks each at 50 steps a clock, with the sparse solver, took about
   17 ms a time point on the extracted divider. The bench uses KLU and 25 steps a clock, changes n
   in the middle of each count so that every N takes exactly one count, and searches the clock by
   halves in three runs: about 2.5 minutes a corner.

n placed with a guessed level-buffer delay
   n's edges were placed with a 70 ps guess of the level buffer's delay, which is about 230 ps at
   typ and 300 ps at slow. 250 ps is used now; the counts are judged by n at each load, so the
   guess only sets the margin.

Noise bench's divider stage on the schematic
   Without its wire loads the schematic divider's flip-flop nodes have no capacitance, and
   ngspice's fallback operating point, a transient, fails to converge in the noise bench's stage
   run at typ. No fix was made: sign-off simulates the extracted divider, which runs.

Pushing rose with the extracted level buffer
   In the CI run of bed7ee0 pushing_cancel at slow read 38.69 MHz/V and the worst mismatch sample
   39.13 MHz/V, against 35.30 and 35.35 with the level buffer and bias from their schematics (CI run
   of 008185a), both against 40. psr_cancel at slow with ``signoff sim`` at bed7ee0 read 34.32 MHz/V
   with the level buffer alone from its schematic and 38.75 with the bias alone from its schematic,
   so the rise is the extracted level buffer's. The pushing benches read clk_pll's edges, so a supply
   tone reaches them through the buffer's delay as well as through the ring: 4 MHz/V at 4 MHz is
   about 0.27 ps of delay per mV, which the extracted buffer, slower than the schematic with its
   estimated wire loads, gives at slow. The rows are met, with 3% of margin at slow; a buffer whose
   delay follows the supply less is the next change.

Drawn tile top
--------------

Bias block left off vdd
   The first drawing of ``clorail_top`` ran the bias block's vdd wire at 18.3 to 20.3 um in the
   block's frame, under the rail (20.6 to 21.6 um) instead of on it. It was placed from the
   bounding box of the block's Metal1 near the label, which takes in a strap below the rail, and it
   met no Metal1 at all, so LVS found the bias block's PMOS, n-well and MIM bottom plate on a net of
   their own. The wire now lands on the rail.

Phase detector reset shorted to its inner rstb
   The pfd_rst wire first left the phase detector's rst pin towards the pump, straight through a
   Metal2 shape of the block's own rstb net that wraps around the pin, and LVS found rstb's driver
   on pfd_rst. The wire now leaves the pin on the other side, where the block has no Metal2, and
   comes round under the block to its track. ``signoff run signoff/clorail_top.toml --only
   drc,lvs,pex`` at 38cd8b4 then finds no error in the drawing, its LVS or its extraction. The run
   fails only on the pending rows of those three checks, which no longer hold anything.

LVS netlist taken in with the benches' cells
   The tile top's LVS netlist was first written as ``build/netlist/clorail_top.lvs.spice``, where
   the benches' own runs outside signoff take every ``build/netlist/clorail_*.spice`` as their
   cells. Its copy of ``clorail_pll``, without the wire loads, then came before the loop top that
   the decks include, and ngspice kept the first definition with only a warning, so such a run
   would have lost the 14 estimated wire loads. A 0.3 ns run of the mux bench's tile deck showed
   the warnings. The netlist is now written to ``build/netlist/lvs/clorail_top.spice``.


Behavioural model of the tile top
---------------------------------

clk_tile's pulses judged against the ring's last period
   A first form of the model bench's pulse figure judged every clk_tile pulse against the faster
   clock's last period, and read 48.03% in the loss-of-reference case (``python3 -m
   benches.model_top cold_n12 dead_ring reference_loss`` on the work before aa57344). The pulse was
   a whole clk_pll pulse of 1.11 ns after a period of 2.31 ns: with the reference gone, dn stays on
   until hold, and vc then recovers across R within a few ring cycles, so the ring's own period
   moves by several percent a cycle. The figure now judges only pulses in which an enable of the
   mux moves, since every other pulse is a copy of one clock, and reads 50.00% over the eight
   cases (``python3 -m benches.model_top`` at 83ba565).

Lock one window apart with the integration step
   With a Runge-Kutta step of 0.1 ns the model's warm relock asserted lock one window of 32
   reference cycles after the plant's (42.80 against 42.16 us), and with 0.4 ns its cold start at
   N = 12 asserted it one window before (7.88 against 8.52 us), with every count within 1. A
   window's fb count one edge apart moves the decision by a window, so the bench takes two changes
   within one window as the same, and the model takes a step of 0.25 ns, which also cut its runs to
   the plant's speed (6 to 17 s a case).

Tile top's views
----------------

Top bench read clk_tile's slew 50% high
   At 100 ps largest steps and ngspice's default trtol, the reference run took a few time points on
   each edge of clk_tile, and the 20 to 80% slew, read between them on straight lines, came to 101.2
   and 77.8 ps at typ against 66.5 and 52.1 ps at 5 ps steps, with both delays 15 to 20 ps long, on
   the drawn top extracted whole (``signoff sim signoff/clorail_top.toml top --corner typ`` at
   dbb236b). The capacitance run at the same steps read en at 135.0 fF and trim[2] at 42.4 fF
   against 143.1 and 45.9 fF at 20 ps steps. The reference run now takes ``trtol=1``, which reads
   the delays within 1.5 ps and the slews within 1.8 ps of 5 ps steps for 20% more time, and the
   capacitance run 20 ps steps.


Co-simulated logic
------------------

Logic outputs on their neighbours' nets in the co-simulation
   The wrapper's output vector was declared one bit wider than the 21 bridges of the first deck.
   d_cosim only warns when the widths differ, and it maps the vector most significant bit first, so
   the spare top bit took the first bridge and every other bridge carried the output listed before
   its own: en never rose and band 3 read as band 5 in a 3 us check of the wrapper between ideal
   sources. The bench now fails when ngspice's log holds that warning, and a test reads the
   wrapper's concatenation and widths against the bench's list of outputs.

Logic input edges a nanosecond late
   XSPICE's analog-to-digital bridge delays each edge by 1 ns unless told otherwise, which moved the
   logic's view of the reference, fb and clk_pre by 1 ns in the same check (the reset's crossing at
   100.05 ns reached the logic at 101.07 ns). The bridges now take 1 ps, as the fitted ring of the
   loop bench does.

Fitted loop without the wire loads
   The loop bench's settling run takes the loop top's text and swaps in the fitted ring, and its
   deck included the cells alone. Once the loop top placed its wiring through
   ``clorail_pll_wires``, ngspice found no such subcircuit, and ``signoff sim
   signoff/clorail.toml loop --corner typ`` at 0933770 failed at the first fitted deck after
   836 s of machine time, every row of the loop bench without a value. The fitted loop top now
   includes ``spice/clorail_wires.spice`` itself, and its test checks that it does.

Supply pushing at the crossings
-------------------------------

Pushing over the limit at slow and cold
   psr_cancel had run at typ, slow and fast and at fast_hot and slow_bcs alone, and its bench
   loaded clk_pll with one kit buffer and 15 fF and left out the drawn wiring and the pump. Run at
   slow_cold (ss, 1.14 V, -40 C, wcs passives) with the drawn wiring, the idle pump on vc and
   clk_pll on the divider and the mux, it read 55.66 MHz/V at 4 MHz and 42.92 at 3 MHz against 40
   (the bench at 798c0ec on the regulator before 1b4fd00, band 0 at vc 0.651 V, extracted blocks).
   The supply reached vc at about 1.2% at 4 MHz, leading by 60 degrees, and vreg followed vc into
   band 0's 2.9 GHz/V. Scratch tone runs on copies of the extracted netlists cut the paths one at a
   time: without the filter's PMOS switches on vc the 4 MHz figure fell from 49.9 to 41.6 MHz/V,
   with the amplifier's input behind an ideal buffer to 35.2, with both to 27.8, and the idle pump
   added 5.5 MHz/V. The input pair's drains follow vdd through the PMOS cascodes, so the input
   device's gate-drain capacitance couples the supply into vc's 6.5 kOhm, and the switches' wells
   and gates and the pump's output devices do the same. The fix is a second feedforward capacitor,
   0.4 pF from ffdrive into the divider's upper tap, whose rppd tracks the filter's, so that in
   cancel mode the amplifier sees the supply on both inputs. Cutting the paths themselves would
   take a cascoded input pair and a filter without its vc switches, and leaves 27.8 MHz/V before
   the pump's share in the scratch runs, so it was not drawn. With the capacitor and the lead
   capacitor of the next entry, ``tools/crossings.py --jobs 7`` at 0c78e91 read 14.66 MHz/V at
   slow_cold, 8.93 at fast_hot, 13.00 at slow_bcs and 17.37 at fast_wcs, each set by the 4 MHz
   tone.

Regulator step with the upper feedforward capacitor
   With the upper feedforward capacitor alone, regulator_step at fast rose from 6.11 to 9.95%
   against 10, and the least regamp_margin at slow fell from 64.09 to 61.79 degrees. The step on vc
   moves the ring's current, the supply dips behind its 1 nH, and the feedforward path puts the dip
   on vfb, while the bench's stiff vc source has no path of its own that the capacitor would
   cancel. A lead capacitor of 5.3 pF in place of 3.7 pF brought the step to 5.57% at fast and the
   margin to 62.64 degrees at slow. It is drawn 63.7 by 56.55 um, as tall as the lag units, so that
   the block keeps its height in the tile top.
