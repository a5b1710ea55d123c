Drawn blocks
============

Each drawn block of clorail is written by a short KLayout script in ``layout/`` that places the
kit's PCells and draws every wire at coordinates that it states, with the primitives of
``layout/draw.py``. ``make layout`` writes ``build/layout/CELL.gds`` for every script, and
``make pex`` extracts each block with capacitance only and merges its fingers into
``build/extracted/CELL.merged.spice``, the netlist that the benches simulate. Each block has its
own configuration ``signoff/CELL.toml``, whose lvs check reports the block's area. The tile top
``clorail_top`` is drawn in the same way from the nine blocks' GDS (last section).

.. image:: plots/layout.png

clorail_osc
-----------

``clorail_osc`` holds the pass device, the vreg decoupling, the three-stage ring with its band
bank, and the output stage that gives osc and oscb. It is drawn by ``layout/clorail_osc.py`` from
the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim PCells.

Floorplan
~~~~~~~~~

The ring sits in one transistor row with vss at its foot and vreg at its head. Each of the three
groups holds one ring stage and, on the same gate bar, the tap inverter (group 1) or a dummy of
the same size (groups 2 and 3), so every ring node drives the same load. The three nodes run on
Metal3 tracks of equal length across all three groups, with vss shields between and beside them,
and each group drops to its own track at the same places. Above the tracks are the band switches,
each under the bottom plate that it grounds, and above them each node's bank of eight MIMs: four
units on band bit 2, two on bit 1, one on bit 0 and the fixed capacitor. The top plates of a
node's bank are joined on TopMetal1 and come down to the node's track on Metal4.

The output stage (the tap's two inverters to osc, the transmission gate and inverter to oscb, and
the weak latch) is at the left end of the row. The pass device is at the right end in its own
NWell on vdd, with its drains on the vreg bus. A vreg strap on TopMetal1 runs over the row.

The vreg decoupling fills the block's whole width under the row. It is nine rows of thin-oxide
nmos, gate on vreg and source, drain and bulk on vss, in three banks of three rows with a
substrate tap rail above and below each bank. Gate bars of poly and Metal1 run between the rows
and at both ends of every bank, so each finger's gate is contacted at both ends. Sources and
drains are strapped on Metal2 across the middle of each row. Vertical stripes every 10 um carry
both nets. A vreg stripe takes Metal3 to TopMetal1 down to every gate bar, and its TopMetal1
runs up over the row into the vreg strap. A vss stripe takes Metal4 and Metal5 down to every
source and drain strap and tap rail, and its Metal5 joins the vss sheet under the row's foot
rail. No MIM lies above the decoupling.

Decoupling
~~~~~~~~~~

The decoupling is thin-oxide gate rather than MIM. Gate gives about eight times the capacitance
of MIM per area, and the kit recommends at most 174,800 um2 of MIM on a chip, of which the
filter's C1 takes 53,000 um2 in every tile. The 32 MIM units of 65 um that held the 203 pF before
took 0.14 mm2, most of the block's area. The sizes of the rows are parameters at the top of the
drawing script, matched by the schematic devices MDEC1 to MDEC9.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Reason
   * - ``DECAP_LENGTH``
     - 3 um
     - The channel's resistance corner is near 0.84 GHz times (5 um / L) squared, 2.3 GHz at
       3 um. That is above the ring's highest frequency at every corner and far above the
       regulator's loop. The kit's model shows no channel resistance, so no bench would see a
       longer gate's loss.
   * - ``DECAP_FINGER``
     - 11 um
     - Three rows of 11 um make a bank of 34.6 um, so no point of it is more than 20 um from a
       substrate tap.
   * - ``DECAP_FINGERS``
     - 72
     - 72 fingers at a 3.38 um pitch span the ring row.
   * - ``DECAP_ROWS``, ``DECAP_BANKS``
     - 3 and 3
     - Nine rows give 21,384 um2 of gate, enough for the slow corner with 3.5% to spare.

The ``osc_decap`` deck (``benches/blocks/osc_decap.sp``, ``python3 -m clorail.run
benches/blocks/osc_decap.sp --corner CORNER``) measures the nine rows on the kit's model with a
10 MHz AC source on the gate at vreg from 0.55 to 1.0 V in 50 mV steps, beside the 32 MIM units
that they replace. The decoupling must be at least what the MIM gave at every corner, so that
the regulator's dynamics stay as designed. The MIM follows the corner's capacitor models and the
gate oxide its MOS models, so the slow corner sets the size and typ and fast carry more than
before.

.. list-table::
   :header-rows: 1

   * - Corner
     - nmos, lowest and highest over vreg (pF)
     - Gate (fF/um2)
     - 32 MIM units (pF)
     - Gate leakage at vreg 1.0 V (uA)
   * - typ
     - 245.7, 266.0
     - 11.49 to 12.44
     - 203.1
     - 3.19
   * - slow
     - 231.4, 252.3
     - 10.82 to 11.80
     - 223.5
     - 1.58
   * - fast
     - 261.4, 279.6
     - 12.23 to 13.08
     - 182.8
     - 6.98

Series resistance is estimated from the drawn geometry with the kit's sheet and via resistances.
The vss side (source and drain strips, Via1 to Via3 and the Metal4 and Metal5 stripes) comes to
about 0.06 ohm and the vreg side (Via1 and Via2 at the gate bars, the bars themselves and the
TopMetal1 stripes) to about 0.03 ohm. About 0.1 ohm in all stands beside the channel's own
0.28 ohm at 3 um, and puts the zero that it makes with the rows above 6 GHz.

The gate leakage is drawn from vreg and so adds to the ring's supply current. It reaches
23.5 uA at fast and 125 C (the same deck with ``--temp 125``), under 1% of the ring's 2 to 4 mA.

The regulator's own deck as it then stood (``benches/blocks/regamp_loop.sp``, which then repeated
the pass device and decoupling of the block and broke the loop with an inductor) gave the loop
through the new decoupling as follows, on the amplifier before its repair for headroom. The loop's
phase margin was held, and its bandwidth fell with the larger capacitance at typ and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, MIM and nmos (degrees)
     - Unity gain, MIM and nmos (MHz)
     - Closed-loop bandwidth, MIM and nmos (MHz)
   * - typ
     - 73.7, 73.7
     - 57.2, 45.0
     - 74.4, 57.8
   * - slow
     - 71.9, 73.3
     - 56.8, 51.1
     - 77.8, 69.2
   * - fast
     - 71.0, 68.0
     - 68.4, 47.4
     - 89.7, 62.8

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd
     - Metal2
     - pass device's source strap
   * - vss
     - Metal1
     - left end of the row's foot rail, joined to the Metal5 sheet
   * - gate
     - Metal1
     - right end of the pass device's gate bar
   * - vreg
     - Metal1
     - left end of the row's head rail, joined to the TopMetal1 strap
   * - band0, band1, band2
     - Metal3
     - left ends of the band tracks over the switches
   * - osc, oscb
     - Metal3
     - left end of the output stage

Capacitor units
~~~~~~~~~~~~~~~

The band units are parameters at the top of the drawing script, so that the band set can be
re-centred on the extracted ring. The schematic must carry the same values, since LVS compares
them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Schematic devices
   * - ``BAND_WIDTH``, ``BAND_LENGTH``
     - 12.2 by 13.8 um
     - CB11 to CB37
   * - ``FIXED_WIDTH``, ``FIXED_LENGTH``
     - 12.6 by 28 um
     - CFIX1 to CFIX3

Band switches
~~~~~~~~~~~~~

Each band unit's bottom plate is grounded by an nmos switch drawn under it. The switches are
12, 24 and 48 um wide for bits 0, 1 and 2 (MSW10 to MSW32), all with 6 um fingers, so the
on-resistance halves as the capacitance doubles and every bit has about the same RC. The gate bar
is contacted on poly left of the device only, so the drain strips leave over the bar on Metal1
into a Metal1 and Metal2 bar across the whole device with two rows of Via1 (2 by 3, 2 by 5 and
2 by 9 cuts). The Metal2 bar ends in a stack beside the device, 1.4 by 7.05 um with 3 by 15 cuts
of each of Via2, Via3 and Via4, and a 1.4 um Metal5 riser takes the drain up to the plate. The
stack's Metal3 stays below the band tracks. The sources go down on Metal1 to the switch rail,
which is Metal1 to Metal3 joined by Via1 and Via2 arrays. The rail is tied to the vss sheet under
the row at both ends of every group by Metal5 strips, 6 um wide up to the rail, and the first
group has a strip of its own at its left, so every group sees the same rail. The top plates of a
node's bank come down to its track on a 2.4 um Metal4 riser through 2 by 4 TopVia1, 5 by 5 Via4
and 5 by 2 Via3 cuts.

The drawing before had single cuts on Via1 to Via4 along each drain path, about 36 ohm at the
kit's typical values, beside 6, 12 and 24 um switches. The capacitance-only extraction leaves
that resistance out, so the simulated band set could not show it.

The on-resistance below is the operating point of each schematic switch with its gate at the
corner's vdd and its drain 1 mV above vss, and the unit's capacitance is an AC run of one
cap_cmim of 12.2 by 13.8 um at 0.5 V. Both come from one scratch deck run with
``python3 -m clorail.run DECK --corner CORNER`` at each corner (schematic devices). The series
resistance is estimated from the drawn geometry with the kit's extraction values, typical
(contact 17 ohm, Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm, Metal1 0.110 and Metal2 to Metal5
0.088 ohm a square) and high-end (22, 20, 4.0, 0.135 and 0.103). A strip that collects its
current along a 6 um finger counts a third of its end-to-end resistance, the via stacks are
solved as ladders of cut rows, and the rail is taken from the switch's centre to the strips on
both sides. It counts the switch's own path from the plate to the vss sheet. The RC of a bit is
its on-resistance and series resistance times its units, with the typical values at typ and the
high-end values at slow. The stage's share is a sixth of the period at the top of the fastest
band that turns the bit on, from the vco bench below.

