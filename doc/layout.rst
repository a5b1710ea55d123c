Drawn oscillator
================

``clorail_osc`` is the one drawn block of clorail: the pass device, the vreg decoupling, the
three-stage ring with its band bank, and the output stage that gives osc and oscb. The layout is
written by ``layout/clorail_osc.py``, a KLayout script that places the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim) and draws every wire at coordinates that it states. ``make layout`` writes
``build/layout/clorail_osc.gds`` and ``make pex`` the extracted netlist
``build/extracted/clorail_osc.spice``.

.. image:: plots/layout.png

Floorplan
---------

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
NWell on vdd, with its drains on the vreg bus. The decoupling is 32 MIMs of 65 um in three rows
under the ring and one row beside it. Their bottom plates are one Metal5 sheet on vss that runs on
under the ring's vss bus, and their top plates are joined on TopMetal1 to a vreg strap over the
transistor row.

The kit's DRC deck allows at most 5625 um2 in one MIM (MIM.g), so the decoupling is drawn in
65 um units and the schematic carries the same 32 units (203 pF). The schematic has no estimated
wire loads left, since every net of the block is drawn.

Ports
-----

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
---------------

The units are parameters at the top of the drawing script, so that the band set can be re-centred
on the extracted ring. The schematic must carry the same values, since LVS compares them.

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
   * - ``DECAP_SIDE``
     - 65 um square
     - CDEC1 to CDEC32

Extraction
----------

Magic extracts the drawn block with capacitance only and lists each transistor finger as its own
device, 175 in all. ``tools/merge_fingers.py`` joins the fingers of each transistor into one
device with the drawn widths, diffusion areas and perimeters, which gives the schematic's 34
transistors and keeps all of Magic's capacitance. Both configurations simulate that netlist
(``extracted`` in their clorail_osc entries), and signoff checks that it matches the schematic and
holds Magic's capacitance. ``make pex`` makes it. Simulated finger by finger, the ring ran about
6% slower and its tuning runs took twice as long.

Results
-------

The figures are from the CI run of commit a3d9229 (``bash .ci/run`` on a clean clone).
``signoff run signoff/clorail_osc.toml`` found no DRC violation in the kit's KLayout deck, matched
all 90 devices and 9 ports in LVS, and reported 170,101 um2 and 866 fF of extracted wiring
capacitance. Each ring node carries about 100 fF of it. The planted fault
``tests/faults/band_plate_open.patch`` (the band plates left off their switches) was caught by LVS.

The osc bench (``benches/osc.py``) drives vreg from a source through 1 ohm with the pass device
off, keeps band 0, and loads osc and oscb with the schematic level buffer. vreg is set at each
corner to the value that the regulated ring reached at vc 0.55 and 0.75 V in band 0 in the vco
bench of the sign-off run at commit 777cb7c. The last column compares the extracted ring with that
run's schematic ring with wire loads at the same vreg.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top of vreg (MHz)
     - Bottom of vreg (MHz)
     - Extracted over schematic with wire loads, top and bottom
   * - typ
     - 1066.8
     - 499.3
     - 1.078, 1.077
   * - slow
     - 774.8
     - 383.1
     - 1.082, 1.081
   * - fast
     - 1465.4
     - 704.5
     - 1.074, 1.075

The first drawing had the 240 fF fixed capacitor of the schematic, and its extracted ring ran at
1.35 to 1.43 times the schematic with wire loads, since the drawn wiring is about 100 fF a node
against the 388 fF that was estimated. The fixed capacitor was lengthened to 28 um (about
530 fF). Simulated finger by finger, the slowest band at fast then reached 282 MHz, 6% under
300 MHz, so the band unit grew from 12.2 um square to 12.2 by 13.8 um. On the extracted ring the
vco bench gives 180.7 to 1073.1, 134.6 to 777.7 and 267.6 to 1477.1 MHz at typ, slow and fast, so
both ends keep more than 10% of margin at every corner.

clorail_lf
==========

The loop filter is drawn by ``layout/clorail_lf.py`` from the kit's PCells (rppd, cap_cmim,
sg13_lv_nmos, sg13_lv_pmos) and standard cells (inv_1, inv_2, nand3_1, nand4_1, nor2_1). C1 takes
most of the block, so it sets the floorplan: its sixteen 57.7 um units form a 4 by 4 array whose
bottom plates are one Metal5 sheet on vss and whose top plates are joined to each other on
TopMetal1. Everything else lies in one strip along the array's top edge.

Floorplan
---------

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
-----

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
-----------------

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
-------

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
==============

