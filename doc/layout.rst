Layout
======

All five of Sentil's blocks are drawn: sentil_core, sentil_refres,
sentil_divider, sentil_comparator and sentil_driver. Each drawn block is one
flat cell written by a short gdstk script of its own under ``layout/``, with
its device table, rows and wiring. The shapes every script needs (rectangles, contact columns, a
single-finger transistor, a res_xhigh_po unit as the kit's generator draws it,
a MIM capacitor and a channel of met2 tracks) sit in ``layout/primitives.py``.
``make layout`` writes every block to ``build/gds/BLOCK.gds``; the GDS is
built, never committed.

Every drawn block has its own sign-off configuration of kind analog,
``signoff/BLOCK.toml``, which includes the specification's limits for that
block. Its row runs the whole monitor with that block extracted and the other
blocks' schematics. The whole-monitor configuration lists every block with its
layout, so each of its rows runs on the five extractions, with the top level
from its schematic and an estimated 20 fF on each net between blocks. Once
drawn, a block's schematic carries no estimated wire loads. While drawing,
``signoff extract signoff/BLOCK.toml BLOCK`` runs the match in seconds.

``layout/sentil.py`` then places the five blocks and wires them into the macro,
sentil, which an integrator places as a hard block. Its own configuration,
``signoff/sentil_macro.toml``, checks it as one flat cell and simulates its flat
extraction (Macro, below).

The pictures are made with
``python3 layout/plot_layout.py build/gds/BLOCK.gds --out doc/BLOCK_layout.png``.

+-------------------+---------------+------------+---------------------------+
| Block             | Size (um)     | Area (um²) | Row of its configuration  |
+===================+===============+============+===========================+
| sentil_core       | 259.2 x 30.6  | 7,933      | ref_startup               |
+-------------------+---------------+------------+---------------------------+
| sentil_refres     | 44.0 x 81.1   | 3,568      | vth_fall_trimmed          |
+-------------------+---------------+------------+---------------------------+
| sentil_divider    | 100.2 x 184.1 | 18,441     | vth_fall_trimmed          |
+-------------------+---------------+------------+---------------------------+
| sentil_comparator | 135.5 x 30.8  | 4,165      | hysteresis                |
+-------------------+---------------+------------+---------------------------+
| sentil_driver     | 111.4 x 23.1  | 2,576      | ramp_release              |
+-------------------+---------------+------------+---------------------------+
| sentil (macro)    | 264.8 x 179.0 | 47,409     | monitor_corners           |
+-------------------+---------------+------------+---------------------------+

Reference core, sentil_core
---------------------------

Floorplan
~~~~~~~~~

The reference core is drawn as one flat cell together with its error amplifier
and start-up circuit by ``layout/sentil_core.py``. All device sizes are in one
table at the top of the script.

.. image:: sentil_core_layout.png

The block is 259.2 um wide and 30.6 um high (7,933 um²). From the bottom up we have
the substrate tie under the vss rail, the pair row of nfets, two channels of
met2 tracks, the mirror row of pfets in one n-well, and the well tie under the
vdd rail. The start-up devices sit at the right end of both rows, and the three
MIM capacitors are right of the rows. The 30 um capacitor sets the height, so
the channels use a 1 um track pitch at no cost in area.

Rows
~~~~

Every unit is a single finger on its own diffusion, 0.5 um from its
neighbours, with a source column, a drain column and a gate contact head. The
source and drain are 0.29 um long, so the junctions equal the schematic's ad,
as, pd and ps. Each row has a dummy at both ends with gate, source and drain on
its rail, which LVS drops.

+------------+-------+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-------+
| Position   | 0     | 1   | 2   | 3   | 4   | 5   | 6   | 7   | 8   | 9   | 10  | 11  | 12  | 13  | 14    |
+============+=======+=====+=====+=====+=====+=====+=====+=====+=====+=====+=====+=====+=====+=====+=======+
| Pair row   | dummy | M1  | M1  | M2  | M1  | MA2 | MA1 | M1  | MA1 | MA2 | M1  | M2  | M1  | M1  | dummy |
+------------+-------+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-------+
| Mirror row | dummy | M5  | M4  | MA3 | MA4 | M3  | M5  | M4  | M5  | M3  | MA4 | MA3 | M4  | M5  | dummy |
+------------+-------+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-----+-------+

Every device in either row has its centroid at position 7, the error
amplifier's included. In the pair row M1 takes positions 1, 2, 4, 7, 10, 12
and 13, and M2 takes 3 and 11. Each EA device is two parallel units of half
width (xma1a and xma1b and so on in the schematic), so the EA pairs sit ABBA
about the centre: MA1 at 6 and 8, MA2 at 5 and 9. MA1 goes inside because its
gate is r1p, and the short pair keeps r1p's track short. M1 and the dummies
are nfet_01v8_lvt, with lvtn over each run of lvt units, and M2, MA1 and MA2
are nfet_01v8; the EA's half units are 1 um wide. In the mirror row M5 takes
1, 6, 8 and 13, M4 takes 2, 7 and 12, and M3 takes 5 and 9. The EA load sits
where its single units were, now as pairs: MA3 at 3 and 11, MA4 at 4 and 10,
each unit 2 um wide. Every mirror unit is pfet_01v8_lvt, under one lvtn shape.
The two rows have different pitches, so the pair row's centre is about 45 um
left of the mirror row's.

