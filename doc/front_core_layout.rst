Front MDAC core layout
======================

The stage-1 MDAC core, ``front_core``, is drawn by ``layout/front_core.tcl`` with the kit's
Magic device generators and straight wires. ``make layout`` writes
``build/layout/front_core.gds`` and a list of the channel tracks beside it. The script reads
every device's size and connections from the LVS netlist ``build/lvs/front_core.spice``, so a
size changes in the schematic only. The script itself sets the placement, the number of
units each device is split into and the wiring.

.. image:: front_core_layout.png

The picture is generated from the layout by ``scripts/layout_plot.py`` (``make plots``).

Floorplan
---------

The NMOS devices stand in one row at the bottom on a VSS rail, and the PMOS devices in one
row above them, in a common n-well on a VDD rail. Every unit has its own guard ring, which
ties its body to the rail. Between the rows runs a channel of horizontal metal3 tracks, one
for each net. NMOS terminals rise to their track on metal2, and PMOS terminals and the
capacitors of the op-amp come down to theirs on metal4, so the two never cross. The
capacitor array sits above the PMOS row, and its wires come down through a gap in the
middle of that row.

Each row is mirror-symmetric about the centre line from the summing nodes outwards: a
device of the P side on the left faces its N-side twin on the right. The op-amp's bias
devices, which have no twin, stand at the outer ends of the rows. The devices on the
op-amp's CMFB, folding and cascode nodes stand next to the centre, where their wires are
short, and the tracks either side of a floating node stay empty along it.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - MIM array
     - The four units of each side form a checkerboard in two rows of four, each N unit the
       mirror of its P unit about the centre line, so both sides share one centroid. A ring
       of dummy units, each with its plates shorted and tied to VSS, surrounds them.
   * - Input pair
     - Twelve units of 10 um in the order ABBA ABBA ABBA.
   * - PMOS current sources
     - Two units a side as ABBA in the middle of the PMOS row.
   * - NMOS current sources
     - Two units a side as ABBA in the middle of the NMOS row.
   * - CMFB capacitors
     - The sampling and sensing capacitors of both sides side by side, mirrored about the
       centre line.

Each summing node reaches its capacitors through a metal4 bus beside the array, and a
grounded wire runs between it and the bottom-plate wires where they come down together.
The top-plate switches and the input pair stand next to the centre, so the node's track
in the channel is short.

Ports
-----

Every port is labelled on its channel track in the top cell, with the schematic's name, in
the schematic's order. One ground, VSS, taps the substrate through the NMOS guard rings.