``layout/clorail_regamp.py`` draws the regulator's error amplifier with its bias legs, the enable,
the feedback divider, the lead and lag capacitors and the feedforward path from the kit's PCells
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). ``make layout`` writes
``build/layout/clorail_regamp.gds``, and ``make pex`` the merged netlist
``build/extracted/clorail_regamp.merged.spice`` that ``signoff/clorail_regamp.toml`` simulates.

Floorplan
---------

The NMOS row stands on the vss rail at the foot of the block, and the PMOS row hangs from the vdd
rail in one NWell above it. Between the two rows runs a channel of 21 Metal3 tracks, one for each
net that joins devices, and every device turns its gate bar towards the channel and reaches its
tracks by Metal2 risers. Both rows are placed outwards from one axis. The input pair MIN1 and MIN2
sits on it, with the output cascodes MNC1 and MNC2 and the mirror MNB1 and MNB2 mirrored beside
it, and above it the folding sources MPS1 and MPS2 and their cascodes MPC1 and MPC2 are mirrored
the same way. The bias legs and the NMOS side of the feedforward inverters are at the left end of
the NMOS row, the tail source and the enable switch at its right end, and the remaining PMOS
devices (bias diodes, MOFF, MLAG and the feedforward inverters) at the ends of the PMOS row.

The four rppd units of the divider stand side by side to the right of the NMOS row, all in the
same direction, joined in series by Metal1 at alternate ends. vreg enters at the foot of the
first unit and the last unit's foot drops straight onto the vss rail. The capacitors are in one
row above the PMOS row with nothing beneath them: the two lag units, whose top plates are joined
on TopMetal1 and bottom plates on Metal5 across the 3 um gap between them, then the lead and the
feedforward capacitors. Each capacitor's plates come down on Metal4 to their tracks, the lead's
vreg drop to the left of the divider and the others to its right.

MLAG is drawn as two fingers of 10 um (ng=2 in the schematic). As one 20 um finger its far end
was 21.5 um from the well tie on the vdd rail, beyond the 20 um that the kit's rule LU.a allows,
and the rest of the PMOS row is at most 11.4 um tall.

The block takes 18,769 um2 (signoff's figure clorail_regamp.area_um2), 178.5 by 105.2 um, of which
the capacitor row is 61 um in height.

Ports
-----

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
-----------------

The extraction gives capacitance only, so the resistance of the long wires is estimated from the
drawn lengths at the kit's typical sheet resistance (135 mohm a square on Metal1, 103 mohm on
Metal2 to Metal5) and noted beside the device that each wire loads in the schematic. The largest
are the vreg track from the port to the divider (about 32 ohm, 0.4% of the divider), the wiring
from MFFN2 to the feedforward capacitor (43 ohm) and the lag node from MLAG to the lag units
(30 ohm). None of them is simulated.

Results
-------

At commit a8b3838, ``signoff run signoff/clorail_regamp.toml --only drc,lvs,pex -j 2`` found no DRC
violation and matched LVS. Magic's 130 fingers were merged into the schematic's 25 transistors, and the
extraction holds 501 fF of wiring capacitance. The planted fault
``tests/faults/lag_unit_open.patch`` (the TopMetal1 strap between the lag units left out) fails
LVS.

The regamp bench (``benches/regamp.py``) runs the amplifier as extracted with ib from a PMOS of
the bias's output size mirrored from 10 uA, vc at the corner's 600 MHz lock point, the pass device
and every device between vreg and vss taken from the oscillator's schematic netlist, and the
ring's average load as the Thevenin line of the loop bench's regulator deck in the CI run of
f45f3b8. The loop is cut between the amplifier's output and the pass device's gate, and its gain
is measured by Middlebrook's double injection, which keeps the gate's load on the amplifier. The
figures below are from ``signoff sim signoff/clorail_regamp.toml regamp --corner CORNER`` at the same
commit, one corner a run, each in under a second of bench time. The margin with ff_en low is the lower one at every corner, by about 0.1 degree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, ff_en high (deg)
     - Phase margin, ff_en low (deg)
     - Unity gain (MHz)
     - DC loop gain (dB)
     - Gain margin (dB)
   * - typ
     - 66.46
     - 66.37
     - 47.7
     - 57.2
     - 19.5
   * - slow
     - 65.59
     - 65.49
     - 39.2
     - 53.6
     - 18.9
   * - fast
     - 63.71
     - 63.67
     - 62.8
     - 59.7
     - 19.0

The same bench on the schematic netlist, which no longer carries wire loads, gave 67.65, 67.28
and 64.62 degrees with ff_en low at typ, slow and fast.

The bench feeds 10 uA at every corner. clorail_bias itself gives 10.14, 12.30 and 9.45 uA of ib_reg
at typ, slow and fast (``benches/blocks/regamp_loop.sp``, schematic). With those currents in place
of 10 uA the bench read 61.72 degrees at slow and 63.86 at fast on the extracted amplifier, so the
slow corner keeps the least room once the bias moves.

