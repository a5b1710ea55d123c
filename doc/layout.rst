Drawn blocks
============

Each drawn block of clorail is written by a short KLayout script in ``layout/`` that places the
kit's PCells and draws every wire at coordinates that it states, with the primitives of
``layout/draw.py``. ``make layout`` writes ``build/layout/CELL.gds`` for every script, and
``make pex`` extracts each block with capacitance only and merges its fingers into
``build/extracted/CELL.merged.spice``, the netlist that the benches simulate. Each block has its
own configuration ``signoff/CELL.toml``, whose lvs check reports the block's area.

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
across the 3 um gap between them, then the lead and the feedforward capacitors. Each capacitor
has its low-impedance node on the bottom plate, over the substrate: lag (held at vdd by MLAG) under
gate, vreg under vfb, and ffdrive under div2. Each capacitor's plates come down on Metal4 to their
tracks, and the script stops the drawing if a drop would cross a divider unit.

Every device's fingers are at most 10 um, so that no finger's far end is more than 20 um from the
well or substrate tie on its rail (the kit's rule LU.a).

The block takes 21,566 um2 (signoff's figure clorail_regamp.area_um2 from ``signoff run
signoff/clorail_regamp.toml --only drc,lvs``), 205.1 by 105.2 um, of which the capacitor row is
61 um in height. It took 20,662 um2 before the folding sources and the tail source were widened
for headroom, and 18,769 um2 with the first drawing's 32 um lead capacitor. The MIM is 9,398 um2:
6,396 in the lag units, 2,500 in the lead and 502 in the feedforward capacitor.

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
