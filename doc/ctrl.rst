Control logic
=============

``clorail_ctrl`` is the loop's controller, in synthesisable SystemVerilog (``rtl/``). It runs on the
reference clock, counts the prescaled ring clock ``clk_pre`` (clk_pll/4) and the divider output
``fb``, and drives the codes of the pump, filter, oscillator and divider and the select of the clock
mux. A loss-of-reference detector runs on ``fb`` and holds the pump by itself, and a watch on
``clk_pre`` frees the clock mux from a stopped clk_pll. Every constant of the algorithm is in the
package ``clorail_ctrl_pkg``, which the model bench reads as well.

Every flip-flop has an asynchronous active-low reset, released through a two-flop synchroniser in
each of the three clock domains. The ``clk_pre`` and ``fb`` counters are Gray coded and cross into
the reference domain through two flip-flops, and a window's count is the difference of two such
samples. Each Gray register is loaded from the binary count of the previous cycle, so it lags the
count by one cycle of its own clock. Two groups of registers take the falling edge of clk_ref: the
output ``n`` and the count of reference edges that the loss-of-reference detector samples. No
latch is inferred (Yosys ``synth`` with ``check -assert`` on the slang front end).

Sequence
--------

Two cycles after reset is released, the sequencer enables the bias and regulator, holds the pump,
resets the divider for 4 cycles and presets vc to tap 1, the tap nearest the middle of the control
window (0.614 V at 1.2 V). Writing a new N from 6 to 12 at any later time starts a relock with the
tile on the reference. A relock is band search, gain calibration and acquire, without the start
step. A write of the N already in the register changes nothing, so a locked tile keeps clk_pll,
except in the failure state, where it starts a new calibration. A write outside 6 to 12 is refused
and sets ``error[5]``. The divider's ``n`` follows the register at the next falling edge of
clk_ref, because in lock ``fb`` rises with clk_ref and the divider loads ``n`` one ring cycle
later.

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Step
     - Action
     - Reference cycles
     - Time
   * - start
     - ``en`` high, ``hold`` high, preset on at tap 1, ``div_rstb`` low for the first 4 cycles
     - 2 + 48
     - 1.0 us
   * - band search
     - three binary steps, each a settle at tap 1 and a count window, that find the fastest band
       whose count at tap 1 falls short of 8N
     - 3 × (18 + 32)
     - 3.0 us
   * - gain calibration
     - settle and count at tap 0, then at tap 3; the target count 8N must lie between the two
     - 2 × (18 + 32)
     - 2.0 us
   * - acquire
     - with the divider held, dither the preset between the taps around the predicted lock
       voltage while the trim is chosen, then release the preset, the pump, the PFD and the
       divider at one reference edge and count lock windows
     - 21, then 4, then windows of 32
     - 2.0 us to 0.1%
   * - run
     - ``sel`` moves the mux to clk_pll after lock has held for 4 windows
     -
     -

A settle is 18 cycles (0.36 us, five time constants of the preset ladder) and a count window is 32
cycles (0.64 us). In one window the target is exactly 8N counts of ``clk_pre``.

Band search finds the number of bands whose frequency at tap 1 reaches the target, one bit a step
from the most significant, by counting the band just faster than each trial. The result is the
fastest band that falls short at tap 1, so vc locks a little above tap 1, nearer the middle of the
window. It is band 0 when no band reaches the target at tap 1 and band 7 when band 6 does.

Every count window of band search and calibration also counts ``fb``. A window with no ``fb``
edge means that the ring or the divider has stopped: ``error[4]`` is set and the sequencer starts
again from the start step, which resets the divider and presets vc. A ring that never starts is
therefore reported as ``fb`` stopped and never as a band miss.

Gain calibration
~~~~~~~~~~~~~~~~

The two counts give Kvco as the count span between tap 0 and tap 3, about 100 counts at 600 MHz, so
one count is about 1% of Kvco. The trim is the code whose entry in the trim table, times the span,
is nearest to ``GAIN_TARGET`` times N. ``GAIN_TARGET`` is 457. It puts Icp R Kvco/N on the loop's
design point of 17 uA × 6.5 kOhm × 1.4 GHz/V over 12, with the table in 1/64 of the code-8
current (12.67 uA into 6.51 kOhm at typ) and a tap span of 0.238 vdd. The pump's reference tracks
vdd across an rppd matched to R, so Icp R at code 8 is 0.0687 vdd at typ and slow and 0.0694 vdd
at fast, and one target serves every corner. On the schematics of the ring and the pump, the codes
that put every band and N of the control window on the target are 2 to 10 at typ, 4 to 11 at slow
and 1 to 9 at fast (``tools/trim_range.py`` on the tuning points of the vco bench and the currents
of ``benches/blocks/cp_current.sp``). The search runs over the 16 codes one a cycle during
the move to the lock voltage, so the closest end code is taken when the product is out of range.
Calibration fails only when that product is still more than 15% off the target.