The start-up pfets xms3, xms7 and xms8 follow the mirror row in the same
n-well. The sense units xms1a to xms1c (M1 units) and xms5 sit below them, on
the pair row's substrate rail. The sense units are not in the pair row because
this keeps absent and kick within the start-up corner (see Start-up time
below).

Routing
~~~~~~~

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
~~~~~~~~~~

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
~~~~~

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
~~~~~~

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
| LVS                      | 36 devices and 10 ports match the schematic (signoff's count  |
|                          | in the run of 2026-12-23), which carries no estimated wire    |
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
~~~~~~~~~~~~~

The start-up time after a fast ramp at ss_cold is the figure that the layout
moves most. With the first start-up sizing the schematic settled in 91 us
there and the extracted core in 110 us, because the wiring adds about 14 fF on
r1p and on absent, and each slows the kick. The floorplan keeps both nets short
and away from long tracks. The margin now comes from the circuit: a 6 x 6 um
coupling capacitor on absent and a 1:21 injection mirror start the kick earlier
and harder. In the crossings run of 2026-12-23, with four blocks extracted,
the start-up after a 10 us ramp took 27.8 to 45.3 us.

Splitting the error amplifier into half units lengthened the rows by two
positions and added about 2 fF on r1p and 10 fF on d1. In the core's own
configuration the start-up after a 10 us ramp at ss_cold went from 41.0 to
44.5 us, and at tt from 38.0 to 38.9 us.

Reference resistors, sentil_refres
----------------------------------

Floorplan
~~~~~~~~~

sentil_refres holds R1 and R0 of the reference in one row of 43 vertical
res_xhigh_po units, each 0.35 x 70 um as the kit's generator draws it, at a
1.0 um pitch (``layout/sentil_refres.py``). The series links run in two tracks
above the array and two below it. A substrate tie under a met1 vss rail runs
along the bottom edge, where all four ports are.

.. image:: sentil_refres_layout.png

Matching
~~~~~~~~

R1 has 21 units and R0 has 19, both odd counts. With 40 units in a row the
centre would fall between two slots, where no odd group can be balanced, so a
third dummy takes the middle slot and both strings have their centroid on it.
A linear gradient along the row therefore leaves R0/R1 unchanged. Most offsets
come in mirror pairs: nine pairs are R1 and eight are R0. The three mixed pairs
put R1 at −1, −4 and +5, which cancel. A gradient that grows with the square of
the offset shifts R0/R1 by about 0.04% of the change it makes at the ends of
the row, since the mean squared offset is 143.43 for R1 and 143.58 for R0.

+--------+-------+-----------------------------------------------------------+
| Units  | Count | Offsets from the middle slot (um)                         |
+========+=======+===========================================================+
| R1     | 21    | −19 −18 −16 −14 −12 −10 −8 −6 −4 −2 −1,                   |
|        |       | +2 +5 +6 +8 +10 +12 +14 +16 +18 +19                       |
+--------+-------+-----------------------------------------------------------+
| R0     | 19    | −20 −17 −15 −13 −11 −9 −7 −5 −3,                          |
|        |       | +1 +3 +4 +7 +9 +11 +13 +15 +17 +20                        |
+--------+-------+-----------------------------------------------------------+
| dummy  | 3     | −21, 0, +21                                               |
+--------+-------+-----------------------------------------------------------+

From left to right, with 1 for R1, 0 for R0 and d for a dummy::

    d 01101010101010101011 d 01001101010101010110 d

Each dummy has both heads on vss, and its body sits on the substrate, which is
vss too. LVS drops them as shorted devices, and in the extraction they are
three resistors from vss to vss that do nothing.

Routing
~~~~~~~

Each string runs in series from left to right, and its links alternate between
top and bottom. R1 starts at r1p, at the bottom of its unit at −19, and ends at
r1n, at the top of its unit at +19. R0 starts at vref, at the bottom of its unit
at −20, and ends at the top of its unit at +20, where a met1 jumper joins it to
the head of the right dummy on vss. R0's links run on met2 tracks 0.8 um beyond
the heads, and R1's on met1 tracks 1 um further out, with R1's straps passing
under R0's tracks. Each link spans 1 to 4 um. r1n leaves the top of the array on
a via stack to met3, runs straight down over the array to the bottom edge and
drops to its met2 pad. It carries 8.5 fF of the block's 59 fF of wiring, and r1p
and vref about 1.5 fF each.

Ports
~~~~~

All ports are on the bottom edge, each with a label and a pin shape on its
metal. Places are measured from the block's lower left corner.

+-------+-------+------------------------------------------------+
| Port  | Metal | Place                                          |
+=======+=======+================================================+
| vss   | met1  | left end of the rail, 0 to 1.5 um              |
+-------+-------+------------------------------------------------+
| vref  | met2  | pad at 2.0 um                                  |
+-------+-------+------------------------------------------------+
| r1p   | met2  | pad at 3.0 um                                  |
+-------+-------+------------------------------------------------+
| r1n   | met2  | pad at 41.0 um, reached on met3                |
+-------+-------+------------------------------------------------+

Supply divider, sentil_divider
------------------------------

Floorplan
~~~~~~~~~