.. list-table::
   :header-rows: 1

   * - Bit
     - On-resistance, typ, slow, fast (ohm)
     - Series resistance, typical and high-end values (ohm)
     - Capacitance, typ and slow (fF)
     - RC, typ and slow (ps)
     - Stage's share, typ and slow (ps)
   * - 0
     - 51.1, 70.2, 43.4
     - 7.6, 11.5
     - 255, 280
     - 14.9, 22.9
     - 195, 272
   * - 1
     - 25.5, 35.1, 21.7
     - 5.5, 8.3
     - 509, 560
     - 15.8, 24.3
     - 232, 325
   * - 2
     - 12.8, 17.5, 10.9
     - 4.0, 6.0
     - 1018, 1120
     - 17.0, 26.4
     - 306, 433

Of bit 0's 7.6 ohm at typical values, 5.6 ohm is on the drain side (2.4 ohm of it in the
contacts and Metal1 strip of the one drain finger, 1.5 ohm in Via1 and 0.8 ohm in the stack),
1.4 ohm in the source fingers and 0.6 ohm in the rail and strips. Bit 2 has 2.8, 0.6 and 0.6
ohm. The node's riser to its top plates adds about 2.2 ohm, which every unit of the node and its
fixed capacitor share. The schematic carries these figures beside each bit's switches.

The node's own wiring from its driver was not changed and is not in these figures. Each ring
stage drops to its node's track through one Via2 cut at the top of a 0.3 um Metal2 riser, about
11 ohm, and the track runs 0.6 um of Metal3 for 79 um (nodes 1 and 2) or 107 um (node 0) to the
bank's riser, 11.6 and 15.7 ohm. That is 23 to 27 ohm between every stage and its whole load.

The bits' effect on the period stays binary. In the vco bench's runs below, bits 1 and 2 lengthen
the period 2.04 to 2.06 and 4.11 to 4.17 times as much as bit 0 at every corner and both ends of
the window, and the steps between neighbouring bands lie within 4.9% of their mean. The bench
simulates the extracted netlist, so the series resistance is not in these figures.

Extraction
~~~~~~~~~~

Magic extracts the drawn block with capacitance only and lists each transistor finger as its own
device, 823 in all. ``tools/merge_fingers.py`` joins the fingers of each transistor into one
device with the drawn widths, diffusion areas and perimeters. The nine decoupling rows share
their nodes and size, so they become one device of 648 fingers, and the netlist holds 35
devices with all of Magic's capacitance. Both configurations simulate that netlist (``extracted``
in their clorail_osc entries), and signoff checks that it matches the schematic and holds Magic's
capacitance. Simulated finger by finger, the ring ran about 6% slower and its tuning runs took
twice as long.

Results
~~~~~~~

``signoff run signoff/clorail_osc.toml --only drc,lvs,pex,goals`` on the drawing with the
redrawn band switches found no DRC violation, matched all 67 devices and 9 ports, and reported
50,514 um2 and 4,660 fF of extracted wiring capacitance. With the planted fault (now the Metal5
riser of every switch stopping 0.4 um short of its plate) applied to a copy of the tree,
``signoff run signoff/clorail_osc.toml --only lvs`` failed on the unmatched switch nets. The
faults check itself was not run. The bands moved as follows, from one bench at one corner on
the redrawn block (extracted oscillator, the level buffer and bias schematic), beside the CI run
of commit c14dd50 before it.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Row
     - Redrawn switches
     - CI run of c14dd50
     - Run time (s)
   * - osc, slow
     - osc_range_high (MHz)
     - 751.47
     - 774.6
     - 31
   * - osc, typ and fast
     - osc_range_high (MHz)
     - 1033.91, 1419.29
     - 1067, 1465
     - 40, 36
   * - vco, typ
     - range_low, range_high (MHz), band_overlap (%)
     - 181.73, 1040.24, 75.35
     - 182.5, 1074, 75.0
     - 353
   * - vco, slow
     - range_low, range_high (MHz), band_overlap (%)
     - 134.86, 755.58, 63.87
     - 135.5, 779.1, 63.9
     - 293
   * - vco, fast
     - range_low, range_high (MHz), band_overlap (%)
     - 268.07, 1430.06, 73.89
     - 269.5, 1477, 73.7
     - 469
   * - vco, typ, slow and fast
     - clk_duty (%)
     - 48.61, 49.59, 47.22
     - 48.6, 49.6, 47.2
     - 353, 293, 469

The osc runs were ``signoff sim signoff/clorail_osc.toml osc --corner CORNER`` and the vco runs
``signoff sim signoff/clorail.toml vco --corner CORNER``. The wider switches' drains add about
25 fF to each node with every bit off, so the top of band 0 fell by about 3% at every corner. The slowest band at
fast stays 10.6% under 300 MHz and the fastest band at slow 25.9% over 600 MHz.

``signoff run signoff/clorail_osc.toml --only drc,lvs,pex,goals -j 2`` on the drawing with the
nmos decoupling, before the switches were redrawn, found no DRC violation in the kit's KLayout deck, matched all 67 devices and 9
ports in LVS, and reported 50,514 um2 against the goal of 60,000 um2 and 4,596 fF of extracted
wiring capacitance. The 32 MIM units had made the block 170,101 um2 with 866 fF. Of the rise in
wiring, about 3.7 pF lies between vreg and vss inside the decoupling array and adds to it. Each
ring node carries about 101 fF, 0.4 fF more than before, from the TopMetal1 stripes that cross
the row. With the planted fault ``tests/faults/band_plate_open.patch`` (the band plates left
off their switches) applied to the new drawing, ``signoff run signoff/clorail_osc.toml --only lvs``
failed on the unmatched switch nets. The faults check itself was not run.

The osc bench (``benches/osc.py``) drives vreg from a source through 1 ohm with the pass device
off, keeps band 0, and loads osc and oscb with the schematic level buffer. vreg is set at each
corner to the value that the regulated ring reached at vc 0.55 and 0.75 V in band 0 in the vco
bench of the sign-off run at commit 777cb7c. The last column compares the extracted ring with that
run's schematic ring with wire loads at the same vreg.

.. list-table::
   :header-rows: 1

   * - Corner and drawing
     - Top of vreg (MHz)
     - Bottom of vreg (MHz)
     - Extracted over schematic with wire loads, top and bottom
   * - typ, nmos decoupling
     - 1066.5
     - 499.2
     - 1.078, 1.077
   * - typ, MIM decoupling
     - 1066.8
     - 499.3
     - 1.078, 1.077
   * - slow, MIM decoupling
     - 774.8
     - 383.1
     - 1.082, 1.081
   * - fast, MIM decoupling
     - 1465.4
     - 704.5
     - 1.074, 1.075

The MIM rows are from the CI run of commit a3d9229, and the nmos row from
``signoff sim signoff/clorail_osc.toml osc --corner typ`` on the new drawing (31 s). The bench
holds vreg from its source, so the decoupling does not enter it, and the ring's nodes moved by
0.4 fF. The slow and fast corners were not run on the new drawing.

The oscillator's rows were run on the new drawing one bench at one corner, osc with
``signoff sim signoff/clorail_osc.toml osc --corner typ`` and the others with
``signoff sim signoff/clorail.toml BENCH --corner CORNER`` (extracted oscillator, the other
blocks schematic). The last column but one is the CI run of commit f45f3b8
with the MIM decoupling.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Row
     - nmos decoupling
     - MIM decoupling
     - Run time (s)
   * - osc, typ (``signoff/clorail_osc.toml``)
     - osc_range_high (MHz)
     - 1066.55
     - 1067
     - 31
   * - vco, typ
     - range_low, range_high (MHz)
     - 182.53, 1073.55
     - 182.4, 1074
     - 283
   * - vco, typ
     - band_overlap, clk_duty (%)
     - 75.06, 48.63
     - 75.1, 48.6
     - 283
   * - vco, slow
     - range_low, range_high (MHz)
     - 135.44, 779.03
     - 135.4, 779.2
     - 233
   * - vco, slow
     - band_overlap, clk_duty (%)
     - 63.97, 49.58
     - 63.9, 49.6
     - 233
   * - regstep, typ
     - regulator_step (%)
     - 8.98
     - 5.53
     - 90
   * - psr_cancel, slow
     - pushing_cancel (MHz/V)
     - 31.95
     - 31.94
     - 325
   * - psr_fallback, slow
     - pushing_fallback (MHz/V)
     - 52.70
     - 52.67
     - 329
   * - model, slow
     - jitter (ps rms, estimate)
     - 8.94
     - 8.92
     - 654
   * - model, slow
     - bandwidth_low, bandwidth_high (MHz)
     - 3.104, 3.907
     - 3.19, 3.83
     - 654
   * - model, slow
     - peaking (dB), relock (us)
     - 0.918, 5.62
     - 0.90, 5.62
     - 654
   * - model, slow
     - supply_tone_jitter (ps peak-to-peak)
     - 2.287
     - 2.25
     - 654

The model bench's run at slow measured the regulator's closed-loop bandwidth at 63.1 MHz, and its
slew and warm relock rows are not built, as before. The band set did not move, so it was not
re-centred. The regulator's step overshoot rose at typ with the larger decoupling, from the step
down (3.71% up, 8.98% down), and at fast, where the rows carry 43% more than the MIM did, the
regstep bench read 14.99% against its limit of 10% once the amplifier was extracted too. The
amplifier's lead capacitor grew from 1.5 to 3.7 pF for it (section clorail_regamp), and the
figures of the table above were taken before that change.

The first drawing had the 240 fF fixed capacitor of the schematic, and its extracted ring ran at
1.35 to 1.43 times the schematic with wire loads, since the drawn wiring is about 100 fF a node
against the 388 fF that was estimated. The fixed capacitor was lengthened to 28 um (about
530 fF). Simulated finger by finger, the slowest band at fast then reached 282 MHz, 6% under
300 MHz, so the band unit grew from 12.2 um square to 12.2 by 13.8 um.