Acquire
~~~~~~~

The loop is released with C1 already near the lock voltage and with no phase error, because the
settling after the release is set by the error left on C1, which decays with R C1 (0.4 to 0.6 us
in the plant cases). A release from the nearest tap leaves up to half a tap step (48 mV), and in
the logic bench it took 2.10 us to settle at the slow-like plant.

The lock voltage is predicted from the two counts, on a straight line between tap 0 and tap 3.
Because the taps are evenly spaced, three times the offset of the target count from the tap 0
count, over the span, gives the lower tap and a remainder. For 20 cycles ``psel`` is dithered
between that tap and the next one by a first-order sigma-delta whose duty is the remainder over
the span, so C1 settles to the predicted voltage through the ladder's resistance. The
accumulator starts at half the span and is mirrored after 10 cycles, which makes it end at half
the span. On the logic bench's plant cases, whose ladder drives C1 through 1.2 kOhm, C1 is within
4 mV of the lock voltage at the release. The transistor filter's ladder drives C1 through about
363 Ohm at typ, so C1 follows each tap within a reference cycle. On the ``lf_dither`` deck at typ,
slow and fast, C1 averages within 2 mV of the taps' mean over the move, with 36 to 55 mV of ripple
on vc, and the release finds it 8 to 20 mV low, since the pattern ends on a cycle at the lower tap
(``doc/crossings.rst``). The model bench's plant takes the ladder's resistance from the same
filter, so the relock row includes that offset. The straight line holds on the ring's schematic as well.
A quadratic through each band's tuning points from the vco bench (``signoff sim
signoff/clorail.toml vco``) departs from the line between the end taps by at most 4.2, 6.2 and
4.4 mV of vc at typ, slow and fast.

The divider is held in reset through the move, with the PFD. Both are released at the same
reference edge as the preset and the hold, so the first ``fb`` edge arrives N ring cycles later,
about one reference period, in line with the next reference edge. The first lock window opens 4
cycles after the release, once the released divider's edges have passed the ``fb``
synchroniser, so that the pipeline's fill is not counted as a difference.

With the acquire tap override (MODE bit 3), ``psel`` stays at the tap written in OVERRIDE, with
no dither.

Lock detection
~~~~~~~~~~~~~~

At the end of each 32-cycle window the fb count less 32 is added to a running total that is not
cleared between windows. After a release the total is cleared once, at the first window with no
difference, and from then on lock holds while the total stays within ±1. A total of 2 or more is a
loss of lock and starts a relock. A lasting error below 1/32 never moves one window's count by 2,
but it still moves the total. ``lock`` is asserted at the first window that passes after the
clear, and ``sel`` four windows later. A window in which fb does not count at all means that fb has
stopped, and the sequencer starts again from the start step with ``error[4]``. If no window shows a
zero difference within 16 windows after a release, lock is flagged as lost and a relock starts. A
divider that stops in lock while the ring runs shows first as a window short of counts, so it is
flagged as lock lost, and the band search of the relock then finds ``fb`` stopped.

Loss of reference
~~~~~~~~~~~~~~~~~

A 4-bit Gray count of the reference's falling edges is synchronised into the ``fb`` domain. In
lock ``fb`` rises with clk_ref, so the count moves half a reference period away from the edges
that sample it, and reference jitter or a skew between the two clock paths never puts a sample on
a change. A sample taken while the count moves reads the old or the new value, both of them
correct. When a number of ``fb`` samples in a row see no change, the ``fb``-domain flag
``ref_lost`` is set. It is ORed into ``hold`` directly, because the reference domain has no clock at
that time, so the pump stops and the band is kept.

The detector is armed in band search, calibration, acquire and run, where ``fb`` runs from about
11 MHz (the ring at 135 MHz at slow with N = 12) to 295 MHz (1.2 times the fast corner's 1477 MHz
with N = 6). The count wraps every 16 reference cycles, so ``fb`` down to 3.3 MHz sees every
change. The quiet count is set by the fastest ``fb``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Condition
     - Quiet samples
     - Reason
   * - lock asserted
     - 4
     - ``fb`` is at the reference, so every sample sees a change, and the pump is held about 7
       ``fb`` cycles after the reference's last falling edge. A present reference trips it only
       with ``fb`` above 146 MHz.
   * - otherwise
     - 8
     - a present reference never trips it with ``fb`` below 340 MHz, with 0.5 ns of period jitter
       and one sample lost to a metastable flip-flop. A dropout longer than 8 ``fb`` cycles (0.71 us
       at 11 MHz) is seen.