The divider is drawn by ``layout/sentil_divider.py``, with the unit counts and
the vlow tap as values at the top of the script.

.. image:: sentil_divider_layout.png

From the bottom up we have the substrate tie under the vss rail, a channel of
three tracks, and the main array of 91 res_xhigh_po units (w = 0.35 um,
l = 31.5 um) at a 1 um pitch, 35.7 um high. Above it are a channel of 13 tracks
and the vlow array of 80 pieces of l = 125 um, four for each l = 500 um unit,
129.2 um high. Both arrays have a dummy at each end, with its heads joined and
tied to vss, which LVS drops. The five trim switches (nfet_01v8, w = 4 um,
l = 0.15 um) with an upright substrate tie, and the two startbias diodes
(pfet_01v8_lvt, w = 4 um, l = 2 um) with their well tie in one n-well, sit right
of the vlow array just above the upper channel.

The vlow string needs 10 mm of resistor, so it is the largest part of the
block. We fold it through its 80 pieces in one serpentine, about as wide as the
main array. Each unit is an even number of pieces, so every unit boundary, and
with it any tap, lands on the bottom heads next to the channel.

Matching
~~~~~~~~

The lower leg, the trim bits and the upper leg are made of the one 31.5 um unit.
Each group is split into two equal halves mirrored about the array's centre,
and bit 0's single unit is the centre. So the lower leg, every trim bit and the
upper leg have their centroid at position 46, the array's centre. The double
units of the two legs are pairs of units in series, which LVS merges.

+-------------+-------+-------------+
| Positions   | Units | Group       |
+=============+=======+=============+
| 0           | 1     | dummy       |
+-------------+-------+-------------+
| 1 to 23     | 23    | upper leg   |
+-------------+-------+-------------+
| 24 to 31    | 8     | bit 4       |
+-------------+-------+-------------+
| 32 to 35    | 4     | bit 3       |
+-------------+-------+-------------+
| 36 to 37    | 2     | bit 2       |
+-------------+-------+-------------+
| 38          | 1     | bit 1       |
+-------------+-------+-------------+
| 39 to 45    | 7     | lower leg   |
+-------------+-------+-------------+
| 46          | 1     | bit 0       |
+-------------+-------+-------------+
| 47 to 53    | 7     | lower leg   |
+-------------+-------+-------------+
| 54          | 1     | bit 1       |
+-------------+-------+-------------+
| 55 to 56    | 2     | bit 2       |
+-------------+-------+-------------+
| 57 to 60    | 4     | bit 3       |
+-------------+-------+-------------+
| 61 to 68    | 8     | bit 4       |
+-------------+-------+-------------+
| 69 to 91    | 23    | upper leg   |
+-------------+-------+-------------+
| 92          | 1     | dummy       |
+-------------+-------+-------------+

The vlow string has units of its own, since only its 12/20 tap ratio matters.
vlow is 48 pieces up from vss and startbias is at the top, after all 80.

Routing
~~~~~~~

The string runs from vss in the order of the schematic, so the switch sources
stay low and bit 0 sits next to vtap. Within a half the units form a serpentine
of met1 jumpers, alternately on the top and bottom heads:

- lower leg: 39 up to 45, a met2 bridge over bit 0's head to 47, then up to 53,
  which is vtap;
- bit 0 at 46;
- bit 1: 38, then 54;
- bit 2: 55 and 56, then 37 and 36;
- bit 3: 35 down to 32, then 57 up to 60;
- bit 4: 61 up to 68, then 31 down to 24;
- upper leg: 23 down to 1, then 69 up to 91, which is vdd.

Every node between halves or groups goes up or down on a met1 strap to a met2
track. vtap is always on the bottom heads and the bit tops always on top, so
vtap climbs to the switches on a met1 link right of the array. The main array's
right end keeps its place beside the switches whatever the counts, so the upper
leg's vdd strap never runs under the switch row. The left dummy of the main
array carries vss from the rail to the upper channel.

+-----------------+----------------------------------------------------------------------+
| Channel         | Tracks, from the main array outwards                                 |
+=================+======================================================================+
| lower           | vtap, bit 1 cross, upper cross                                       |
+-----------------+----------------------------------------------------------------------+
| upper           | bit 2 cross, bit 3 cross, bit 4 cross, bit4_top, bit3_top, bit2_top, |
|                 | bit1_top, bit0_top, vtap, vdd, vss, vlow, startbias                  |
+-----------------+----------------------------------------------------------------------+

A cross track joins the two halves of one group. The vlow array, the switches
and the diodes strap down onto the outer tracks of the upper channel, and each
switch's gate head points up to its pin.

Ports
~~~~~

+--------------------+-------+----------------------------------------------------+
| Port               | Metal | Place                                              |
+====================+=======+====================================================+
| vss                | met1  | left end of the substrate-tie rail                 |
+--------------------+-------+----------------------------------------------------+
| vdd                | met2  | right end of its track in the upper channel        |
+--------------------+-------+----------------------------------------------------+
| vtap               | met2  | right end of its track in the lower channel        |
+--------------------+-------+----------------------------------------------------+
| vlow               | met2  | left end of its track in the upper channel         |
+--------------------+-------+----------------------------------------------------+
| startbias          | met2  | right end of its track in the upper channel        |
+--------------------+-------+----------------------------------------------------+
| trim0 to trim4     | met1  | stub above each switch gate, which carries nothing |
|                    |       | else                                               |
+--------------------+-------+----------------------------------------------------+