clorail_lf
----------

The loop filter is drawn by ``layout/clorail_lf.py`` from the kit's PCells (rppd, cap_cmim,
sg13_lv_nmos, sg13_lv_pmos) and standard cells (inv_1, inv_2, nand3_1, nand4_1, nor2_1). C1 takes
most of the block, so it sets the floorplan: its sixteen 57.7 um units form a 4 by 4 array whose
bottom plates are one Metal5 sheet on vss and whose top plates are joined to each other on
TopMetal1. Everything else lies in one strip along the array's top edge.

Floorplan
~~~~~~~~~

Next to the array's top edge run two buses, mid on TopMetal1 (tied to the top row of C1 by two
tabs) and vc on Metal5. Above them is the switch block. Its NMOS row stands on a vss rail with
substrate taps, the standard cells sit in the middle row, and the PMOS row shares their NWell and
ends in a vdd rail with well taps. The block is cut into six slices. Each of the four middle
slices holds one tap's four switches, the CMOS pair to mid and the smaller pair to vc, with the
nand3 and inv_2 that decode it placed between the NMOS and PMOS gates, so sel and selb reach their
gate bars by short Metal2 jumpers across the cells' rails. The left slice holds the psel inverters
and the ladder's NMOS enable under its inverter, and the right slice the nand4 and nor2 with the
ladder's PMOS enable over them. The ladder's five rppd units lie above the switch block with one
tap over each slice, so each tap reaches its switches by a straight Metal3 riser. mid and vc go
down from each slice to their buses on Metal3.

R's four units stand in a row to the right of the switch block, above the buses, joined top
and bottom in turn so that both ends (vc and mid) face the buses. C2 sits above the array's corner
beside R's vc end, and its bottom plate joins the array's vss sheet. The psel, preset and selb
nets run on Metal4 tracks over the NMOS row, where nothing else uses that layer. The array's vss
sheet climbs to the block's vss rail by a Metal5 strap at the left edge.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd
     - Metal1
     - left end of the PMOS row's well-tap rail
   * - vss
     - Metal1
     - left end of the NMOS row's substrate-tap rail, joined to C1's and C2's Metal5 sheet
   * - vc
     - Metal5
     - vc bus, next to C2
   * - preset, psel0, psel1
     - Metal4
     - left ends of their tracks

Wiring resistance
~~~~~~~~~~~~~~~~~

The extraction gives capacitance only, so the series resistance of the drawing was estimated from
its geometry with the kit's typical sheet resistances (Metal1 0.110, Metal2 to Metal5 0.088 and
TopMetal1 0.018 ohm a square, 9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1) and written beside
the devices in the schematic.

.. list-table::
   :header-rows: 1

   * - Path
     - Estimate
   * - along R, straps and vias at both ends
     - about 20 ohm (0.3% of R)
   * - TopMetal1 strap from R to the farthest C1 unit
     - under 1 ohm
   * - PMOS switch to mid, and to its ladder tap
     - about 20 and 30 ohm
   * - NMOS switch to mid, and to its ladder tap
     - about 18 and 33 ohm
   * - vc switches to vc
     - about 38 ohm (NMOS) and 40 ohm (PMOS)

Most of it is single vias between the switches' straps and their risers. The two mid switches of a
tap share the path, so about 25 ohm lies between a tap and mid, which would lengthen the preset
settling by about 7% against the 370 ohm that the bench measures.

Results
~~~~~~~