The flag is cleared by an acknowledge from the reference domain, which is high wherever the
detector is not armed and from the cycle after the reference domain has seen the flag, which also
sets ``error[3]``.

In acquire and run, reference edges that return are treated as a relock in the kept band: the mux
goes to the reference, the PFD is reset, and after 8 cycles the hold is released and the lock
count starts again. ``clk_pll`` returns to the tile only after that count. If fb did not count
during those 8 cycles, fb has stopped as well, and the sequencer starts again from the start step.
The start step resets the divider and presets vc.

In band search and calibration the sequencer stops with the reference, while ``clk_pre`` is still
counted, so a count window that a dropout falls in is too long. The flag can reach the reference
domain up to two ``fb`` cycles and three reference cycles after the reference returns, which may
be after that window has closed, so a loss seen in a settle is charged to the count before it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Loss seen in
     - Step taken again
   * - band search, or the settle at tap 0
     - band search from its first step
   * - the count at tap 0, or the settle at tap 3
     - the count at tap 0
   * - the count at tap 3, or the move to the lock voltage
     - the count at tap 3, with the divider running again

No settle ends while the flag is up, so the step's count starts with the detector armed again. A
dropout shorter than the detector's quiet count goes unseen, and the count that it falls in keeps
its extra edges.

Clock mux escape
~~~~~~~~~~~~~~~~

The clock mux lets go of clk_pll only on clk_pll's own edges, so a ring that stops while the tile
is on it would stop the tile. The low 4 bits of the ``clk_pre`` count in the reference domain move
by at most 9 each reference cycle while the ring runs, and at least once every two cycles with
the slowest band at slow (135 MHz, clk_pre at 34 MHz). When they have not moved for 8 reference
cycles, ``mux_escape`` is asserted, and it clears the clk_pll side of ``clorail_mux`` so that
``clk_tile`` carries the reference. The escape follows the last edge of ``clk_pre`` within 12
reference cycles: up to 3 for the edge to cross into the reference domain and 8 without a move,
with one more where a synchroniser resolves late. In run, ``sel`` falls at the same edge, with
``error[4]``, and the sequencer starts again from the start step.

The watch is on ``clk_pre``, which the free-running prescaler makes from clk_pll, and never on
``fb``. A stopped divider with the ring running leaves the escape low, and ``sel`` falls through the
normal handshake. ``mux_escape`` is released once ``clk_pre`` moves again with ``sel`` low, when the
mux's clk_pll side is already idle, and ``sel`` cannot rise while it is high. After reset it rises
in the same way if the ring has not started within 8 cycles, with ``sel`` low, and falls once the
ring runs.

Calibration failure
~~~~~~~~~~~~~~~~~~~

Calibration fails when the target count is not between the two counts (``error[0]``, no band
reaches the target) or when the gain check fails (``error[1]``). The logic then restores the last
good band and trim, parks vc at tap 1 with the pump held, and leaves the mux on the reference until
N is written again, with the same ratio or another. The band and trim are recorded as good at each
release. MODE bits 1 to 3 and OVERRIDE take effect at the next calibration. Bit 0 drives ``ff_en``
at once, also in run, where the switch briefly moves clk_pll's frequency, and bit 4 acts as
Retargeting describes.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - reference clock, 50 MHz
   * - rstb
     - in
     - asynchronous reset, active low
   * - fb
     - in
     - divider output, clock of the loss-of-reference detector
   * - clk_pre
     - in
     - clk_pll divided by 4, counted for band search and calibration
   * - wr_en, addr[4:0], wdata[15:0]
     - in
     - register write, taken at the rising edge of clk_ref
   * - rdata[15:0]
     - out
     - register read, combinational from addr
   * - en
     - out
     - bias and regulator enable
   * - ff_en
     - out
     - feedforward enable of the regulator (MODE bit 0)
   * - hold
     - out
     - pump hold, from the sequencer or from the fb-domain detector
   * - preset, psel[1:0]
     - out
     - preset ladder on and its tap, dithered between two taps before the release
   * - band[2:0]
     - out
     - oscillator band, 0 the fastest
   * - trim[3:0]
     - out
     - pump current trim
   * - n[3:0]
     - out
     - divide ratio, 6 to 12, moved at the falling edge of clk_ref
   * - div_rstb
     - out
     - divider reset, active low, in the start step and while the preset moves to the lock voltage
   * - pfd_rst
     - out
     - PFD reset, high while the pump is held by the sequencer
   * - sel
     - out
     - clock mux select, 1 for clk_pll, 0 for the reference
   * - lock
     - out
     - lock detected
   * - mux_escape
     - out
     - clears the clk_pll side of the clock mux (its input ``escape``) when ``clk_pre`` has stopped
   * - mux_rstb
     - out
     - clock mux reset, active low (its input ``rstb``), released at the second rising edge of clk_ref
       after ``rstb``, with the reference domain
   * - errors[5:0]
     - out
     - the ERROR register