With the amplifier extracted in the loop configuration as well (its ``[[cell]]`` entry added to a
copy of ``signoff/clorail.toml``), the regstep bench read an overshoot of 6.69, 2.08 and 8.44% at
typ, slow and fast, against 5.53, 1.23 and 7.33% with the schematic amplifier and its wire loads
in the CI run of f45f3b8.


clorail_cp
==========

``layout/clorail_cp.py`` draws the current-steering pump from the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, rppd, cap_cmim) and five sg13g2_inv_1 cells. Every row of transistors has a tap
strip on its own rail, and every net that leaves a row runs on a Metal3 track in the channel that
the row faces. Nets that more than one channel uses come down Metal4 columns at the block's left
edge, where most ports are labelled.

Floorplan
---------

From the bottom up, the block holds the trim and hold inverters, the NMOS mirrors, the steering
switches with their gating, the up mirror, the reference amplifier and bias rows, the reference
PMOS mirror and the trim row, the resistors and the two MIM capacitors.

The steering switches decide the pump's net charge, so they are drawn first and kept short. The
down switches and their gating form an NMOS row over the down source, and the up switches a
flipped PMOS row above it, so the two rows face one channel. There every gate net, out and dump
join without leaving the switch area. Each up device sits half a pitch off its down neighbour, so
the risers of both rows interleave. The dump switch is beside the out switch on both sides. The
trim gates are nearest the edge columns, the up gating is to the left of the switches and the
down gating to the right, so no static track runs past the switches. up, upb, dn and dnb are
labelled on their tracks in this channel. The switch sources reach their current sources on
Metal4: pd down into the channel of the NMOS mirrors and pu up into the channel of the up mirror,
which is flipped to face it.

The NMOS mirrors (L = 12 um) are split into halves of one finger each and placed common-centroid
about the down source, with a dummy at each end. The up mirror and the amplifier's input pair
are interleaved in the same way, and the dump buffer's NMOS pair beside its dummies. The
reference PMOS mirror has a row of its own between dummies, and the base device of the trim has
the four trim units on both sides of it in the next row. The divider's four 0.5 by 40 um units
and the twelve 1 by 6.06 um units of the reference resistor stand in one row over a substrate
tap, each chain joined end to end in Metal1. The amplifier's 12 um MIM and the 26 um dump MIM
are above the resistors, with their plates brought down to the resistors' channel.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd, vss, hold, trim0 to trim3, ib, out
     - Metal4
     - foot of the net's column at the left edge
   * - up, upb, dn, dnb
     - Metal3
     - left end of the net's track in the switches' channel

Results
-------

``signoff run signoff/clorail_cp.toml --only drc,lvs,pex -j 2`` at commit 005c30d found no DRC
violation and matched the layout to the schematic, and reported 48,822 um2 and 993 fF of
extracted wiring capacitance. The schematic keeps the device sizes and has no estimated wire
loads. The series resistance of the longer straps, 13 to 19 ohm from the switches to out, 58 ohm
from the dump switches to the dump MIM and 31 ohm from the reference resistor to its pass
device, is written beside those devices.

The cp bench (``benches/cp.py``) runs the extracted pump alone at trim code 8 with ib from a
10 uA source across 2.7 MOhm, the bias's output resistance. up, upb, dn and dnb come from kit
inverters, and out is held at vc by a source. Each vc gets one run with a pair of 0.5 ns up and
down pulses, then up held on alone and dn held on alone. The net charge over 16 ns around the
pair, less the quiescent current's, is given as a share of Icp times 0.5 ns. The figures below
are from ``signoff sim signoff/clorail_cp.toml cp --corner typ,slow,fast -j 2`` at commit
005c30d (extracted layout). Each corner took about 30 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst share (%)
     - At vc (V)
     - Share at 0.55, 0.60, 0.65, 0.70, 0.75 V (%)
     - Icp at 0.65 V (uA)
   * - typ
     - 3.77
     - 0.55
     - 3.77, 3.30, 2.52, 1.61, 0.54
     - 12.67
   * - slow
     - 7.50
     - 0.60
     - 6.48, 7.50, 7.47, 6.32, 4.45
     - 10.76
   * - fast
     - 5.30
     - 0.55
     - 5.30, 4.77, 3.83, 2.72, 1.73
     - 14.96

The same bench on the schematic at typ (``python3 -m benches.cp --corner typ``) read 3.37% at
0.55 V. The planted fault ``tests/faults/steering_gates_at_edge.patch`` takes the four switch gate
nets out to edge columns. LVS still matches, and the cp bench at typ read 26.2% at 0.75 V on it
(extracted layout, run by hand on a patched copy).