``signoff run signoff/clorail_lf.toml --only drc,lvs,pex -j 2`` found no DRC violation, matched
the layout to the schematic (82 devices and 38 nets after signoff's merges, 6 ports), and
reported 63,897 um2 and 433 fF of extracted wiring capacitance. The lf bench on the extracted
block (``signoff sim signoff/clorail_lf.toml lf --corner CORNER``, one corner a run) read the
figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (kOhm)
     - C1 (pF)
     - C2 (pF)
     - lf_bandwidth (MHz)
     - filter_peaking (dB)
   * - typ
     - 6.507
     - 80.43
     - 1.570
     - 3.307
     - 1.031
   * - slow
     - 7.247
     - 88.46
     - 1.722
     - 3.344
     - 0.816
   * - fast
     - 5.850
     - 72.42
     - 1.419
     - 3.295
     - 1.314

On the schematic at typ the same bench read 6.506 kOhm, 80.30 pF and 1.544 pF, so the drawing adds
about 0.13 pF to C1 and 0.03 pF to C2. The planted fault ``tests/faults/filter_unit_length.patch``
(R's units drawn 6.6 um long) was applied to a copy of the tree and caught by LVS, which compares
the series units' merged length. The faults check of the configuration itself was not run.


clorail_regamp
--------------

``layout/clorail_regamp.py`` draws the regulator's error amplifier with its bias legs, the enable,
the feedback divider, the lead and lag capacitors and the feedforward path from the kit's PCells
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). ``make layout`` writes
``build/layout/clorail_regamp.gds``, and ``make pex`` the merged netlist
``build/extracted/clorail_regamp.merged.spice`` that ``signoff/clorail_regamp.toml`` simulates.

Floorplan
~~~~~~~~~

The NMOS row stands on the vss rail at the foot of the block, and the PMOS row hangs from the vdd
rail in one NWell above it. Between the two rows runs a channel of 21 Metal3 tracks, one for each
net that joins devices, and every device turns its gate bar towards the channel and reaches its
tracks by Metal2 risers. Both rows are placed outwards from one axis. The input pair MIN1 and MIN2
sits on it inside a guard ring of p+ substrate taps under Metal1: a strip 1.4 um outside each end
of the pair and one 0.5 um above the pair's gate bars, closed at the foot by the taps of the vss
rail. Beside the ring are the mirror diode MNB1 on the left and the output cascode MNC2 and mirror
MNB2 on the right. Above the pair the folding sources MPS1 and MPS2 and their cascodes MPC1 and
MPC2 are mirrored the same way. The bias legs and the NMOS side of the feedforward inverters are at
the left end of the NMOS row, the tail source and the enable switch at its right end, and the
remaining PMOS devices (bias diodes, MOFF, MLAG and the feedforward inverters) at the ends of the
PMOS row. The script stops the drawing if two nets' Metal2 risers meet, and spacings of 1 um after
MPS1 and after MBP2 in the PMOS row keep the risers apart.

The four rppd units of the divider stand side by side to the right of both rows, all in the
same direction, joined in series by Metal1 at alternate ends, so that no riser of the PMOS row
passes over them. vreg enters at the foot of the first unit and the last unit's foot drops
straight onto the vss rail. The capacitors are in one row above the PMOS row with nothing beneath
them: the two lag units, whose top plates are joined on TopMetal1 and bottom plates on Metal5
across the 3 um gap between them, then the lead capacitor and the two feedforward capacitors, into
div2 and into vfb. Each capacitor has its low-impedance node on the bottom plate, over the
substrate: lag (held at vdd by MLAG) under gate, vreg under vfb, and ffdrive under div2 and under
vfb. Each capacitor's plates come down on Metal4 to their tracks, and the script stops the drawing
if a drop would cross a divider unit. The lead capacitor is drawn 63.7 by 56.55 um, as tall as the
lag units, so that the row keeps its height in the tile top. The first feedforward capacitor stands
above the divider and drops its tabs between the units, and the upper one stands beyond them.

Every device's fingers are at most 10 um, so that no finger's far end is more than 20 um from the
well or substrate tie on its rail (the kit's rule LU.a).

The block takes 24,142 um2 (the bounding box of ``build/layout/clorail_regamp.gds`` at 0c78e91,
where ``signoff run signoff/clorail_regamp.toml --only drc,lvs`` passed), 229.6 by 105.2 um, of
which the capacitor row is 61 um in height. It took 21,566 um2 before the upper feedforward
capacitor and the wider lead capacitor, 20,662 um2 before the folding sources and the tail source
were widened for headroom, and 18,769 um2 with the first drawing's 32 um lead capacitor. The MIM
is 10,769 um2: 6,396 in the lag units, 3,602 in the lead and 502 and 269 in the feedforward
capacitors.

Extraction gives 15.8 fF from gate and 18.9 fF from vfb to the substrate (vss), against 59.9 and
34.4 fF with gate and vfb on the bottom plates. vfb's share is now the divider's units, its
Metal3 track and the riser to MIN1, and vc has 8.3 fF (``build/extracted/magic/clorail_regamp.spice``).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd
     - Metal1
     - left end of the PMOS row's rail
   * - vss
     - Metal1
     - left end of the foot rail
   * - vc, vreg, gate, ff_en, en, ib
     - Metal3
     - left ends of their channel tracks

Series resistance
~~~~~~~~~~~~~~~~~

The extraction gives capacitance only, so the resistance of the long wires is estimated from the
drawn lengths at the kit's typical sheet resistance (135 mohm a square on Metal1, 103 mohm on
Metal2 to Metal5) and noted beside the device that each wire loads in the schematic. The largest
are the vreg track from the port to the divider (about 49 ohm, 0.6% of the divider), the wiring
from MFFN2 to the feedforward capacitor (49 ohm), vfb from the divider to MIN1 (42 ohm) and the
lag node from MLAG to the lag units (28 ohm). None of them is simulated.

Results
~~~~~~~

The figures below were run on the drawing of commit e802984, extracted (``make layout pex``),
outside CI. ``signoff run signoff/clorail_regamp.toml --only drc,lvs`` found no DRC violation and
an LVS match, with Magic's 232 fingers merged into the schematic's 24 transistors and 693 fF of
extracted wiring capacitance. With ``tests/faults/lag_unit_open.patch`` applied (the TopMetal1
strap between the lag units left out) and the block redrawn, LVS failed.

The regamp bench (``benches/regamp.py``) runs the amplifier as extracted at each point of its rows
(vdd 1.14 and 1.26 V, -40 and 125 C, at each corner) and finds the operating point there in the
same run. Two tuning runs of the extracted ring with the level buffer, in the band of the corner's
entry in ``clorail/ring.py``, give vc for 600 MHz, and a third run there must be within 2% of it.
The ring's load is the line of the pass device's current, less the regulator divider's, against
vreg. The amplifier's ib comes from clorail_bias itself in the loop's deck, once at wcs and once at
bcs passives, and the worse of the two and of the two modes is judged. The loop is cut between the
amplifier's output and the pass device's gate for AC only, and its gain is measured by
Middlebrook's double injection, which keeps the gate's load on the amplifier. A point takes 60 to
110 s, most of it in the three ring runs.

``signoff run signoff/clorail_regamp.toml`` at 3932b27 (extracted amplifier and oscillator,
schematic bias and level buffer) gave a phase margin of 63.78 to 68.61 deg over the twelve points,
least at fast, 1.26 V, -40 C, and a DC loop gain of 51.04 to 62.34 dB, least at fast, 1.14 V,
125 C. Both rows are held open by signoff only because clorail_bias and clorail_lvlbuf have no
layout yet. The same bench on the amplifier before the repair read 34.12 dB at fast, 1.14 V, 125 C
and 59.63 deg at slow, 1.14 V, 125 C with bcs passives. The extraction gives vfb 18.88 fF and
gate 15.76 fF to the substrate, which the bench prints. On the schematic every transistor of the
amplifier and its bias legs (the switches and the triode MLAG aside) stayed in saturation at every
point in both modes, the folding sources closest (21 mV above vdss at ss, 1.14 V, -40 C).

The regulator step was run with ``signoff sim signoff/clorail.toml regstep --corner C`` on this
drawing: 5.82, 4.80 and 4.52% at typ, slow and fast (4.43, 0.93 and 7.62% before). psr_cancel read
24.34 and 33.41 MHz/V at typ and slow (21.48 and 32.40 before), each set by the 4 MHz tone,
and psr_fallback 57.16 MHz/V at slow (54.82 before).

The drawing of 0c78e91 adds the upper feedforward capacitor (0.4 pF from ffdrive into vfb) and
widens the lead capacitor to 5.3 pF. ``signoff run signoff/clorail_regamp.toml --only drc,lvs``
found no DRC violation and an LVS match on it, and so did the same run of
``signoff/clorail_top.toml``. With ``signoff sim`` on this drawing the regamp bench read a least
phase margin of 62.96, 62.64 and 63.01 deg at typ, slow and fast, each at 125 C and 1.26 V, and a
least DC loop gain of 53.29, 55.33 and 50.68 dB, and the regstep bench 4.62, 3.30 and 5.57%.

clorail_cp
----------

``layout/clorail_cp.py`` draws the current-steering pump from the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, rppd, cap_cmim) and five sg13g2_inv_1 cells. It takes 11,715 um2, 152.8 by
76.7 um (signoff's figure clorail_cp.area_um2), with 820 um2 of MIM in its two capacitors. The
first drawing took 48,822 um2, since each of its eight channels carried one track for every net
that it served and 28 Metal4 columns ran down its left edge.

Floorplan
~~~~~~~~~

Five rails cross the block: vss at the foot (R0) and between the NMOS rows (R1), and vdd under
the switches' PMOS row (R2) and between the reference rows (R3, R4). Every transistor row stands
on one of them or hangs from one, turns its gate bars towards the channel that it faces, and
reaches its Metal3 tracks there by Metal2 risers (sources off the rail by Metal4). Two rows face
each channel, and nets that only part of a channel uses share a lane with others in other
stretches of it. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - Resistor row on R0
     - the divider's four 0.5 by 40 um units lying along the rail, turned, at the left; the twelve
       1 by 6.06 um units of the reference resistor standing side by side at the right, under the
       pass device MNP
   * - Channel 0
     - vdd, vref, xref, pmir, tsum
   * - NMOS mirrors, hanging from R1
     - MNC, MNS and MND (L = 12 um) in halves of one finger, common-centroid about the down
       source, a dummy at each end
   * - NMOS row, standing on R1
     - the trim inverters and NMOS trim gates, the hold inverter, the down switches and their
       gating, the dump buffer's pair interleaved between dummies, the NMOS bias, the amplifier's
       load and MNP
   * - Switches' channel
     - 14 lanes for the steering, trim and amplifier nets
   * - PMOS row, hanging from R2
     - the PMOS trim gates, the up switches and their gating, the buffer's loads and the
       amplifier's pair, each interleaved between dummies, with MPPB and MPTAIL
   * - PMOS up mirror, standing on R2
     - MPS and MPU in halves of two fingers about the up source, a dummy at each end
   * - Channels d and f, and three reference rows about R3 and R4
     - MPR, MPBASE and MPTRIM0 to MPTRIM3 (L = 4 um)

The steering switches decide the pump's net charge. The out and dump switches of each side
stand in the middle of their row, the up gating to their left and the down gating to their right,
and each up device sits half a pitch off its down neighbour across the switches' channel, so the
two sides are mirror images and the risers of both rows interleave. The down switches stand over
MND's two halves and the up switches hang over MPU's, and each pair of sources reaches its
switches on Metal4 straight across the rail between them, pd over R1 and pu over R2, so neither
source takes a track. out lies between hold and dump, away from the switches' gate tracks. Beside
gdndump it took a charge kick at every edge of a down pulse, and the reference spur read 8 dB
higher. The trim gates and inverters are at the left end of the switches' channel and the
amplifier at its right, so no static track runs past the switches, and the PMOS trim gates take
their own stretch of their row, so none of their risers passes one of the NMOS row's.

Each matched set keeps its devices side by side in one orientation. The three reference rows each
hold a share of every device (MPR in two parts about MPBASE, MPTRIM3 and MPTRIM1 to the left and
MPTRIM0 and MPTRIM2 to the right, between dummies), so that a gradient across the rows moves the
reference and the trim alike. The reference resistor's twelve units and the divider's four lie in
one direction each. The PMOS devices of the amplifier's side of the switches' row are moved right
in 0.1 um steps until their risers clear those of the NMOS row below, and stay in the order
written.

The nets that several channels share (vdd, vss, tsum, pmir, pref, gbit0 to gbit3) come down nine
Metal4 columns at the left edge. xref and vref rise from channel 0 to the amplifier on Metal4
columns at the pass device. The compensation and dump capacitors lie over the right end of the
NMOS rows, their top plates brought to their tracks in the switches' channel by a Metal4 stub and
their bottom plates down to R1 on vss, so the reference resistor and the bias sit under a vss
plate.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd, vss
     - Metal4
     - foot of the net's column at the left edge
   * - trim0 to trim3, hold, up, upb, dn, dnb, out, ib
     - Metal3
     - left end of the net's track in the switches' channel

Series resistance
~~~~~~~~~~~~~~~~~

The extraction gives capacitance only. The resistance of the longer paths was estimated from the
drawn lengths with the kit's typical figures (Metal2 to Metal5 0.088 ohm a square, 9 ohm a
Via1 to Via4 cut, 2.2 ohm a TopVia1 cut), and most of it is in single via cuts.

.. list-table::
   :header-rows: 1

   * - Path
     - Estimate
   * - from the amplifier's sense point on the xref column to the reference resistor
     - about 31 ohm, 0.16% of the chain
   * - from each out switch's drain to out
     - about 22 ohm, up and down alike
   * - from the dump switches to the dump MIM
     - about 57 ohm
   * - from MND and MPU to their switches (pd and pu)
     - about 30 ohm each, in series with a current source

The schematic's notes beside these devices were written for the first drawing and are not
changed here.

Results
~~~~~~~

``signoff run signoff/clorail_cp.toml --only drc,lvs,pex`` at commit 40438c5 found no DRC
violation, matched the layout to the schematic and reported 11,715 um2 and 729 fF of extracted
wiring capacitance (993 fF on the first drawing).

The cp bench (``benches/cp.py``) runs the extracted pump alone at trim code 8 with ib from a
10 uA source across 2.7 MOhm, the bias's output resistance. up, upb, dn and dnb come from kit
inverters, and out is held at vc by a source. Each vc gets one run with a pair of 0.5 ns up and
down pulses, then up held on alone and dn held on alone. The net charge over 16 ns around the
pair, less the quiescent current's, is given as a share of Icp times 0.5 ns. The figures below
are from ``signoff sim signoff/clorail_cp.toml cp --corner CORNER`` at commit 40438c5, one
corner a run (extracted layout), each in about 35 s. The last column is the first drawing's worst
share in the CI run of c14dd50.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst share (%)
     - At vc (V)
     - Share at 0.55, 0.60, 0.65, 0.70, 0.75 V (%)
     - Icp at 0.65 V (uA)
     - First drawing (%)
   * - typ
     - 3.67
     - 0.55
     - 3.67, 3.20, 2.33, 1.33, 0.25
     - 12.67
     - 3.77
   * - slow
     - 3.31
     - 0.60
     - 2.84, 3.31, 3.08, 2.00, 0.29
     - 10.76
     - 7.50
   * - fast
     - 5.09
     - 0.55
     - 5.09, 4.66, 3.82, 2.79, 1.82
     - 14.96
     - 5.29

The loop's pump rows were run on the new extraction at typ only, with the other drawn blocks
extracted and the rest schematic. ``signoff sim signoff/clorail.toml pump_window --corner typ``
read 2.146% (2.15 in the CI run of c14dd50). ``signoff sim signoff/clorail.toml pump --corner
typ`` at the drawing of commit ad14aa4 read pump_match 1.763% (ten samples, 0.173 to 1.763) and
reference_spur -63.03 dBc, where the first drawing read 2.171% and -67.91 dBc in the same bench
on this machine. vc's ripple was 641 uV peak to peak against 540 uV. On the new drawing out
carries 14.3 fF of wiring against 32.2 fF, of which 3.6 fF to dump against 15.5 fF, and its
coupling to the up switch's gate net (0.75 fF) is no longer matched by the down switch's
(0.59 fF). The spur rows at slow and fast were not run on the new drawing.