Registers
---------

Registers are 16 bits wide. Bits not listed read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 62

   * - Address
     - Name
     - Reset
     - Contents
   * - 0x00
     - N
     - 12
     - [3:0] divide ratio, 6 to 12. A write of a new ratio starts a relock (during the start step it
       is taken when band search begins). A write of the present ratio changes nothing, except in
       the failure state, where it starts a new calibration. A write outside 6 to 12 is refused,
       keeps the ratio and sets ERROR bit 5. In slew mode a write that the locked band covers
       starts a ramp, or turns a running ramp from where it is. A write that the band does not
       cover is a warm relock when the table holds that N, and a cold relock otherwise.
   * - 0x01
     - MODE
     - 0x1
     - [0] ff_en, [1] band override, [2] trim override, [3] acquire tap override, [4] slew. Bit 0
       acts at once, bits 1 to 3 at the next calibration. A write that clears bit 4 during a ramp
       stops the ramp at the present n, with the tile on clk_pll, and lock is judged again.
   * - 0x02
     - OVERRIDE
     - 0x180
     - [2:0] band, [7:4] trim, [9:8] acquire tap. A band override skips band search and the
       bracket check, a trim override skips the trim choice and the gain check, and a tap
       override replaces the dither with a fixed tap.
   * - 0x03
     - STATUS
     -
     - read only: [0] lock, [1] sel, [2] hold (the sequencer's hold, or the loss-of-reference flag
       after its synchroniser), [3] mux_escape, [7:4] sequencer state, [10:8] band, [15:12] trim
   * - 0x04
     - ERROR
     - 0
     - [0] no band reaches the target, [1] gain off by more than 15%, [2] lock lost,
       [3] reference lost, [4] fb or clk_pll stopped, [5] N outside 6 to 12 refused. Write 1 to
       clear. Bits 0 and 1 also clear when a new calibration starts.
   * - 0x05
     - COUNT_LOW
     -
     - read only: [9:0] clk_pre count at tap 0 in the last calibration, or from the warm table
   * - 0x06
     - COUNT_HIGH
     -
     - read only: [9:0] clk_pre count at tap 3 in the last calibration, or from the warm table
   * - 0x07
     - LAST_GOOD
     - 0x83
     - read only: [2:0] band, [7:4] trim of the last release
   * - 0x08
     - SLEW_RATE
     - 255
     - [7:0] ramp rate in 1/256 of one N a reference cycle, clamped in the logic to 1 at N = 6, 2 at
       N = 7 to 9, 3 at N = 10 and 11 and 4 at N = 12. 0 acts as 1. Reads back the value written.
   * - 0x09
     - WARM
     - 0
     - [12:6] valid entry of the warm table for each N (bit N). Any write clears the whole table.
   * - 0x0A
     - RETARGET
     -
     - read only: [0] ramping, [1] the last relock was warm, [2] the last warm relock failed, its
       entry was cleared and a cold relock followed, [6:4] how the last ramp ended (0 none, 1 done,
       2 turned by a write, 3 relock, 4 reference lost, 5 MODE write, 6 fb or clk_pll stopped),
       [11:8] the divider's present n
   * - 0x0B
     - SUPPLY
     - 0
     - [1:0] supply range, written by the tile's voltage and frequency controller: 0 unknown, 1 for
       1.14 to 1.18 V, 2 for 1.18 to 1.22 V, 3 for 1.22 to 1.26 V. It sets the part of the tap span
       that a slew target may take, and it is read at each write of N.
   * - 0x10 to 0x1F
     - TRIM_TABLE
     - see below
     - [7:0] relative pump current of trim code 0 to 15, in 1/64 of the code-8 current