The two planted divider faults make the same slip in the schematic and in one
value of the script (``VLOW_TAP`` and ``LOWER_DOUBLES``), so the drawn divider
still matches its schematic and the fault is caught by its row, not by LVS.

Comparator, sentil_comparator
-----------------------------

Floorplan
~~~~~~~~~

The comparator is drawn by ``layout/sentil_comparator.py``, with its device
table, rows and track lists at the top of the script.

.. image:: sentil_comparator_layout.png

From the bottom up we have the lower rails with the inn and inp tracks over
the pfet half, a band with the mirror row and the nfet switches on the left and
the pfet switches and the input pair on the right, the lower channel of met2
tracks, the upper channel, the bias row of twelve pbias units with the pbias
track above it, and the well tie under the upper vdd rail. The pair's gate
heads face down to the input tracks and the bias row's face up to pbias. The
switches stand level with the top of the pair. The bias row sets the width,
and the band is right-aligned under it, so a corner at the lower left stays
empty. The pfet half of the band has its own n-well and well tie, 3 um from
the nfet half, and its vdd rail meets the upper one on a met1 strap right of
the rows.

Rows
~~~~

Every unit is a single finger on its own diffusion, 0.5 um from its
neighbours, with 0.29 um source and drain, so the junctions match the
schematic's ad, as, pd and ps. Apart from the dummies, each unit has a single
gate contact (``Drawing.transistor`` with ``single_contact``), because a full
head of three contacts on a 1 um gate would touch the source and drain straps.

The input pair (pfet_01v8_lvt, w = 5 um, l = 4 um) and the mirror load
(nfet_01v8, w = 2 um, l = 4 um) are each two units a side, placed ABBA about the
row's centre, with a dummy at both ends that has gate, source and drain on its
rail. Each unit is its own instance in the schematic, so each has its own
mismatch draw.

+------------+-------+-----------------+-----------------+-----------------+-----------------+-------+
| Position   | 0     | 1               | 2               | 3               | 4               | 5     |
+============+=======+=================+=================+=================+=================+=======+
| Pair row   | dummy | xm_inp_a        | xm_inn_a        | xm_inn_b        | xm_inp_b        | dummy |
+------------+-------+-----------------+-----------------+-----------------+-----------------+-------+
| Mirror row | dummy | xm_mirror_in_a  | xm_mirror_out_a | xm_mirror_out_b | xm_mirror_in_b  | dummy |
+------------+-------+-----------------+-----------------+-----------------+-----------------+-------+

Both sides of each row have their centroid between positions 2 and 3.

The bias row holds every pfet_01v8_lvt unit of w = 4 um, l = 10 um, left to
right: the hysteresis stack xm_hyst1 to xm_hyst6, xm_source, xm_starve, and the
tail units xm_tail1 to xm_tail4 over the pfet half. It has no dummies, since
xm_source and xm_starve are matched to nothing. The stack runs in series order,
so each of its inner nodes, hyst_1 to hyst_5, is one met1 bar from a drain to
the next source.

The switches sit between the mirror and the pair, where their nets meet:
xm_enable_n, xm_enable, xm_stage2 and xm_down right of the mirror, and xm_up,
xm_enable_p, xm_hold_p and xm_hold_n left of the pair. stage2_foot is one met1
bar from xm_enable's drain to xm_stage2's source. xm_up is the only pfet_01v8
unit and stands at the end of the pfet half, outside the lvtn.

Routing
~~~~~~~

Each gate, drain and off-rail source goes up or down on a met1 strap to a met2
track, and each rail source goes straight to its rail. The pair and the bias
row have their gate heads towards their rails, and their gates' tracks run
between the heads and the rail: inn and inp under the pair, pbias over the bias
row. Only the pair's own gate straps reach the input tracks, and only gate
straps and vdd source straps cross the pbias track. tail, hyst, pullup and
stage2 cross between the lower and upper channels on met1 links, placed near
the middle of their devices at a column that no strap uses.

+-------------------+---------------------------------------------------------------------------+
| Channel           | Tracks, from the row outwards                                             |
+===================+===========================================================================+
| under the pair    | inn, inp                                                                  |
+-------------------+---------------------------------------------------------------------------+
| lower (band)      | vdd, out, enable, stage2, hold, pullup, drain_p, drain_n, hyst, tail      |
+-------------------+---------------------------------------------------------------------------+
| upper (bias)      | tail, hyst, pullup, stage2                                                |
+-------------------+---------------------------------------------------------------------------+
| over the bias row | pbias                                                                     |
+-------------------+---------------------------------------------------------------------------+

The comparator's switching reaches VREF through pbias, which sets the core's
currents. When hold falls, stage2 drops by the full supply and pullup by about
1 V, and pullup stays low until the starved pull-up has charged out. So we keep
stage2 and pullup off pbias and keep the load on out small. The columns of
drain_p, drain_n, tail, stage2 and pullup have one contact each, at the end
towards their track, which keeps li and met1 off the gate edge beside them. The
extraction puts 0.06 fF from stage2 and 0.12 fF from pullup on pbias. hyst
keeps full columns, because it rises at release and its coupling to pbias takes
back part of the kick.

