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