The trim table resets to 30, 34, 38, 43, 47, 51, 55, 60, 64, 68, 73, 77, 81, 85, 89 and 94, the
pump's currents at typ from ``benches/blocks/cp_current.sp`` on its schematic (5.84 to 18.54 uA).
At slow and fast the same ratios hold within half a unit.

The sequencer states in STATUS are 1 start, 2 and 3 band search, 4 to 7 calibration, 8 the move
to the lock voltage, 9 acquire, 10 run, 11 return of the reference, 12 calibration failed and
13 slew.

Retargeting
-----------

With MODE bit 4 set, a write of N whose frequency the locked band covers is a slew. A fractional
N moves from the old ratio to the new one by the clamped rate each reference cycle, and a
first-order modulator turns it into n, which moves by one at most and only on clk_ref's falling
edge. At each new N the trim is chosen again from COUNT_LOW and COUNT_HIGH, so that Icp Kvco/N
stays on the product. The mux stays on clk_pll, and the acquire detector judges lock again after
the ramp. The clamp keeps the phase error under a quarter reference period on the slowest loop of
the bench's plants.

The band covers the target when its count, 8N clk_pre edges a window, lies between a low and a
high bound on the line from COUNT_LOW to COUNT_HIGH. The bounds are the part of the span from tap
0 to tap 3 (0.432 to 0.670 of vdd) that stays inside the control window of 0.55 to 0.75 V at every
supply of the range in SUPPLY, rounded inwards. The lowest supply of the range sets the low bound
and its highest supply the high bound.

.. list-table::
   :header-rows: 1
   :widths: 16 34 25 25

   * - SUPPLY
     - Supply range
     - Low bound
     - High bound
   * - 0 (reset)
     - unknown, 1.14 to 1.26 V
     - 55/256
     - 175/256
   * - 1
     - 1.14 to 1.18 V
     - 55/256
     - 218/256
   * - 2
     - 1.18 to 1.22 V
     - 37/256
     - 196/256
   * - 3
     - 1.22 to 1.26 V
     - 21/256
     - 175/256

