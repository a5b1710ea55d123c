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

The regulator's own deck (``benches/blocks/regamp_loop.sp``, which repeats the pass device and
decoupling of the block) gives the loop through the new decoupling as follows. The loop's phase
margin is held, and its bandwidth falls with the larger capacitance at typ and fast.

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

``signoff run signoff/clorail_osc.toml --only drc,lvs,pex,goals -j 2`` on the drawing with the
nmos decoupling found no DRC violation in the kit's KLayout deck, matched all 67 devices and 9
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
re-centred. The regulator's step overshoot rose at typ
with the larger decoupling, from the step down (3.71% up, 8.98% down). The row is met, and its
fast corner, where the rows carry 43% more than the MIM did, was not run on the new drawing.

The first drawing had the 240 fF fixed capacitor of the schematic, and its extracted ring ran at
1.35 to 1.43 times the schematic with wire loads, since the drawn wiring is about 100 fF a node
against the 388 fF that was estimated. The fixed capacitor was lengthened to 28 um (about
530 fF). Simulated finger by finger, the slowest band at fast then reached 282 MHz, 6% under
300 MHz, so the band unit grew from 12.2 um square to 12.2 by 13.8 um.