The planted fault ``tests/faults/steering_gates_at_edge.patch`` takes the gate nets of the two
out switches to edge columns, on Metal3 tracks of 80 to 90 um. DRC and LVS still pass on it, and
the cp bench on a patched copy (``make pex``, extracted layout) read 13.20% at typ (at 0.75 V)
and 72.25% at slow. The faults check of the configuration itself was not run.

clorail_bias
------------

``layout/clorail_bias.py`` draws the constant-gm reference and its start-up injector from the
kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). It takes 2,037 um2, 93.0 by 21.9 um
(signoff's figure clorail_bias.area_um2), with 800 um2 of MIM in its two capacitors.

Floorplan
~~~~~~~~~

The NMOS row stands on the vss rail at the foot of the block and the PMOS row hangs from the vdd
rail at its head, in one NWell. Between them runs a channel of nine Metal3 tracks, one a net, and
every device turns its gate bar towards the channel and reaches its tracks by Metal2 risers. The
tracks are ordered so that nets of the NMOS row lie low and nets of the PMOS row high (rsrc at the
bottom, the three outputs at the top), and the script stops the drawing if two nets' risers meet.

The five PMOS devices on pbias (MP3, MP4 and the outputs MPO1 to MPO3) are one PCell of 24 fingers
of 3 by 2 um under one gate. Each drain column serves two fingers, so each device takes two
columns, placed in common centroid about the middle of the row (MP4, MPO2, MP3, MPO3 and MPO1 from
the middle outwards on both sides), with a dummy pair of fingers at each end. The dummies' gates
have a bar of their own on the rail side, tied to vdd through the source strips that it crosses,
so LVS drops them. The 1:4 pair of the core stands below the mirror: MN2 in two halves of two
4 um fingers on either side of MN1, on one gate bar, between two dummies. Each half of MN2 takes
its sources on a Metal1 bus under it to the rsrc track.

The start-up devices follow in each row: the 20 um pull-up MS1, the enable inverter's PMOS and
MD1 in the PMOS row, and MS2, MS3, MD2, MD3 and the enable inverter's NMOS in the NMOS row. The
source resistor RS lies along the vss rail at the right end of the NMOS row as one rppd unit of
1 by 37.5 um, as in the schematic. Its right head drops straight onto the rail and its left head
rises to the rsrc track.

The two MIM capacitors lie over the rows at the left end. Each has its supply on the bottom plate
(vdd under pbias for CP, vss under nbias for CN), taken down to its rail by a stack inside the
plate's own outline, so the plates shield the mirror and the pair below them. Each top plate runs
out on TopMetal1 to a Metal5 island beside the capacitor and down to its track.

Changes to the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Change
     - Reason
   * - MP3, MP4, MPO1 to MPO3
     - 12/2 in 4 fingers in place of 2
     - two drain columns each, for the common centroid
   * - MS2
     - 1/4 in place of 4/2
     - at 4/2 it carried MN1's current and cleared kick once the core reached about 0.2 uA, and
       the core took the rest of the start on its own: 0.53 us at slow on the schematic as it
       stood, over the row's 0.5 us. At 1/8 of MN1 the injector holds until the core is near its
       own current (0.29 us at slow), and kick still settles at 28 to 79 mV at the three corners
       and at ff, 1.14 V, 125 C and ss, 1.26 V, -40 C (schematic), where MS3, whose source is
       nbias at 0.36 to 0.44 V, is off; the outputs moved by 0.2% at most
   * - CP
     - plates exchanged, pbias on the top plate
     - vdd on the bottom plate over the rows
   * - CW1 to CW5
     - removed
     - the extraction gives the wiring

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd, vss
     - Metal1
     - left ends of their rails
   * - en, ib_cp, ib_reg, ib_buf
     - Metal3
     - left ends of their channel tracks

kick, which ``benches/blocks/bias_startup.sp`` probes, is labelled at the right end of its track,
so it keeps its name in Magic's flat netlist.

Series resistance
~~~~~~~~~~~~~~~~~

The only wiring that carries the core's current into a low impedance is the path from MN2's
sources to RS: the two Metal1 buses, one Via1 and one Via2 at each half, the rsrc track (29 and
40 um of 0.4 um Metal3) and RS's riser with its Via2 and Via1. At the kit's typical figures (Metal1
0.110 and Metal3 0.088 ohm a square, 9 ohm a Via1 or Via2 cut) it comes to about 37 ohm, most of
it in the single cuts, 0.4% of RS. The outputs scale as the inverse square of RS, so it would
lower them by about 0.8%. The schematic carries the figure beside RS, and no bench simulates it.

Results
~~~~~~~

``signoff run signoff/clorail_bias.toml`` on the drawing of commit 7d4a6ba ended SIGNOFF PASS: no
DRC violation, an LVS match with Magic's 39 fingers merged into 17 devices (the two NMOS dummies
and the PMOS dummy pair among them), 139 fF of extracted wiring capacitance, bias_start met at
every corner and the planted fault caught by LVS.

The bias bench (``benches/bias.py``) runs the extracted bias alone in two decks a corner, a few
seconds each. Each output drives, through an ammeter, the input diode of its user with the gates
that the diode mirrors into (clorail_cp's MNB with MNTAIL and MNPB, clorail_regamp's MBIAS with
MTAIL, MBN1 and MBN2, and clorail_lvlbuf's MNIB). The supply is a source behind 0.5 ohm. In the
first deck the supply is steady and en, held low as the logic holds it, rises through a kit
buffer with a 100 ps edge. In the second the supply ramps from 0 over 10 us with en on a kit
tiehi cell. The final current is the mean of the last 0.5 us of each run, which must be flat to
0.5% and lie between 5 and 30 uA, and the start time is the last time an output leaves the band of
5% about it, after en's rise or the end of the ramp. The decks use Gear integration, since the
trapezoidal rule rang on the ammeters' currents by 1.6% from sample to sample.

The figures below are from that run (extracted bias). At the end of the ramp every output was
already within 5% of its final value at every corner, so the ramp's start reads 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start from en (us)
     - Start from the ramp (us)
     - ib_cp, ib_reg, ib_buf (uA)
   * - typ
     - 0.2215
     - 0
     - 10.15, 10.18, 10.15
   * - slow
     - 0.3147
     - 0
     - 12.32, 12.36, 12.32
   * - fast
     - 0.1489
     - 0
     - 9.46, 9.48, 9.46

The schematic read 0.2076, 0.2906 and 0.1396 us in the same bench (``python3 -m benches.bias
--corner CORNER``).

With the extracted bias the other configurations read, at typ on the same drawing:
``signoff sim signoff/clorail_regamp.toml regamp --corner typ`` gave regamp_margin 64.43 deg
(least of its four points, at 1.26 V and 125 C, the others up to 65.90) and regamp_dc_gain
53.29 dB (at the same point, the others up to 60.73), against 64.44 and 53.31 in the CI run of
008185a with the schematic bias; ``signoff sim signoff/clorail.toml regstep --corner typ`` gave
5.43% and ``signoff sim signoff/clorail.toml pump_window --corner typ`` 2.146%, against 5.43 and
2.15 there.

The planted fault ``tests/faults/startup_rail_open.patch`` leaves out the Metal1 strip from MS1's
source to the vdd rail, so the injector has no supply. LVS refuses the drawing. On the schematic
with MS1's source open the outputs stayed at tens of picoamperes 4 us after en at typ and fast,
and only at slow did leakage start the bias.


clorail_mux
-----------

``layout/clorail_mux.py`` draws the glitch-free clock mux from the kit's standard cells (dfrbp_1,
inv_1, inv_4, nand2_1, nand2_2, nor2_1, nor2b_1, or2_1, with decap_8, decap_4, fill_2 and fill_1
to close the rows) and its output stage from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos). It
takes 424.8 um2, two rows of 46.08 um with the output stage beside them.

Floorplan
~~~~~~~~~

The clk_pll side is row 0, standing on the vss rail at the foot of the block, and the reference
side is row 1, flipped onto the shared vdd rail, so the block has vss at its foot and head. The
two vss rails are joined by a Metal2 strap at the left end. The first synchroniser flip-flop of
each side stands over the other side's, and so do its clock inverter and last flip-flop, so each
side reads from left to right in its own row. The escape logic (xrstpll and xpllblock) and the
clk_pll side's request gate are at the left end of row 0, with a fill_2 between each, and the
reference side's request gate at the same place in row 1 after two decap_8. The two clock gates
stand at the right end, one over the other, next to the merge gate and the predriver in row 1.
Row 0 ends in decap_8 and decap_4 under them, so the decap cells sit next to the output stage,
whose edges draw the most current.