The tile's voltage and frequency controller writes SUPPLY when it sets the supply. The bounds are
read only at a write of N, so a write of SUPPLY during a ramp changes the test of the next write
alone. With SUPPLY at 0 the slow corner's 600 MHz in band 0 lies beyond the high bound (0.701 of
the span at 1.14 V in the model bench of the CI run of 008185a), and the slew from 10 to 12 is taken
as a relock there. On the logic bench (``signoff sim signoff/clorail.toml logic --corner typ``, the
RTL with the plant model, no transistor run) N = 12 lies at 211.6/256 of the slow-like plant's
span in band 0. With SUPPLY at 1 the slew from 10 to 12 is made (case slew_up_slow_supply), and
with SUPPLY at 3 it is taken as a cold relock (case slew_supply_bound), as it is with SUPPLY left
at 0 (case slew_up_slow, a listed miss). The model bench writes the SUPPLY code of its corner's
supply (1 at 1.14 V, 2 at 1.2 V, 3 at 1.26 V) before its slew and slewed-state runs. In its runs at
commit ada9060 (``signoff sim signoff/clorail.toml model`` at each corner, the RTL with the plant
that the corner's block runs on the extracted core gave) the slew from 12 to 10 and back was made at
slow as well, with 0.30% overshoot and 4.38 us to settle. The slewed-state runs read 19, 9 and 16
slewed states at typ, slow and fast, where the same plants with SUPPLY at 0 gave 13, 5 and 9.

Every calibration that reaches lock stores its N's band, both counts and the predicted tap in the
warm table. A write of a stored N that is not slewed skips band search and calibration. The
filter is preset to the stored tap and released, and the loop acquires with the mux on the
reference. If lock is not found in the acquire budget, the entry is cleared, RETARGET bit 2 is set
and a cold relock follows.

Testbench
---------

``benches/logic.py`` (``make logic``, and the command bench ``logic`` of ``signoff/clorail.toml``)
runs the RTL in Icarus under cocotb with ``clorail.plant`` as the plant. The plant runs on its own
time and gives ``fb`` and ``clk_pre`` from its phase, and the reference is a bench clock that a case
can stop, move off 50 MHz or jitter, each edge offset from its ideal time by a Gaussian draw of a
fixed seed. The RTL's outputs are applied to the plant at every edge, including ``pfd_rst``,
``div_rstb`` and ``en``. The plant's divider gives its first ``fb`` edge N ring cycles after
``div_rstb`` rises. The cases with a stuck divider withhold fb until ``div_rstb`` goes low, and the
cases with a stopped ring stop its phase, so that ``clk_pre`` stops too. Each case checks its own
results, and a failed check is printed as a miss. The figures are ``failures`` (failed checks, plus
cases that did not run to the end), ``cases`` (cases that ran to the end), ``misses`` and
``reset_unknowns``, the outputs that a separate reset test finds unknown after reset. A case that
still fails after a repair is kept in the table ``LISTED_MISSES`` of ``benches/logic.py`` with its
reason. It is printed with that reason and counted in ``misses`` instead of ``failures``, and a
listed case that passes is printed as such. The table holds one case, slew_up_slow: with SUPPLY
at 0 the logic slews only inside the bounds that hold at every supply, and N = 12 on the
slow-like plant lies beyond them, so the write is taken as a relock. The plant
cases other than the nominal one are written by ``python3 -m benches.ctrl_tb.plants``. Each plant
case carries the pump's currents at its corner, typ for the nominal plant and the cases made from
it.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Case
     - Plant
     - Checks
   * - cold_n12, cold_n6
     - nominal
     - lock, mux on clk_pll, no error, frequency within 0.1%, band brackets the target, Kvco from
       the counts within 5% of the plant's, trim within a code of the best, each step in its time,
       ``mux_rstb`` low through the reset and high from the second reference edge after it on
   * - slow_n12, slow_n6, fast_n12
     - slow-like, fast-like
     - as the cold starts
   * - retarget
     - nominal
     - 300 to 600 MHz and back, relock within 7.4 us, ``n`` moving only at falling edges of clk_ref,
       then as the cold starts
   * - slow_relock, fast_relock
     - slow-like, fast-like
     - 300 to 600 MHz, relock within 7.4 us, then as the cold starts
   * - release_low, release_high
     - nominal
     - release forced from tap 0 and from tap 3, lock found after one release
   * - fast_n6
     - fast-like
     - trim clamped at an end code with the product less than 15% off, so it locks
   * - miss
     - bands at half speed
     - lock at N = 6, then N = 12 fails with error[0], last good band and trim kept, tile on the
       reference
   * - gain
     - twice the gain
     - lock at N = 12, then N = 6 fails with error[1] with the product more than 15% off at
       code 0
   * - reference_loss
     - nominal
     - reference stopped for 2 us in lock: hold within 200 ns, vc droop under 50 mV, band kept.
       On the return the mux is on the reference, the PFD is reset, no band search, lock again
       within 7.4 us, error[3]
   * - feedback_stop
     - nominal
     - the reference stops, then the divider sticks: on the return the sequencer starts again,
       resets the divider, searches and locks, with error[3] and error[4]
   * - drift
     - nominal, then changed
     - locked at N = 11, the locked band is then made flat 2% under 550 MHz above the lock
       voltage: in run the running total flags the loss of lock with no window differing by 2,
       and the mux moves to the reference
   * - small_error
     - band 1 flat at 588 MHz
     - band and trim overridden, 2% slow: no window differs by 2, the running total flags the loss
       of lock, the mux stays on the reference
   * - jitter_2ps, jitter_100ps
     - nominal
     - 2 and 100 ps rms of reference jitter from reset: lock at N = 12, then 10 us in lock with the
       tile on clk_pll, no hold, no relock, no error
   * - reference_high, reference_low
     - nominal
     - the reference 5% above and below 50 MHz: lock at N = 12 with every calibration check, then
       5 us in lock with no hold, no relock and no error
   * - dropout_low, dropout_high
     - nominal
     - the reference stops for 1 us in the count at tap 0 or tap 3: that count is taken again with
       no band search, lock with error[3] alone, no calibration failure, Kvco from the counts within
       5%
   * - n_range
     - nominal
     - N = 15 and then N = 3 written in lock: the register and the divider keep 12, error[5] is set
       and cleared by a write, the tile stays on clk_pll with no relock
   * - same_n
     - nominal
     - N = 12 written in lock: no relock, no hold, the tile stays on clk_pll for 8 us
   * - dead_ring
     - nominal
     - the ring does not start for 10 us: error[4] without error[0], no calibration failure, the
       tile on the reference. Once the ring runs, lock with error[4], and the escape released before
       ``sel`` rises
   * - ring_stop
     - nominal
     - the ring stops in lock: ``mux_escape`` within 16 reference cycles of the last ``clk_pre``
       edge, ``sel`` low no later, error[4]. Once the ring runs again, the escape is released with
       ``sel`` low, and band search and lock follow
   * - divider_stuck
     - nominal
     - ``fb`` stops in lock with the ring running: ``sel`` falls, the sequencer starts again and
       locks with error[4] (and error[2]), and ``mux_escape`` is never asserted
   * - detector_fast
     - fast-like
     - band 0, trim and tap 3 forced at N = 6 with 100 ps of jitter, ``fb`` up to 255 MHz in
       calibration and acquire: no loss of reference is flagged
   * - detector_slow
     - slow-like
     - band 7 forced at N = 12, ``fb`` at 10 MHz in the count at tap 0: no trip with the reference
       present, and a 1 us dropout in that count is seen, so it is taken again within 5% of the
       plant's count

Results
-------

These figures come from one run of the logic bench (``signoff sim signoff/clorail.toml logic
--corner typ`` at ada9060, 105 s), with the RTL in Icarus and the plant model of
``clorail.plant`` carrying the pump's currents from its schematic. No transistor run is involved.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Budget
   * - failures, cases, misses, reset_unknowns
     - 0, 44, 1, 0
     - 0, at least 6, listed only, 0
   * - relock 300 to 600 MHz to 0.1%, nominal, slow-like and fast-like plants
     - 5.50, 5.50 and 5.94 us
     - 7.4 us
   * - relock 600 to 300 MHz to 0.1% (nominal plant)
     - 6.00 us
     - 7.4 us
   * - acquire, from the move to the lock voltage to 0.1%, over every cold start and relock
     - 0.48 to 1.00 us
     - 2.0 us
   * - C1 against the lock voltage at the release
     - -2.2 to 3.7 mV
     -
   * - first ``fb`` edge against the next reference edge after the release
     - -1.99 to 0.19 ns
     -
   * - settling from tap 0 and tap 3 (forced), N = 12
     - 2.44 and 3.18 us
     -
   * - hold after the reference stops in lock
     - 173 ns
     - 200 ns
   * - vc droop over a 2 us loss of reference, and the dip before hold
     - 20 mV, 84 mV
     - 50 mV
   * - return of the reference to clk_pll on the tile
     - 4.70 us
     - 7.4 us
   * - 1 us dropout in the count at tap 0 and at tap 3, return to clk_pll on the tile
     - 7.17 and 5.47 us
     -
   * - ``fb`` with no false loss of reference, fastest and slowest run
     - 255 and 10.06 MHz
     -
   * - ``clk_pre``'s last edge to ``mux_escape``, ring stopped in lock
     - 10.42 reference cycles
     - 16 cycles

Before the repairs of the loss-of-reference detector, the N register, band search and the clock
mux escape, the same bench on the previous RTL, with ``mux_escape`` tied low so that it could be
built, gave 67 failures in 30 cases. Every new case failed there except detector_fast, because the
previous detector was not armed in calibration, and the n check of retarget, slow_relock and
fast_relock failed too.

Implementation
--------------

``flow/run`` takes ``clorail_ctrl`` through the kit's stock OpenROAD flow (ORFS, platform
``ihp-sg13g2``) from synthesis on the slang front end through detailed routing and fill cells, on 1
thread, with every file it writes under ``build/flow``. It then times the routed design again in a
session of its own (``flow/report.tcl``), with both Liberty corners loaded, the routed SDC and the
parasitics that the session extracts with the platform's OpenRCX rules. The flow's finish stage,
whose reports and GDS nothing reads, is not run. The flow bench ``benches/flow.py`` (``make flow``,
the command bench ``flow`` of ``signoff/clorail.toml``) runs the script and prints the worse slack
of the two corners, the violations left after detailed routing, the cell count and area. It fails
when the flow fails or when a report it reads is missing or cannot be parsed. The inputs are
``flow/config.mk``, ``flow/clorail_ctrl.sdc`` and the Tcl files beside them.