inn and inp carry high-impedance nodes (VREF, and vtap from the divider). They
run under the pair alone, 6 um (inn) and 16 um (inp) long, with the vdd rail
below them. A vdd shield track, tied to the riser right of the rows, runs over
the whole pair between its gates and the tracks above. The extraction puts
0.08 fF between inn and each of drain_n and tail, the same between inp and each
of drain_p and tail, and nothing between either input and out, stage2, hold,
enable, pullup or hyst. inp carries 5.1 fF of wiring and inn 3.0 fF, most of it
to vdd and 0.42 fF between the two. The switches stand just below the top of
the pair, and out, enable and stage2 are the lowest tracks over them, so their
straps are 2 to 4 um long and out carries 2.6 fF of wiring.

Note that the margin against the kick lies in the circuit, not in the layout.
Without any wiring the kick that reaches VREF when hold falls is 0.97% of VREF,
so a few tenths of a femtofarad more from stage2 to pbias, or a few femtofarads
more on out, would carry it over the 1% band of ref_startup and take that figure
from about 30 us to about 75 us at ff_hot.

Ports
~~~~~

Every port is labelled in the top cell with a label and a pin shape on its
metal. inp, inn, pbias, hold and out lie inside the block on their tracks, so
the top level reaches them from above.

+------------------+-------+---------------------------------------------------------+
| Port             | Metal | Place                                                   |
+==================+=======+=========================================================+
| vdd              | met1  | left end of the upper well-tie rail, and of the lower   |
|                  |       | rail under the pfet half                                |
+------------------+-------+---------------------------------------------------------+
| vss              | met1  | left end of the substrate-tie rail under the nfet half  |
+------------------+-------+---------------------------------------------------------+
| inp, inn         | met2  | right end of the net's track, under the pair            |
+------------------+-------+---------------------------------------------------------+
| hold, out        | met2  | left end of the net's track, over the switches          |
+------------------+-------+---------------------------------------------------------+
| pbias            | met2  | left end of its track over the bias row                 |
+------------------+-------+---------------------------------------------------------+

Reset driver, sentil_driver
---------------------------

Floorplan
~~~~~~~~~

The reset driver is drawn by ``layout/sentil_driver.py``, with its device
table, rows and track lists at the top of the script.

.. image:: sentil_driver_layout.png

The block is 111.4 um wide and 23.1 um high (2,576 um²). From the bottom up we
have the substrate tie under the vss rail, the nfet row, a channel of four met2
tracks, a channel of seven, the pfet row in its n-well, and the well tie under
the vdd rail. The supply-low chain, five nfets of l = 20 um in series, would
take 105 um as a row, so we stack it in five rows at the left end of the nfet
row, 20.6 um wide and 8.7 um high, with the nfet channel's lower tracks passing
over it. The delay capacitor stands right of the rows and the filter capacitor
sits in a gap of the nfet row under xmp_filter_source. The pfet row's output
group, xmp_keep to xmp_out_c, starts far enough right that the nfet row keeps
that gap below it.

The supply-collapse sense ends both rows. xmp_peak and xmp_collapse stand on a
second n-well, which is the node peak, 3.4 um right of the output pfets, so the
two wells keep their 1.27 um apart. The well's tie sits over xmp_peak's drain
and shares its strap. xmn_out_d, xmn_flush and xmn_collapse end the nfet row
below it. xmn_peak, the 4 x 6 um gate capacitor on peak, lies under the delay
capacitor, the one device under a MIM in the block.

Rows
~~~~

Every unit is a single finger on its own diffusion, 0.5 um from its
neighbours, with one gate contact. Units of l = 1 um and longer have 0.29 um
source and drain, so their junctions equal the schematic's ad, as, pd and ps.
Nothing in the driver is matched, so the rows have no dummies.

The nine units with a shorter gate (the l = 0.15 um output devices and
bias_absent inverter, and xmn_bias_present with l = 0.5 um) are drawn by
``Drawing.short_transistor``, which we added to ``layout/primitives.py``. Its
gate contact sits on a poly pad wider than the gate, and its source and drain
are 0.545 um long (0.37 um at l = 0.5 um), so that the gate strap clears the
source and drain straps beside it by 0.18 um. At 0.29 um the three straps of
one unit would overlap. Their junctions are therefore up to twice the
schematic's, about 0.1 fF more on each of those nodes in the extraction.

+-----------+--------------------------------------------------------------------------------+
| Row       | Left to right                                                                  |
+===========+================================================================================+
| pfet row  | xmp_low, xmp_charge, xmp_bias, xmp_bias_present, xmp_bias_absent, xmp_bias_ok, |
|           | xmp_supply_ok, xmp_halt_b, xmp_halt_a, xmp_waiting, xmp_hold_n, xmp_hold,      |
|           | xmp_keep, xmp_filter_source, xmp_filter, xmp_out_a, xmp_out_b, xmp_out_c;      |
|           | on the peak well, xmp_peak, xmp_collapse                                       |
+-----------+--------------------------------------------------------------------------------+
| nfet row  | the chain xmn_low_1 to xmn_low_5, xmn_bias_a, xmn_bias_b, xmn_bias_present,    |
|           | xmn_bias_absent, xmn_bias_ok, xmn_supply_ok, xmn_halt_b, xmn_halt_a,           |
|           | xmn_clear, xmn_waiting, xmn_hold_n, xmn_hold, xcfilter, xmn_filter_sink,       |
|           | xmn_filter, xmn_out_a, xmn_out_b, xmn_out_c, xmn_out_d, xmn_flush,             |
|           | xmn_collapse; under the delay capacitor, xmn_peak                              |
+-----------+--------------------------------------------------------------------------------+

