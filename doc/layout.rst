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
   * - ``BAND_UNIT``
     - 12.2 um square
     - CB11 to CB37
   * - ``FIXED_WIDTH``, ``FIXED_LENGTH``
     - 12.6 by 28 um
     - CFIX1 to CFIX3
   * - ``DECAP_SIDE``
     - 65 um square
     - CDEC1 to CDEC32
