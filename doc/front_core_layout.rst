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

The NMOS devices stand in one row on a VSS rail, and the PMOS devices in one row above them,
in a common n-well on a VDD rail. Every unit has its own guard ring, which ties its body to
the rail. Between the rows runs a channel of horizontal metal3 tracks, one for each net.
NMOS terminals rise to their track on metal2, and PMOS terminals and the capacitors of the
op-amp come down to theirs on metal4, so the two never cross. The capacitor array sits above
the PMOS row, and its wires come down through a gap in the middle of that row. The op-amp's
switched-capacitor CMFB forms a block of its own under the NMOS row.

Each row is mirror-symmetric about the centre line from the summing nodes outwards: a
device of the P side on the left faces its N-side twin on the right. The op-amp's bias
devices, which have no twin, stand at the outer ends of the rows. The folding and cascode
devices stand next to the centre, where their wires are short, and the tracks either side of
a folding or cascode node stay empty along it. The output reset switches stand there too, as
one unit a side, so that both outputs carry the same wiring.

Summing nodes
-------------

SP and SN take the second and fourth tracks of the channel, and grounded shields the first,
third and fifth along them, each tied to every ground riser that crosses it. Every
summing-node riser runs on to the farther of the two tracks, so that both nodes see the same
riser length and the same crossings. The top-plate switches alternate their facing, so that
their summing-node risers stand in pairs and no clock riser runs beside one. Each summing
node reaches its capacitors through a metal4 bus beside the array, and a grounded wire runs
between it and the bottom-plate wires where they come down together.

CMFB block
----------

The block holds the CMFB switches, the sampling and sensing capacitors, the bottom current
sources and the metal link between CMC and CMG. Its devices stand in one row on a rail of
their own. Drains and sources rise to short metal3 lines of the block, and gates drop below
the rail to the clock lines, so that the row and its ground rail stand between every clock and
the floating nodes SOP, SON, SCP, SCN, CMC and CMG. The bottom sources' gates are joined by a
metal1 line through the lower end of the link, which sits on the centre line. The
capacitors stand above the lines, each sampling capacitor over the amplify-phase switch that
serves it. The transmission-gate PMOS stand apart at the ends of the row and tie their rings
to a VDD clock line.

The ports leave both ends of the block on metal4 and rise to their tracks in the channel,
the block's own lines first and the clock lines outermost, each in the next column where no
PMOS riser comes down. A ground link at each end joins the block's rail to the NMOS row's.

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
     - Twelve units of 10 um in the order ABAB BB AA ABAB. Both sides share one centroid, and
       the N side is the mirror of the P side.
   * - PMOS current sources
     - Two units a side as ABBA in the middle of the PMOS row.
   * - NMOS current sources
     - Two units a side as ABBA in the middle of the CMFB block.
   * - CMFB sensing capacitors
     - Two units a side in one row as P N N P, the bottom plates joined on metal3.
   * - CMFB sampling capacitors
     - One unit a side, mirrored about the centre line.

Ports
-----

Every port is labelled on its channel track in the top cell, with the schematic's name, in
the schematic's order. One ground, VSS, taps the substrate through the NMOS guard rings.