The bias-present sense stands as one column: xmp_bias, xmp_bias_present and
xmp_bias_absent over xmn_bias_a, xmn_bias_b, xmn_bias_present and
xmn_bias_absent, so bias_sense and bias_present stay within a few um of their
devices. The output nfets are right-aligned under the output pfets.

The chain has xmn_low_5 in its bottom row, with its source on the rail, and
xmn_low_1 in its top row, with its drain (supply_low) at the right end. Each
node between two rows is one met1 strap, alternately at the right and left
ends, and the five gate contacts lie on one met1 spine up the middle, which
meets vlow's track. The script names source and drain of some chain units the
other way round from the schematic, which LVS permits. The series nodes of the
rows, filter_up, out_1, out_2, halt_m and filter_down, are each one met1 bar
from a drain to the next source.

Routing
~~~~~~~

Each gate, drain and off-rail source goes up or down on a met1 strap to a met2
track in its row's channel, and each rail source goes straight to its rail.
Nets used by both rows cross between the channels on met1 links, placed near
the middle of their devices at a column that no strap uses, as in the core.
Most nets are short, so nets whose spans do not overlap share a track end to
end, and the script stops with an error if two of them come within 1 um. The
nfet channel is full at the right end, so xmn_out_d, xmn_flush and xmn_collapse
take their straps past it to the pfet channel, as does xmn_peak, and nbias reaches that channel on a link
beside xmn_filter_sink's gate. The nfet channel carries 17 nets on 4 tracks,
and the pfet channel 20, counting a vdd shield, on 7.

+-------------+----------------------------------------------------------------------+
| Channel     | Tracks, from the row outwards; nets on one track left to right       |
+=============+======================================================================+
| nfet row    | vlow, bias_present, bias_ok, delay, hold, nbias, cmp, rst_n;         |
|             | r1n, supply_low, halt; bias_sense, supply_ok, waiting;               |
|             | bias_absent, hold_n, cmp_slow                                        |
+-------------+----------------------------------------------------------------------+
| pfet row    | pbias, cmp; startbias, vdd shield, nbias; supply_low, waiting, peak; |
|             | halt, collapse; delay; bias_sense, bias_present, bias_ok, hold_n,    |
|             | cmp_slow; bias_absent, supply_ok, hold, rst_n                        |
+-------------+----------------------------------------------------------------------+

pbias sets the core's currents, and the comparator's section shows how little
coupling from a switching net it takes to kick VREF through it. So pbias runs
next to the pfet gates, with startbias and then a vdd shield beside it, the
shield tied to xmp_filter_source's source. The extraction puts 0.13 fF from
halt, 0.19 fF from waiting, 0.15 fF from hold_n, 0.10 fF from hold and 0.18 fF
from rst_n on pbias, from the straps that cross its track and the devices beside
xmp_charge, xmp_keep and xmp_filter_source. waiting and hold fall and hold_n and
rst_n rise at release, so their kicks partly cancel. delay adds 0.54 fF through
xmp_charge, whose drain it is, but it moves by about 11 mV/us.

bias_present is the slowest node in the release. When the core starts,
xmp_bias_present pulls it up with a fraction of a nanoampere, and a few
femtofarads more delay halt by microseconds. In the first floorplan
xmp_bias_present stood at the left end of the pfet row, 18 um from its nfet,
and bias_present ran beside supply_low, which falls just as bias_present has to
rise. It carried 7.3 fF of wiring, 1.4 fF of it to supply_low, and the release
after a 10 us ramp at ss_cold took 140.2 us. The sense column brought
bias_present to 4.7 fF, with 0.12 fF to supply_low, and the release to 136.7 us.
As drawn now it carries 4.5 fF, 0.13 fF of it to supply_low and 1.2 fF to
bias_absent, mostly through the inverter's own gate and drain straps, which run
side by side from the short gate.

Capacitors
~~~~~~~~~~

+-----------+-----------+-----------+--------------+
| Device    | Size (um) | Top plate | Bottom plate |
+===========+===========+===========+==============+
| xcdelay   | 18 x 18   | delay     | vss          |
+-----------+-----------+-----------+--------------+
| xcfilter  | 4 x 4     | cmp_slow  | vss          |
+-----------+-----------+-----------+--------------+

Each top plate is reached by the capacitor's met4 bar, as in the core. xcdelay's
bar runs out into the 2.6 um lane between the rows and the capacitor, and
xcfilter's rises on a met4 strip above the capacitor, each to a via3 and via2
onto its net's track, 1.4 um or more from every capm. Each bottom plate goes
down to the substrate rail through a met3 tab on its left side. The block uses
no met3 or met4 outside these shapes, so the top level may route on met3 and
met4 across everything but the two capacitors, their plate tabs, xcfilter's
strip (x 55.9 to 56.7, y up to 8.6) and xcdelay's landing in the lane (x 71.0
to 74.2, y 10.7 to 12.1).

