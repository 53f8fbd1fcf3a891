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

Capacitor array
---------------

Each 250 fF capacitor of the MDAC is drawn as two parts of 11 um by 5.5 um, which are
separate instances in the schematic with the area of one 11 um square unit between them.
Because the kit draws MIM mismatch per instance, each capacitor keeps the mismatch of that
unit. The sixteen parts stand in four rows of four inside a ring of twenty dummy parts, as
below, with the top row of the picture first.

.. list-table::
   :header-rows: 0

   * - C1N
     - C2P
     - C2N
     - C1P
   * - C3P
     - CFN
     - CFP
     - C3N
   * - C3N
     - CFP
     - CFN
     - C3P
   * - C1P
     - C2N
     - C2P
     - C1N

P and N parts alternate as a checkerboard, and each N part is the mirror of its P part about
the centre line. The two parts of each capacitor stand point-symmetrically about the array's
centre, so a linear gradient across the array changes every capacitor alike and leaves the
gain and the DAC steps unchanged. The feedback capacitors take the four positions next to
the centre.

The kit's MIM model adds a bias to each side's length before it takes the area, which acts
as a perimeter term, so at tt each part is 126.4 fF
and each capacitor 252.9 fF, against 249.2 fF for one 11 um square. All eight capacitors
change alike, and their ratios hold.

The layout script prints each capacitor's centroid as an offset from the array's centre,
where a centroid is the mean of its parts' plate centres and the array's centre is the mean
of all sixteen. ``make layout`` at commit c0f3b26 printed the offsets below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Capacitor
     - Parts
     - x offset (um)
     - y offset (um)
   * - XCFP
     - 2
     - 0.000
     - 0.000
   * - XC1P
     - 2
     - 0.000
     - 0.000
   * - XC2P
     - 2
     - 0.000
     - 0.000
   * - XC3P
     - 2
     - 0.000
     - 0.000
   * - XCFN
     - 2
     - 0.000
     - 0.000
   * - XC1N
     - 2
     - 0.000
     - 0.000
   * - XC2N
     - 2
     - 0.000
     - 0.000
   * - XC3N
     - 2
     - 0.000
     - 0.000

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Arrangement
   * - MIM array
     - Each capacitor is two parts placed point-symmetrically about the array's centre, in
       a checkerboard of P and N parts in four rows of four, each N part the mirror of its
       P part about the centre line. A ring of dummy parts, each with its plates shorted
       and tied to VSS, surrounds them.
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
