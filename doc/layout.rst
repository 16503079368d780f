Layout
======

Four of Sentil's five blocks are drawn: sentil_core, sentil_refres,
sentil_divider and sentil_comparator. sentil_driver is not drawn yet and is
simulated from its schematic. Each drawn block is one flat cell written by a
short gdstk script of its own under ``layout/``, with its device table, rows
and wiring. The shapes every script needs (rectangles, contact columns, a
single-finger transistor, a res_xhigh_po unit as the kit's generator draws it,
a MIM capacitor and a channel of met2 tracks) sit in ``layout/primitives.py``.
``make layout`` writes every block to ``build/gds/BLOCK.gds``; the GDS is
built, never committed.

Every drawn block has its own sign-off configuration of kind analog,
``signoff/BLOCK.toml``, which includes the specification's limits for that
block. Its row runs the whole monitor with that block extracted and the other
blocks' schematics. The whole-monitor configuration lists every drawn block
with its layout, so each of its rows runs on the four extractions and the
driver's schematic. Once drawn, a block's schematic carries no estimated wire
loads. While drawing, ``signoff extract signoff/BLOCK.toml BLOCK`` runs the
match in seconds.

The pictures are made with
``python3 layout/plot_layout.py build/gds/BLOCK.gds --out doc/BLOCK_layout.png``.

+-------------------+---------------+------------+---------------------------+
| Block             | Size (um)     | Area (um²) | Row of its configuration  |
+===================+===============+============+===========================+
| sentil_core       | 237 x 30.6    | 7,255      | ref_startup               |
+-------------------+---------------+------------+---------------------------+
| sentil_refres     | 44.0 x 81.1   | 3,568      | vth_fall_trimmed          |
+-------------------+---------------+------------+---------------------------+
| sentil_divider    | 100.2 x 184.1 | 18,441     | vth_fall_trimmed          |
+-------------------+---------------+------------+---------------------------+
| sentil_comparator | 135.5 x 30.8  | 4,165      | hysteresis                |
+-------------------+---------------+------------+---------------------------+

Reference core, sentil_core
---------------------------

Floorplan
~~~~~~~~~

The reference core is drawn as one flat cell together with its error amplifier
and start-up circuit by ``layout/sentil_core.py``. All device sizes are in one
table at the top of the script.

.. image:: sentil_core_layout.png

The block is 237 um wide and 30.6 um high (7,255 um²). From the bottom up we have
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
| LVS                      | 32 devices and 10 ports match the schematic (signoff's count  |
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

Checks of the drawn blocks
--------------------------

From ``make signoff`` of 2026-12-23, each block's own configuration. DRC is
Magic's full rules and the kit's KLayout deck, LVS is netgen after parallel and
series units are merged and shorted dummies dropped, and the extraction is
capacitance only. Each row runs the whole monitor with that block extracted and
the other blocks from their schematics, at tt, ss_cold and ff_hot, without
mismatch. All four configurations ended SIGNOFF PASS.

+-------------------+------------------+------------------------------+-------------+-----------------------------------+
| Block             | DRC              | LVS                          | Wiring (fF) | Row, worst at the three corners   |
+===================+==================+==============================+=============+===================================+
| sentil_core       | no violation     | 32 devices and 10 ports      | 361.0       | ref_startup 41.0 us (at most 100) |
+-------------------+------------------+------------------------------+-------------+-----------------------------------+
| sentil_refres     | no violation     | 40 devices and 4 ports       | 59.0        | vth_fall_trimmed 1.6247 to        |
|                   |                  |                              |             | 1.6341 V (1.5795 to 1.6605)       |
+-------------------+------------------+------------------------------+-------------+-----------------------------------+
| sentil_divider    | no violation     | 88 devices and 10 ports      | 200.3       | vth_fall_trimmed 1.6089 to        |
|                   |                  |                              |             | 1.6312 V (1.5795 to 1.6605)       |
+-------------------+------------------+------------------------------+-------------+-----------------------------------+
| sentil_comparator | no violation     | 28 devices and 7 ports       | 287.7       | hysteresis 51.95 to 53.2 mV       |
|                   |                  |                              |             | (30 to 80)                        |
+-------------------+------------------+------------------------------+-------------+-----------------------------------+

sentil_core's configuration also carries the planted layout fault, a via left out
between xcu's bottom plate and absent, which LVS catches. The divider's two
planted faults run in the whole-monitor configuration (Supply divider, Ports
above).
