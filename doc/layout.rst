Reference core layout
=====================

Floorplan
---------

The reference core, sentil_core, is drawn as one flat cell together with its
error amplifier and start-up circuit. A short gdstk script,
``layout/sentil_core.py``, writes it to ``build/gds/sentil_core.gds``
(``make layout``). All device sizes are in one table at the top of the script.

.. image:: sentil_core_layout.png

The block is 237 um wide and 30.6 um high (7,255 um²). From the bottom up we have
the substrate tie under the vss rail, the pair row of nfets, two channels of
met2 tracks, the mirror row of pfets in one n-well, and the well tie under the
vdd rail. The start-up devices sit at the right end of both rows, and the three
MIM capacitors are right of the rows. The 30 um capacitor sets the height, so
the channels use a 1 um track pitch at no cost in area.

The picture is made with
``python3 layout/plot_layout.py build/gds/sentil_core.gds --out doc/sentil_core_layout.png --dpi 160``.

Rows
----

Every unit is a single finger on its own diffusion, 0.5 um from its
neighbours, with a source column, a drain column and a gate contact head. The
source and drain are 0.29 um long, so the junctions equal the schematic's ad,
as, pd and ps. Each row has a dummy at both ends with gate, source and drain on
its rail, which LVS drops.

+------------+-------+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-------+
| Position   | 0     | 1   | 2   | 3   | 4   | 5   | 6   | 7   | 8   | 9   | 10  | 11  | 12    |
+============+=======+=====+=====+=====+=====+=====+=====+=====+=====+=====+=====+=====+=======+
| Pair row   | dummy | M1  | M1  | M2  | M1  | MA1 | M1  | MA2 | M1  | M2  | M1  | M1  | dummy |
+------------+-------+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-------+
| Mirror row | dummy | M5  | M4  | MA3 | M3  | M5  | M4  | M5  | M3  | MA4 | M4  | M5  | dummy |
+------------+-------+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-------+

Every device in either row has its centroid at position 6. In the pair row M1
takes positions 1, 2, 4, 6, 8, 10 and 11, and M2 takes 3 and 9. MA1 and MA2
sit on either side of the centre. M1 and the dummies are nfet_01v8_lvt, with
lvtn over each run of lvt units, and M2, MA1 and MA2 are nfet_01v8. In the
mirror row M5 takes 1, 5, 7 and 11, M4 takes 2, 6 and 10, and M3 takes 4 and 8.
The EA load, MA3 and MA4, is at 3 and 9. Every mirror unit is pfet_01v8_lvt,
under one lvtn shape.

The start-up pfets xms3, xms7 and xms8 follow the mirror row in the same
n-well. The sense units xms1a to xms1c (M1 units) and xms5 sit below them, on
the pair row's substrate rail. The sense units are not in the pair row because
this keeps absent and kick within the start-up corner (see Start-up time
below).

Routing
-------

Each gate and drain goes up or down on a met1 strap to a met2 track in its
row's channel, and each source goes straight to its rail. A net used by both
rows crosses between the channels on a met1 link, placed near the middle of
its devices at a column that no strap uses.

+-----------------+----------------------------------------------------------------------+
| Channel         | Tracks, from the row outwards                                        |
+=================+======================================================================+
| pair row        | r1n, r1p, d1, eaout, kick, absent, nbias                             |
+-----------------+----------------------------------------------------------------------+
| mirror row      | pbias, eaout, startbias, vref, kick, r1p, absent, d1, vss, nbias     |
+-----------------+----------------------------------------------------------------------+

The order keeps sensitive pairs apart. In the mirror row's channel, r1p and
vref have only start-up tracks beside them, and those run at the start-up end
alone. A vss shield runs between d1 and nbias and is tied to the substrate rail
left of the rows. No track of r1p runs beside eaout or pbias, because that
would be the positive capacitive path into the EA's non-inverting input that
once made the core oscillate (see the design failures).

Capacitors
----------

+--------+-----------+-----------+--------------+
| Device | Size (um) | Top plate | Bottom plate |
+========+===========+===========+==============+
| xcvref | 15 x 15   | vref      | vss          |
+--------+-----------+-----------+--------------+
| xcu    | 6 x 6     | vdd       | absent       |
+--------+-----------+-----------+--------------+
| xcc    | 30 x 30   | vdd       | pbias        |
+--------+-----------+-----------+--------------+

xcvref and xcu share one column and xcc stands beside them. Each bottom plate
(met3) goes down to met2 through a via2 on a met3 tab beside its capm. Each top
plate is reached through one met4 bar and a row of via3, not a full met4 sheet.
Magic counts a full sheet's met4-to-met3 overlap on top of the MIM, which put
about 100 fF more between pbias and vdd. Met3 landings of other nets keep at
least 1.34 um from every capm, which sets the 6 um lane beside the rows and the
4.5 um gap between the capacitors.

Ports
-----

Every port is labelled in the top cell with a label and a pin shape on its
metal.

+------------------------------------+-------+-------------------------------------------+
| Port                               | Metal | Place                                     |
+====================================+=======+===========================================+
| vdd                                | met1  | left end of the well-tie rail             |
+------------------------------------+-------+-------------------------------------------+
| vss                                | met1  | left end of the substrate-tie rail        |
+------------------------------------+-------+-------------------------------------------+
| r1p, r1n, vref, eaout, pbias,      | met2  | left end of the net's track               |
| nbias, startbias, absent           |       |                                           |
+------------------------------------+-------+-------------------------------------------+

Checks
------

The core has its own sign-off configuration of kind analog,
``signoff/sentil_core.toml``, with one row (ref_startup) on the extracted
core. Its start-up deck is the whole-monitor one, which includes the netlists
of the blocks that stay schematic and wires them as the top level does. While
drawing, ``signoff extract signoff/sentil_core.toml sentil_core`` runs the
match in a second, and ``signoff run signoff/sentil_core.toml`` runs the whole
check.

+--------------------------+---------------------------------------------------------------+
| Check                    | Result                                                        |
+==========================+===============================================================+
| DRC                      | no violation in Magic's full rules or in the kit's KLayout    |
|                          | deck                                                          |
+--------------------------+---------------------------------------------------------------+
| LVS                      | 27 devices (after parallel units are merged), 12 nets and 10  |
|                          | ports match the schematic, which carries no estimated wire    |
|                          | loads now that the block is drawn                             |
+--------------------------+---------------------------------------------------------------+
| Extraction               | capacitance only, no resistance                               |
+--------------------------+---------------------------------------------------------------+
| Planted fault            | ``tests/faults/layout_absent_via.patch`` drops the via that   |
|                          | joins xcu's bottom plate to absent. DRC stays clean and LVS   |
|                          | catches it.                                                   |
+--------------------------+---------------------------------------------------------------+

The whole-monitor configuration simulates the extracted core in place of its
schematic in every row, and the README's results table comes from that run.

Start-up time
-------------

The start-up time after a fast ramp at ss_cold is the figure that the layout
moves most. With the first start-up sizing the schematic settled in 91 us
there and the extracted core in 110 us, because the wiring adds about 14 fF on
r1p and on absent, and each slows the kick. The floorplan keeps both nets short
and away from long tracks. The margin now comes from the circuit: a 6 x 6 um
coupling capacitor on absent and a 1:21 injection mirror start the kick earlier
and harder, and the extracted core settles in 23 to 45 us at every crossing.