Nets between neighbouring cells (the requests, the synchronisers' middle nets, the inverted
clocks, gate_a_n and merged) run on Metal2 from pin to pin. The nets that run along the block take
Metal4 tracks in three bands (below row 0's pins, between the rows and above row 1's pins),
reached from every pin by a Metal3 riser: clk_b, escape and rstb_pll below, en_b, en_a and sel
between, clk_a and rstb above. Where two pins of one cell lie one above the other (the or2's
inputs, the nor2b's input and output), one of them first jogs sideways on Metal2 to a riser of its
own. gate_b_n climbs from row 0 to the merge gate on Metal3. The rows hold no Metal2 to Metal4 of
their own, so every wire is drawn at the coordinates the script states.

The output stage stands beside the rows. MNout (10 um in five fingers) stands on the vss rail,
whose substrate tap runs on from the cells' own, and MPout (16 um in eight fingers) hangs from a
vdd rail of its own with well taps, in an NWell joined to row 1's, with one gate bar between them.
The rows' vdd rail reaches it on Metal1 past the gate bar's left end. drive_n comes down from the
inv_4 on Metal2 to the gate bar. Each device has two Metal2 straps across its drains, with one
Via1 cut on each strap at every drain, and a 0.6 um Metal2 strap at the right joins the four and
carries the clk_out port.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd
     - Metal1
     - left end of the shared rail between the rows
   * - vss
     - Metal1
     - left end of the foot rail, joined to the head rail at the left end
   * - clk_a, clk_b, sel, escape, rstb
     - Metal4
     - left ends of their tracks
   * - clk_out
     - Metal2
     - the drain strap at the right end of the output stage

No bench probes or sets an inner net of the mux (``benches/mux.py``, ``benches/mux_cell.py`` and
``clorail/`` were searched), so only the ports are labelled.

Series resistance
~~~~~~~~~~~~~~~~~

The output stage drives the tile's 200 fF clock root, so its drain path was estimated from the
drawn geometry with the kit's typical values (contact 17 ohm, Via1 9 ohm a cut, Metal1 0.110 and
Metal2 0.088 ohm a square), by a nodal solution of the drains, their six contacts each, the two
Via1 cuts of every drain, the two Metal2 straps and the right-hand strap up to the port, with
equal current from every drain. It comes to about 3.0 ohm from MNout's drains and 2.3 ohm from
MPout's, most of it in the contacts and Via1 cuts, 0.5 to 0.6 ps with the 200 fF root. The
schematic carries these figures beside MNout and MPout. The nets between the cells pass single
cuts, and the longest, en_a and en_b from one end of the block to the other, come to about 70 ohm
(six cuts and 34 um of Metal4), under 1 ps with their 10 fF or so of gates and wiring. The
schematic carries that figure beside the synchronisers.

Results
~~~~~~~

``signoff run signoff/clorail_mux.toml`` at commit 3673208 ended SIGNOFF PASS:
no DRC violation, the layout matched the schematic, 424.8 um2 (clorail_mux.area_um2) and
122.5 fF of extracted wiring capacitance (clorail_mux.wiring_fF). The planted fault
``tests/faults/mux_request_riser_missing.patch`` (the riser from xreqa's B input to the en_b track
left out) was caught by LVS.

The mux_cell bench (``benches/mux_cell.py``) runs the extracted mux alone between a 50 MHz
reference and a 600 MHz clk_pll, each from 50 ohm through a kit buffer, with 200 fF on clk_tile.
Two lanes switch sel 15 ps either side of every edge that samples it, and two runs stop clk_pll
high and low while it is selected and raise escape four reference edges after its last edge. The
mux holds its state while clk_pll is stopped, so the logic's eight edges would only lengthen
these runs. The figures are from the run above (extracted layout), each corner in about 150 s
with the three corners side by side, and in 91 s alone at typ.

.. list-table::
   :header-rows: 1

   * - Corner
     - mux_alone_pulse, shortest pulse (%)
     - Lanes, shortest (%)
     - Stopped clk_pll, shortest (%)
     - Escape to the first whole reference pulse (ns)
   * - typ
     - 49.63
     - 49.63
     - 49.69
     - 49.93
   * - slow
     - 49.34
     - 49.34
     - 49.34
     - 50.02
   * - fast
     - 49.87
     - 49.87
     - 49.90
     - 49.86

On the schematic with its estimated wire loads, and the escape twelve reference edges after
clk_pll's last, the bench read 49.78% at typ.


clorail_pfd
-----------

``layout/clorail_pfd.py`` draws the phase detector as one row of kit cells (dfrbp_1, nand2_1,
inv_1, nor2_1, tiehi, and decap_4, fill_2 and fill_1 to close the row) with the two pass gates
drawn from the kit's sg13_lv_nmos and sg13_lv_pmos PCells between the row's rails. It takes
242.33 um2, 55.2 by 4.39 um (signoff's figure clorail_pfd.area_um2).

Floorplan
~~~~~~~~~

The up side fills the left half of the row and the dn side is its mirror image in the right half,
every cell of one side flipped left for right against its partner. The reset logic sits between
the two flip-flops with the reset nand on the row's axis, so qup and qdn each run 24.4 um to it.

.. list-table::
   :header-rows: 1

   * - From the left
     - Cells
   * - end
     - decap_4
   * - pass gate of up
     - MNup and MPup, 2.88 um wide
   * - up outputs
     - xup3 (upb), xup2 (up), xup1
   * - up flip-flop
     - xflopup, flipped so that its Q faces the outputs
   * - reset
     - xtie, xdelay1, xreset (on the axis), xdelay2, fill_2, fill_1
   * - dn flip-flop and outputs
     - xflopdn, xdn1, xdn2, xdn3, each the mirror of its up partner
   * - pass gate of dn, end
     - MNdn and MPdn, decap_4

In the pass gate the nmos stands in the lower half of the row and the pmos in the upper half,
in the row's NWell, side by side. Each gate is contacted towards the middle of the row, and a
Metal1 column takes the nmos gate up to the vdd rail and the pmos gate down to the vss rail. q
reaches the outer strip of each device and the pass node the inner one on Metal2.

Every net between cells runs on a Metal3 track over the row at one of three heights (1.05, 1.95
and 2.5 um), reached from each pin by a Metal2 riser with single Via1 and Via2 cuts: qup and qdn
on the middle track, rstb on the upper one, and high, upmid, dnmid, uppass and dnpass on the lower
one. rst0 and rst1 of the reset delay run on Metal2 alone. The kit cells hold only Metal1, so no
track or riser meets a cell's wiring.

The extraction bears the mirror out: qup and qdn carry 6.19 and 6.12 fF, and upmid and dnmid,
uppass and dnpass, up and dn, and upb and dnb carry the same to 1 aF (1.35, 1.69, 0.60 and
0.61 fF), from Magic's netlist of the same drawing.

Inner nets
~~~~~~~~~~

Magic's netlist is flat, so the noise bench follows the flip-flops' inner nets by their flat
names. The drawing labels them in the top cell without a pin: clkneg, clkpos, db, net1, net2,
net4, net5 and net6 of each flip-flop (``xflopup_net6`` and so on), each on a point of its Metal1
in the kit cell, and high, qup, qdn, upmid, dnmid, uppass, dnpass, rst0, rst1 and rstb on their
tracks.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd, vss
     - Metal1
     - left ends of the row's rails
   * - ref, fb
     - Metal2
     - over the CLK pin of xflopup and xflopdn
   * - rst
     - Metal2
     - over xdelay2's A pin
   * - up, upb, dn, dnb
     - Metal2
     - over the Y pin of xup2, xup3, xdn2 and xdn3

Wiring resistance
~~~~~~~~~~~~~~~~~

From the kit's typical values (Metal3 0.088 ohm a square, 9 ohm a Via1 or Via2 cut), qup and qdn
see at most 45 ohm from their flip-flop to the reset nand, in series with their 6 fF, and rstb at
most 45 ohm with its 10 fF. Each RC is under 0.5 ps, so no resistor stands for them in the
schematic, where the estimate is written.

Results
~~~~~~~

``signoff run signoff/clorail_pfd.toml -j 1`` at commit b851417 ended SIGNOFF PASS: no DRC violation,
an LVS match with the decaps in the schematic, 59.3 fF of extracted wiring capacitance, the row
met at every corner and the planted fault caught.

The pfd bench (``benches/pfd.py``) drives ref and fb from 50 ohm sources with 100 ps edges through
kit buf_2 cells, holds the detector's rst high until 5 ns before the first reference edge, and
loads up, upb, dn and dnb each with one of the pump's switch inputs (a transmission gate with hold
off, the steering switch's gate behind it and the off pull device, as in clorail_cp), the switches'
drains at 0.65 V. One run of 16 reference cycles at 50 MHz steps the offset of fb each cycle
through 0, 5, 10, 20, 50, 100, 150 and 200 ps either way. The offset is read at the detector's
pins, and the first cycle after the release is not judged. pfd_linearity is the largest deviation
of up's less dn's high time from the offset plus that difference at zero offset. The figures
below are from that run (extracted layout), 42 to 49 s a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - pfd_linearity (ps)
     - At offset (ps)
     - up less dn at zero offset (ps)
     - up less dn less the offset at 5 and -5 ps (ps)
     - Reset pulse (ps)
   * - typ
     - 2.934
     - 200
     - -0.741
     - -0.563, -1.194
     - 456.7
   * - slow
     - 4.212
     - 200
     - -0.810
     - -0.331, -0.891
     - 660.9
   * - fast
     - 3.048
     - 200
     - -0.834
     - -0.014, -0.915
     - 326.1

No dead zone shows near zero offset. The deviation grows with the offset at every corner. At slow
the flip-flops' clock-to-Q delays move by up to 2.2 ps between zero and 200 ps of offset, the later
flip-flop's growing, so up less dn grows about 1.7% faster than the offset. The schematic without
wire loads read 3.436 ps at typ (``python3 -m benches.pfd --corner typ``).
The bench takes steps of at most 10 ps. A run at slow with steps of at most 3 ps read 0.09 ps
less, on the drawing before the reset nand was moved to the row's axis (3.353 against 3.443 ps).

The planted fault ``tests/faults/reset_delay_wrong_pin.patch`` swaps the nor's inputs, so the
reset delay's rst1 lands on the pin that the schematic gives to rst. DRC passes on it and LVS
fails on the nor's pmos stack.

clorail_lvlbuf
--------------

``layout/clorail_lvlbuf.py`` draws the level buffer from the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim). The two differential halves set clk_pll's duty cycle, so one half is
drawn once, as a cell of its own, and placed twice: half A as drawn left of the block's axis and
half B mirrored about it. Every device, strap and row of one half has its twin at the mirrored
place in the other. The block takes 1,226 um2, 65.9 by 18.6 um (signoff's figure
clorail_lvlbuf.area_um2).

Floorplan
~~~~~~~~~