.. list-table::
   :header-rows: 1
   :widths: 30 32 38

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow and fast, ``sg13g2_stdcell_slow_1p08V_125C`` and ``sg13g2_stdcell_fast_1p32V_m40C``
     - repair sees setup at slow and hold at fast in one session
   * - timing derate (SDC)
     - 0.95 early, 1.05 late, on cells and nets
     -
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on clock nets too
   * - repair after the tree
     - ``SKIP_CTS_REPAIR_TIMING`` = 1, ``flow/post_cts.tcl`` as ``POST_CTS_TCL``
     - port delays count from the tree, so the SDC is read again once it is built, then
       setup and hold are repaired and the cells legalised
   * - ``MAKE_TRACKS``
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.8 on Metal2, 0.3 on Metal3 to Metal5
     - most vertical wires go to Metal4, away from the cells' pins, which cut detailed routing to
       about a third of its time
   * - ``DETAILED_ROUTE_ARGS``
     - the flow's defaults and ``-no_pin_access``
     - detailed routing takes the pin access that global routing stored
   * - ``SKIP_REPORT_METRICS``
     - 1
     - no stage's metric report is read
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decap cells
   * - ``ABC_AREA``
     - 1
     - area mapping gave 16% less synthesised area and a third less detailed routing time than
       speed mapping, which left 0.47 ns at slow against 0.29 ns
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.60
     -