Ports
~~~~~

Every port is labelled in the top cell with a label and a pin shape on its
metal. Places are the label's centre, measured in the cell's own coordinates,
whose outline runs from (−1.0, −0.5) to (91.5, 22.6) um. hold, nbias, cmp and
rst_n lie inside the block on their tracks, so the top level reaches them from
above, with nothing of the block on met3 there.

+-----------+-------+-------------------------------------------------------+
| Port      | Metal | Place                                                 |
+===========+=======+=======================================================+
| vss       | met1  | rail along the bottom edge, y = 0, across the block   |
+-----------+-------+-------------------------------------------------------+
| vdd       | met1  | rail along the top, y = 21.72, from x = −1.0 to 71.1  |
+-----------+-------+-------------------------------------------------------+
| vlow      | met2  | left end of its track, (−0.7, 4.63)                   |
+-----------+-------+-------------------------------------------------------+
| r1n       | met2  | left end of its track, (−0.7, 5.63)                   |
+-----------+-------+-------------------------------------------------------+
| startbias | met2  | left end of its track, (−0.7, 14.13)                  |
+-----------+-------+-------------------------------------------------------+
| pbias     | met2  | left end of its track, (−0.7, 15.13)                  |
+-----------+-------+-------------------------------------------------------+
| hold      | met2  | on its track over xmp_hold, (53.5, 9.13)              |
+-----------+-------+-------------------------------------------------------+
| nbias     | met2  | on its track over xmn_filter_sink, (61.0, 4.63)       |
+-----------+-------+-------------------------------------------------------+
| cmp       | met2  | on its track over xmn_filter, (64.3, 4.63)            |
+-----------+-------+-------------------------------------------------------+
| rst_n     | met2  | on its track over the output nfets, (68.9, 4.63)      |
+-----------+-------+-------------------------------------------------------+

Checks
~~~~~~

The driver has its own sign-off configuration of kind analog,
``signoff/sentil_driver.toml``, with the locked row ramp_release on the
extracted driver. Its deck is the whole-monitor ramp bench, which includes the
schematics of the other blocks. While drawing,
``signoff extract signoff/sentil_driver.toml sentil_driver`` runs the match in
a second. The figures below are from its ``signoff run -j 2
signoff/sentil_driver.toml`` in the clean-clone CI of 620039f, 2026-12-25,
which ended SIGNOFF PASS for the driver.

+------------+-----------------------------------------------------------------+
| Check      | Result                                                          |
+============+=================================================================+
| DRC        | no violation in Magic's full rules or in the kit's KLayout deck |
+------------+-----------------------------------------------------------------+
| LVS        | 48 devices and 10 ports match the schematic, which carries no   |
|            | estimated wire loads now that the block is drawn                |
+------------+-----------------------------------------------------------------+
| Extraction | capacitance only, 223.1 fF of wiring                            |
+------------+-----------------------------------------------------------------+

+---------+---------------------+---------------------+
| Corner  | Release, 10 us ramp | Release, 10 ms ramp |
+=========+=====================+=====================+
| tt      | 103.8 us            | 28.4 us             |
+---------+---------------------+---------------------+
| ss_cold | 137.2 us            | 22.3 us             |
+---------+---------------------+---------------------+
| ff_hot  | 75.0 us             | 24.1 us             |
+---------+---------------------+---------------------+

The limit is 200 us. The schematic without its old wire estimates released in
118.0 us after the 10 us ramp at ss_cold in the same configuration
(``signoff sim signoff/sentil_driver.toml ramp --corner ss_cold --schematic``,
run of 2026-12-24, on the driver before its supply-collapse sense).
Most of the 19 us between the two is the bias-present sense (see Routing
above). The rest lies in the delay and the deglitch filter, whose nodes carried
16.5 fF and 8.8 fF of wiring beside their capacitors in that day's extraction. The whole-monitor
configuration now lists the driver's layout as well.

Macro, sentil
-------------

Floorplan
~~~~~~~~~

``layout/sentil.py`` places the five drawn blocks as references in one cell,
sentil, and draws the wires between them. It reads each block from
``build/gds`` and takes its outline and the metal under every port label from
the GDS, so a block may change size or move a pin without an edit here. The
placement table at the top of the script gives each block's row and
orientation. The script stops with a message when a block is missing or a pin
has moved out of its route's reach, and before it writes the GDS it checks each
top-level wire against the other nets, against the blocks' own met2 to met4,
and for 1.5 um of clearance from every capacitor.

.. image:: sentil_layout.png

The macro is 264.8 um wide and 179.0 um high, 47,409 um² or 0.047 mm² against
the goal of 0.06 mm², and the blocks fill 76% of it. The core runs across the
middle, because every other block connects to it, and at 259 um it sets the
macro's width. Below it we have the divider, turned by 90 degrees, and the
reference resistors, flipped so that their pads face up. Above it sit the
driver and the comparator.

Routing
~~~~~~~

Wires between blocks run on met3 across and met4 up and down, on a 1 um pitch.
The blocks use met3 and met4 only on their capacitors and on the r1n riser of
sentil_refres. A channel of 4.6 um under the core and one of 11.3 um over it
hold the runs, and over the core every run keeps 1.5 um from the core's
capacitors. absent is used by the core alone, so it has no top-level wire.