Each half is one row of inverters between a vss rail at the foot and a vdd rail at the top. Every
inverter's NMOS hangs below and its PMOS stands above one poly gate bar, whose contact lies left
of the devices, as in the oscillator's chain. The inputs rise on Metal2 from the gate bars and the
outputs from the NMOS drain strap, over the PMOS row and the vdd rail, to Metal3 rows above the
rail. From the axis outwards a half holds the two cross inverters (MPYA and MNYA, then MPXA and
MNXA), the output inverter MP4A and MN4A, the third, second and first stages, the bias resistor MRA
(0.15 by 3 um, its gate bar tied to the vdd rail by a Metal1 strap) and the coupling capacitor at
the outer end. The capacitor's bottom plate carries osc (oscb in half B) and lies over nothing of
the block. Its top plate reaches couple_a through TopMetal1, a Metal5 island and a Metal4 drop.
The sink MNIB of ib sits on the axis between the halves.

The rows over the vdd rail are, from the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - couple, first, second, third, out
     - each half's own nets, half A's segment left of the axis and half B's mirrored to the right
       (clk_pll in half A, spare in half B on the out row)
   * - third_a, second_a, second_b, third_b
     - the nets that cross the axis to the other half's cross inverters, one row each
   * - ports
     - ib on the axis and vreg at the left edge, after an empty row

A net that crosses the axis can't have an exact mirror image, so the four crossing rows are
drawn with equal spans and ordered so that second_a and second_b have the same neighbours and the
third rows lie outside them. The extraction gives second_a and second_b 2.23 and 2.32 fF to their
own half's third net. What is left unequal comes from the Metal2 risers that climb to the crossing
rows, which for third_b are three rows longer: third_b has 10.52 fF of wiring against 9.93 fF on
third_a, and second_b 9.75 fF against 9.64 fF (``build/extracted/clorail_lvlbuf.merged.spice``,
drawing of c4d9278). couple, first, osc and oscb, and clk_pll and spare are equal to within 0.01 fF.

vreg is a port of the cell that no device uses (osc and oscb are coupled through the capacitors),
so it is drawn as a labelled Metal3 stub that the top level can join.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd, vss
     - Metal1
     - left ends of the rails
   * - osc, oscb
     - Metal3
     - stubs at the left and right edges, below the capacitors' bottom plates
   * - clk_pll
     - Metal3
     - half A's out row
   * - ib, vreg
     - Metal3
     - ports row, on the axis and at the left edge

couple_a, first_a, second_a and third_a, which the noise bench follows, and their twins in half B
and spare are named on Metal3 by text without a pin, so that they keep their names in Magic's flat
netlist under a layout fault.

Series resistance
~~~~~~~~~~~~~~~~~

The extraction gives capacitance only. From the drawn lengths (Metal2 to Metal5 0.103 ohm a square,
9 ohm a Via1 to Via4 cut) the path from MP4A's and MN4A's drains to the clk_pll row is about 13 ohm,
most of it the single Via2 cut, under 1 ps with the divider's and the mux's load. Between each
capacitor's top plate and its first inverter's gates lie about 40 ohm of single via cuts and
straps, 0.3 ps with the 6 fF capacitor. Both are noted beside the devices in the schematic and
neither is simulated.

Results
~~~~~~~

``signoff run signoff/clorail_lvlbuf.toml`` at commit c4d9278 found no DRC violation, matched the
layout to the schematic (Magic's 39 fingers merged into the schematic's 27 transistors) and reported
1,225.7 um2 and 53.8 fF of extracted wiring capacitance. The planted fault
``tests/faults/lvlbuf_bias_gate_open.patch`` (the Metal1 strap from the bias resistors' gate bars
to the vdd rail left out) was caught by LVS.

The lvlbuf bench (``benches/lvlbuf.py``) runs the extracted buffer on the regulated ring as the vco
bench builds it (extracted oscillator and regulator, schematic bias), at the band and vc of
``clorail/ring.py`` for 300 and 600 MHz. clk_pll drives the divider at N = 6 and 12 and the mux,
which selects it and drives the 200 fF clock root, with the loop top's and the tile top's wiring
estimates. Both resets are held and released through kit buffers at 20 ns. Each point is read
over 40 ns from 70 ns after the ring starts and fails if it is more than 2% from its frequency.
The 300 MHz points were found by ``tools/operating_points.py --target 300`` on the netlists of
this bench (band 7 at 0.662 V, band 4 at 0.667 V and band 7 at 0.575 V at typ, slow and fast). In
that run the row read:

.. list-table::
   :header-rows: 1

   * - Corner
     - clk_pll at the 300 MHz point (MHz)
     - high and low (%)
     - clk_pll at the 600 MHz point (MHz)
     - high and low (%)
     - lvlbuf_duty (%)
   * - typ
     - 299.41
     - 52.19, 47.76
     - 597.38
     - 49.26, 50.65
     - 47.76
   * - slow
     - 299.08
     - 50.00, 49.95
     - 598.49
     - 48.14, 51.79
     - 48.14
   * - fast
     - 300.77
     - 53.66, 46.22
     - 598.84
     - 51.65, 48.13
     - 46.22

The row is met at every corner, but signoff does not sign it off, since the bench simulates
clorail_bias, clorail_div and clorail_mux, which are not drawn yet, and reports it as met on the
schematic. The bench took 144 to 158 s a corner in that run, the three corners side by side, more
than the minute a corner that the plan allows. The divider's ten and the mux's four flip-flops
set the time: at typ a 160 ns run took 13 s with the ring bench's own load on clk_pll (a kit
buffer and 15 fF), and with KLU 34 s with the mux alone and 100 s with both (one process each).

With the extracted buffer in ``signoff/clorail.toml``, ``signoff sim signoff/clorail.toml vco
--corner typ`` at 13fd313 read range_low 179.8 MHz, range_high 1034.2 MHz, band_overlap 76.7% and
clk_duty 48.98%, and ``signoff sim signoff/clorail.toml regstep --corner typ`` 5.42%. ``signoff
sim signoff/clorail_regamp.toml regamp --corner typ`` read regamp_margin 64.44 deg and
regamp_dc_gain 53.31 dB, both least at 1.26 V and 125 C (65.91 deg and 60.73 dB at best of the
four points). The CI run of 008185a, on the schematic buffer, read 179.6 MHz, 1034 MHz, 76.7%,
48.4%, 5.43%, 64.44 deg and 53.31 dB.

clorail_div
-----------