Clocks
~~~~~~

One SDC serves both Liberty corners, so each ring-derived clock takes the shortest period that
the ring can reach at any corner. The ring can run up to 1.2 times its highest frequency during
band search, and the highest is 1477 MHz at fast (``range_high`` of the vco bench on the
extracted ring), which gives 1773 MHz. The slow Liberty is timed against that period as well.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period
     - Reason
   * - clk_ref
     - 20 ns
     - 50 MHz reference
   * - clk_pre
     - 2.25 ns
     - clk_pll/4 at 1773 MHz (443 MHz)
   * - fb
     - 3.38 ns
     - clk_pll/6 at 1773 MHz (295 MHz), N = 6 being the smallest ratio

The domains meet only in ``clorail_sync``, ``clorail_reset_sync`` and the Gray counts of
``clorail_gray_counter`` and of the reference's falling edges. They are declared asynchronous with ``set_false_path -hold`` and a
``set_max_delay -ignore_clock_latency`` of one period of the faster clock of each pair, which
keeps the skew between the bits of a Gray count under one count. The ``hold`` output carries the
fb-domain loss flag straight to the pump and is bounded at one fb period beyond its output
budget. ``rstb`` reaches the fb and clk_pre reset synchronisers within 8 ns of the reference edge.

Inputs and outputs are timed against clk_ref, counted from the mean arrival of clk_ref at its
registers (signoff's ``at_mean_arrival``). The register bus and ``rstb`` are launched by the tile's
own clk_ref registers, and the outputs are sampled by the tile on clk_ref or set static controls
of the loop. Each side gets 4 ns, which leaves the tile 12 ns of the period for its wiring. The
output ``n`` is launched on the falling edge of clk_ref, so the same budget makes it settle 4 ns
before the next rising edge, half a period away from the divider's load in lock.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Ports
     - max
     - min
     - Driver or load
   * - ``rstb``, ``wr_en``, ``addr``, ``wdata``
     - 4.0 ns
     - 0.1 ns
     - ``sg13g2_buf_4``
   * - every output
     - 4.0 ns
     - 0.0 ns
     - 10 fF

Results
~~~~~~~

These figures come from the flow bench in the clean-clone CI run of f534ade (``signoff run
signoff/clorail.toml``, on 2 threads), on the routed layout with parasitics extracted by OpenRCX
from the platform's one set of rules, applied at both Liberty corners. The flow stops after
routing and global routing derates Metal2 to 0.8 (section Implementation above). The slow corner
is not timed with a maximum RC set here.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 0.363 ns
     - 1.510 ns
   * - worst hold slack
     - 0.212 ns
     - 0.089 ns
   * - violations after detailed routing
     - 0
     -
   * - cells (fill and taps excluded), area
     - 7577, 95,561 um2
     -
   * - bench time on 2 threads
     - 921 s
     -

Detailed routing took 664 s of the flow's 921 s (515.6 s user) on a machine whose 8 cores were
shared with the other benches of the check. The paths were last read from the timing report at
7cd74f7, before the SUPPLY register was added: the worst setup path was then the clk_pre counter's
incrementer at slow, ahead of the fb counter and the output ``n``, launched on the falling edge of
clk_ref, and hold was closest at the fast corner, on the reference domain's reset synchroniser.

With the ``mux_rstb`` output, ``signoff sim signoff/clorail.toml flow --corner typ`` at 1b810b6 gave
a worst setup slack of 0.353 ns at slow and 1.505 ns at fast, a worst hold slack of 0.262 ns at
slow and 0.110 ns at fast, no violation after detailed routing, and 7568 cells in 95,675 um2, in
809 s of wall time and 760 s of machine time on 1 thread. ``signoff sim signoff/clorail.toml logic
--corner typ`` at aa57344 (2 jobs) gave 0 failures in 44 cases, the same listed miss and no unknown
output after reset, in 280 s of wall time and 513 s of machine time.