+-----------+---------------------------------------------------------------------------+
| Net       | Route                                                                     |
+===========+===========================================================================+
| vtap,     | vtap rises from the divider through the core and vref joins it one pitch  |
| vref      | away from the core's vref track. The two turn side by side over the core  |
|           | into the comparator's inp and inn, with vss runs above and below and vss  |
|           | uprights on both sides, away from rst_n and the trim pins.                |
+-----------+---------------------------------------------------------------------------+
| r1p       | straight up from the resistors' pad into the core, between vss uprights   |
+-----------+---------------------------------------------------------------------------+
| startbias | divider to the core's pin, then on to the driver, between vss runs and    |
|           | uprights the whole way; nothing crosses it                                |
+-----------+---------------------------------------------------------------------------+
| r1n, vlow | from the core to the driver on their own levels; vss runs part vlow from  |
|           | r1n and from hold                                                         |
+-----------+---------------------------------------------------------------------------+
| cmp, hold | comparator to driver on the top levels, a vss run between them             |
+-----------+---------------------------------------------------------------------------+
| pbias,    | eaout meets pbias by one met3 jumper. pbias rises right of the comparator |
| nbias     | to its track, and steps left over the core's edge to rise into the driver |
|           | two pitches left of hold, with a vss upright between them; neither riser  |
|           | crosses cmp or hold. nbias goes straight up to the driver.                |
+-----------+---------------------------------------------------------------------------+

The first channel plan put runs 1 um apart for 75 to 130 um, and the flat
extraction showed 10.3 fF between cmp and hold and 7.9 fF between r1n and vlow.
vlow is a high-impedance tap, so a hold edge could have kicked the supply-low
sense. The vss runs between them cost 2 um of channel height and bring r1n to
vlow down to 2.4 fF.

pbias first rose beside the comparator and just right of the core's
capacitors, so both its risers crossed hold's run and the driver's ran 0.95 um
from hold's. That put 1.08 fF between hold and pbias, and the fall of hold at
release kicked VREF by 1.44% at ff_hot, which held the 10 us cold start at
78.7 us against the 1% band. With the risers moved out of the way of cmp and
hold and the vss upright in place, hold to pbias is 0.06 fF, as in the blocks
alone, cmp to pbias is 0.03 fF, and the cold start at ff_hot settles in
22.6 us.

Pins
~~~~

Each pin is a metal piece of its own with a pin shape and a label on the same
layer, in the macro's own coordinates with the origin at its lower left corner.

+--------------+-------+---------------------------------------------------------+
| Pin          | Metal | Place                                                   |
+==============+=======+=========================================================+
| vdd          | met4  | 2 um strap at x 260.24 to 262.24 um, full height        |
+--------------+-------+---------------------------------------------------------+
| vss          | met4  | 2 um strap at x 262.84 to 264.84 um, full height        |
+--------------+-------+---------------------------------------------------------+
| trim0..trim4 | met3  | left edge, y 86.37, 87.60, 88.83, 90.06 and 91.29 um    |
+--------------+-------+---------------------------------------------------------+
| rst_n        | met4  | top edge, x 67.86 um                                    |
+--------------+-------+---------------------------------------------------------+

Views
~~~~~

``make views`` runs ``layout/views.py`` on the macro's GDS and the schematic
netlists and writes the LEF, a pins-only Liberty at the slow and fast corners
and a Verilog blackbox to ``build/views``. The LEF's size and pins come from the
layout. Its obstructions cover every metal layer in use from li1 to met4 outside
the pins, so an integrator routes over the macro on met5 only. The trim pins
carry ANTENNAGATEAREA, the area of the switch gates that each reaches (one
w = 4, l = 0.15 um gate, 0.6 um²), and rst_n carries ANTENNADIFFAREA from the
driver's output drains (0.65 um²). The script reads the four files back and
writes nothing when they disagree on a pin's name, direction or use.
signoff's lef check judges the LEF in the macro's configuration.

Checks
~~~~~~

``signoff/sentil_macro.toml`` checks the macro as one flat cell against
``netlist/sentil.spice`` and the five block netlists, so the top level's
schematic holds only the block instances; the wire estimates of the other
configurations live in ``netlist/sentil_wire_load.spice``, set to zero here. It
simulates monitor_corners and the project rows that wiring between blocks moves
most on the one flat extraction. ``tests/faults/macro_inputs_crossed.patch``
crosses the vtap and vref pair at the comparator's inputs in the script; the
macro stays clean in DRC and LVS catches it. The macro's run figures are in the
datasheet.

Checks of the drawn blocks
--------------------------

Each block's configuration runs the whole monitor with that block extracted and
the other blocks from their schematics, at tt, ss_cold and ff_hot, without
mismatch; the macro's rows run on its one flat extraction. DRC is Magic's full
rules and the kit's KLayout deck, LVS is netgen after parallel and series units
are merged and shorted dummies dropped, and the extraction is capacitance only.

.. include:: layout_checks.rst

sentil_core's configuration also carries the planted layout fault, a via left out
between xcu's bottom plate and absent, which LVS catches. The divider's two
planted faults run in the whole-monitor configuration (Supply divider, Ports
above).