``layout/clorail_div.py`` places the divider's kit cells (ten sg13g2_dfrbp_1 and the gates of the
schematic) in ten rows and wires them itself. The block takes 1,101 um2, 28.8 by 38.2 um with
the rails' and wells' overhang (signoff's figure clorail_div.area_um2).

Floorplan
~~~~~~~~~

The ten flip-flops stand in one column, one a row, and every odd row is mirrored so that
neighbouring rows share a rail. From the bottom the rows hold xout, xload, xstate3, xstate2,
xstate1, xstate0, xpre1, xpre0, xsync1 and xsync0. Each row's gates sit beside its flip-flop. The
next-state gate and the seed gates that feed it are on the left, with the a21oi gates turned left
to right so that their outputs face D. The terminal gate (xstate1's row), the feedback tap
(xstate0's row) and clk_pre's buffer (xpre1's row) are on the right, next to the outputs that feed
them. The tie cell is in xpre0's row. A fill_4 at each end of every row carries the supply
straps, fill cells close the rows, and the five rows with nothing on the left hold two decap_8
cells each. The schematic lists these ten decaps (xdecap0 to xdecap9), so that LVS compares them.

All ten CLK pins lie at one x, so the clock is a single Metal2 spine through them. A Metal4
column from the clk port at the block's foot joins it at its middle, between xstate1 and
xstate0, so both halves are 17 um long. The RESET_B pins lie on a second spine at one x, cut in
three parts: release for the counter's six flip-flops, high from the tie cell for the prescaler,
and rstb for the synchroniser.

Every other pin takes one Via1 cut on its own Metal1 and rises on Metal2 to its net's Metal3 track
in its row. A row has seven tracks at a pitch of 0.54 um, and a net that spans rows has a Metal4
column that joins its tracks. The tracks and columns of every net are tables at the head of the
script (TRACKS and COLUMNS). Metal2 straps at both ends of the rows tie every rail to vdd or vss.

Ports and inner nets
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd, vss
     - Metal2
     - foot of the left end's straps, which the right end's repeat
   * - clk, n0 to n3
     - Metal4
     - foot of their columns
   * - rstb
     - Metal3
     - left edge, xsync1's row
   * - fb, clk_pre
     - Metal3
     - right edge, xout's and xpre1's rows

Magic's netlist is flat, so the inner nets that the benches set or follow are labelled in the top
cell by their flat names. The div bench sets each flip-flop's slave latch by ``.ic`` and saves the
state, and the noise bench follows the clock through xout.

.. list-table::
   :header-rows: 1

   * - Label
     - Layer
     - Used by
   * - xstate0_net5 to xstate3_net5, xload_net5, xout_net5, xsync0_net5, xsync1_net5
     - Metal1, inside the flip-flop's own net5
     - div bench, ``.ic``
   * - q0 to q3
     - Metal2, at the flip-flops' output vias
     - div bench, saved
   * - xout_clkneg, xout_clkpos, xout_net5, xout_net1
     - Metal1, inside xout's own nets
     - noise bench, the divider's edge path

``Setting.inner`` in ``clorail/spice.py`` gives a bench the name of such a net as the run's netlist
has it: flat where the block is extracted, hierarchical on a schematic. ``clorail.spice.run`` fails a
run whose log warns of an ``.ic`` on a non-existent node, and ``wrdata`` of a vector that does not
exist is an error.

Series resistance
~~~~~~~~~~~~~~~~~

The extraction gives capacitance only. From the drawing, with the kit's typical figures (Metal2 to
Metal5 0.088 ohm a square, 9 ohm a Via1 to Via4 cut), clk reaches every CLK pin through 36 to
43 ohm: 8 ohm of Metal4 feed, 18 ohm in the single Via3 and Via2 cuts at the spine's middle, up to
8 ohm of spine and 9 ohm in the pin's Via1 cut. The rows differ by under 0.1 ps. terminal, the
longest signal wire, has about 70 ohm from the and3 to xout, most of it in single cuts. The
schematic carries these figures.

Results
~~~~~~~

``signoff run signoff/clorail_div.toml`` at commit ae1a622 found no DRC violation, matched the
layout to the schematic, and reported 1,101 um2 and 289 fF of extracted wiring capacitance. The
row div_fmax was met at every corner, and signoff holds it open only because its bench simulates
clorail_bias and clorail_lvlbuf, which have no layout yet. The planted fault
``tests/faults/shift_from_inverted_output.patch`` (the q0 net taken from xstate0's Q_N) was caught
by LVS.

The div_fmax bench (``benches/div_fmax.py``) first runs the regulated ring (bias, extracted
amplifier and oscillator, level buffer) in band 0 with vc at 0.75 V, the top of the control window,
and reads its frequency over 60 ns from 100 ns after the start. It then clocks the extracted
divider through the level buffer, whose osc and oscb inputs come from two trapezoid sources of the
ring's vreg there, with a quarter period on each edge, through 500 ohm. The divider's outputs are
loaded by a kit flip-flop and 10 fF each, and clk_pll by a kit buffer and 15 fF, as in the ring's
own benches. rstb is held low and released after four clock edges through a kit buffer, and n
steps from 6 to 12 through kit buffers, each change half a count after the edge of fb that starts
the count before it. A clock is clean when fb's seven counts after its first edge are 6 to 12,
each loaded with n steady, clk_pre rises every fourth clock edge, and fb rises within a period of
its clock edge. The clock is searched by halves from 1.5 times the ring's frequency in steps of
0.25 and 0.125, three runs, and the figure is the highest clean ratio tried. The runs use KLU and
25 steps a clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring, band 0 at 0.75 V (MHz)
     - Ratios tried, clean or not
     - div_fmax (ratio and MHz)
     - Bench time (s)
   * - typ
     - 1034.4
     - 1.5 clean, 1.75 clean, 1.875 not
     - 1.75, 1810
     - 172
   * - slow
     - 755.2
     - 1.5 clean, 1.75 not, 1.625 clean
     - 1.625, 1227
     - 163
   * - fast
     - 1418.6
     - 1.5, 1.75 and 1.875 clean
     - 1.875 (the search's top), 2660
     - 180

These are from the signoff run above (extracted divider, amplifier and oscillator, the bias and
level buffer schematic), with three corners run side by side on a shared machine. At the first
failing clock at typ and slow, N = 12 was counted as 6 and the first count after the release was
short, while 6 to 11 were still right.

In ``signoff/clorail.toml`` the divider is now extracted in every bench.
``signoff sim signoff/clorail.toml div --corner typ`` read div_retarget 0 and div_stops 0 (0 and 0
in the CI run of 008185a on the schematic), with the lock-up case started by ``.ic`` on the flat
names. The lock-up fault ``tests/faults/div_lockup_undecoded.patch`` now patches the drawing with the
schematic (an and4_1 in place of the and3_1 and its fill, with q3_n brought up from xstate3) and is
rebuilt by ``make pex CELLS=clorail_div``. On a patched copy of the tree the drawing passed DRC and
LVS, and the same bench read div_stops 1 against 0 unpatched. The noise bench's divider path
(``benches/noise.py``, divider_jitter) ran on the extracted divider at typ outside signoff and gave
0.45 ps rms for fb's rising edge.

clorail_top
-----------

``layout/clorail_top.py`` places the nine drawn blocks and a kit buffer (sg13g2_buf_2) for the
reference inside a supply ring, and draws every wire between them and out to the ports. It reads
the blocks' GDS from ``build/layout``, which ``make layout`` writes first, since clorail_top comes
last in the order of the names. The top is 562 by
421.5 um, 236,883 um2 (signoff's figure clorail_top.area_um2), and the blocks take 152,724 um2 of
it.

.. image:: plots/layout_top.png

Floorplan
~~~~~~~~~

The oscillator fills the upper left, with the level buffer above its left end, close to the
osc and oscb taps. The regulator's amplifier stands in the upper right and the filter, most of it
C1's 4 by 4 array of MIM, in the lower right. A channel about 30 um wide between the oscillator
and the amplifier carries the supply trunks and the nets that pass between the two halves. The
bias and the mux sit by the left edge in the lower left, with the reference buffer under the mux
and the divider right of it. The pump lies right of the divider, and the phase detector is
placed turned over above the pump, so that its up and down pins face the pump.

.. list-table::
   :header-rows: 1

   * - Block
     - Bounding box in the top (um)
   * - clorail_osc
     - 29 to 279.4 by 176.1 to 377.8
   * - clorail_lvlbuf
     - 33 to 98.9 by 383.8 to 402.4
   * - clorail_regamp
     - 309.4 to 514.5 by 299.2 to 404.4
   * - clorail_lf
     - 309.4 to 545 by 20 to 291.2
   * - clorail_bias
     - 29 to 122 by 134.2 to 156.1
   * - clorail_cp
     - 128 to 280.8 by 79.5 to 156.1
   * - clorail_pfd
     - 191.9 to 247.1 by 160.1 to 164.5, turned over
   * - clorail_mux
     - 31 to 84.1 by 100 to 108
   * - clorail_div
     - 95.8 to 124.6 by 91.8 to 130
   * - sg13g2_buf_2, the reference buffer
     - 31.3 to 34.1 by 89.8 to 94.2

Supplies
~~~~~~~~

Two rings on TopMetal1 run round the die: vdd outside, 0 to 6 um from the edge, and vss inside,
8 to 14 um. Each block's rails or straps reach a ring on their own metal and climb to TopMetal1
through a via stack under it. The oscillator's Metal5 vss sheet and the Metal1 rails of the
level buffer, the bias and the phase detector go to the left rings, and so do the mux's and the
reference buffer's, whose vss crosses their vdd riser on Metal3. The pump's Metal4 rails leave
the block upwards for vdd, to the left ring, and downwards for vss, to the bottom ring, and the
divider's Metal2 rails go down to the bottom rings. Two TopMetal1 trunks come down from the top
rings into the channel (vdd at x 291 to 297 um and vss at 299 to 305 um) and carry the supplies
of the amplifier, the filter and the oscillator's vdd strap. The vdd trunk passes under the vss
ring on Metal5. vss leaves the die on Metal5 under the vdd ring, beside vdd's own pin.

Wiring
~~~~~~

Signals run on Metal2 lanes along the left channel, between the rings and the blocks (x 19 to
28 um), and along the channel between the oscillator and the amplifier (x 281 to 289 um), with
Metal3 across. The pump's pins rise out of the block's top on Metal4. The oscillator's osc and oscb and the level buffer's vreg and ib climb the left
channel. clk_pll leaves the buffer over its top to the left edge and runs down the left channel
on a lane of 0.6 um to the mux and the divider.

The extraction gives capacitance only, so the series resistance of the long wires is estimated
from the drawn lengths (9 ohm a single cut) in the drawing script. The figures on the loop's and
the mux's paths are repeated beside the instances in ``spice/clorail_pll.spice`` and
``spice/clorail_top.spice``. No bench simulates them.

.. list-table::
   :header-rows: 1

   * - Net
     - Path
     - Series resistance (ohm)
   * - vc
     - pump to filter: Metal4 riser 54 um at 0.4 um, Metal3 58 um and Metal2 92 um at 0.3 um,
       Metal4 65 um at 0.4 um and five single cuts; filter to amplifier
     - 115; 63
   * - clk_pll
     - level buffer to the edge (Metal4 65 um at 0.4 um); to the mux and to the divider (Metal4
       41 um at 0.4 um, the 0.6 um lane, Metal3 and single cuts)
     - 23; 102 and 128
   * - ref_in
     - edge to the reference buffer, Metal2 92 um at 0.3 um and one Via1
     - 36
   * - clk_tile
     - mux to the edge, Metal2 101.5 um at 0.6 um
     - 15
   * - vreg, the amplifier's sense
     - Metal5 30 um at 4.4 um, 16 cuts a via and Metal3 5 um
     - 3

Ports
~~~~~

Every port is a pin at the die's edge on the end of its wire, as ``views/clorail_top.lef`` gives
them. The datasheet lists each pin's place.

.. list-table::
   :header-rows: 1

   * - Edge
     - Layer
     - Ports
   * - left
     - TopMetal1, Metal5
     - vdd, vss (both at y 240 um)
   * - left
     - Metal3
     - en, band[2:0], trim[3:0], hold, div_rstb, pfd_rst
   * - left
     - Metal4
     - sel, mux_escape, mux_rstb, clk_pll
   * - bottom
     - Metal2
     - ref_in, clk_tile, fb, clk_pre
   * - bottom
     - Metal4
     - n[3:0], at the foot of the divider's columns
   * - top
     - Metal2
     - ff_en, preset, psel[1:0]

vc and vreg are not ports. They stay labelled inner nets of the drawing.

MIM
~~~

The top holds 69,887 um2 of MIM, every cap_cmim of its extraction in the run below, of which C1's
16 units of 57.7 um take 53,269 um2. Two instances fit under the kit's recommended 174,800 um2 of MIM a chip.
``tools/datasheet.py`` counts it from the extracted netlist of each sign-off run.

Results
~~~~~~~

``signoff run signoff/clorail_top.toml`` on 20a1286 found no DRC violation, matched 1059
devices and 29 ports, reported 236,883 um2 and 8,106 fF of extracted wiring capacitance, passed
the abstract's three items (size 562 by 421.5 um, 29 pins, no metal outside a PIN or OBS), and
met top_ref_pulse at every corner (49.90, 49.87 and 49.94% at typ, slow and fast). The planted
fault ``tests/faults/top_filter_vc_short.patch`` stops the Metal4 wire that carries vc into the
filter 8 um short of the filter's pad, and LVS caught it on vc split in two. The top bench and
the views that it feeds are described in ``doc/benches.rst``, and the drawing's first failures
(the bias block left off vdd, pfd_rst shorted to the phase detector's inner rstb) in
``doc/failures.rst``.
