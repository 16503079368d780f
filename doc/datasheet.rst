Sentil datasheet
================

Sentil is a brown-out and power-on-reset monitor for the 1.8 V core of a SKY130 microcontroller.
It holds rst_n low while VDD is below a trimmed falling threshold of 1.62 V and releases it once
VDD is back above the threshold plus 30 to 80 mV of hysteresis. It draws about 260 nA at 1.8 V.
A ΔVth CMOS reference is compared with a trimmed tap of an 18 MΩ supply divider, and a reset
driver lets the comparator release reset only once the supply is high enough to trust it, the
reference carries current and has had time to settle.

Block diagram
-------------

::

   vdd ──┬─────────────────┬──────────────────────┬────────────────┬──────────────
         │                 │                      │                │
   ┌─────┴──────────┐ ┌────┴───────────────┐ ┌────┴───────────┐ ┌──┴─────────────┐
   │ sentil_divider │ │ sentil_core        │ │ sentil_        │ │ sentil_driver  │
   │ trimmed string │ │ ΔVth pair, mirror, │ │ comparator     │ │ supply-low,    │
   │ and vlow string│ │ EA, start-up       │ │ with hysteresis│ │ bias present,  │
   └─┬───────┬──────┘ └─┬──────────────┬───┘ └─┬──────┬───┬──┘ │ start delay,   │
     │vtap   │vlow      │r1p r1n vref  │pbias   │inp   │inn│out │ deglitch       │
     │       │        ┌─┴────────────┐ │nbias   │      │   │    └┬──────┬──────┬─┘
     │       │        │ sentil_refres│ │        │      │   └─cmp─┘      │      └─► rst_n
     │       │        │ R1, R0       │ │        │      │                │
     │       │        └──────────────┘ │        │      └── vref         │
     └───────┼──────── inp ────────────┼────────┘                       │
             └──────── vlow ───────────┴──── pbias, nbias, r1n, startbias ┘

   trim0..trim4 ──► sentil_divider

All five blocks are drawn and placed in one macro, sentil, which the integrator places as a hard
block with the LEF, Liberty and Verilog views described under Integration below.

Pins
----

========= ========= =====================================================================
Pin       Direction Function
========= ========= =====================================================================
vdd       supply    monitored supply, 0 to 1.98 V
vss       supply    ground
trim0..4  input     static trim code, tied or fused to vdd (1) or vss (0), valid from power-up
rst_n     output    reset, active low; drives one sky130_fd_sc_hd__buf_2 and 200 fF of wire
========= ========= =====================================================================

Electrical characteristics
--------------------------

Over tt (1.8 V, 27 C), ss_cold (ss, 1.55 V, 0 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 70 C, low), with 10 mismatch samples per corner for the threshold and 5 for the whole
monitor. The table is written by ``doc/results.py`` from the sign-off run it names, and its
column "Simulated on" says which blocks each figure simulates from their extraction and whether it
comes from the model. Every whole-monitor row simulates the extraction of each of the five
blocks, with the top level from its schematic and an estimated 20 fF on each net between blocks.
The rows marked with a block's name come from that block's own configuration, with that block
extracted and the others schematic, and the rows marked sentil_macro from the one flat extraction
of the whole macro, wires included.

.. include:: results.rst

Beside the rows, the same run gives these figures. The model and noise figures are estimates.

.. include:: figures.rst

Operation
---------

On a rising supply, rst_n is held low while any of four conditions holds: VDD is below the
supply-low trip near 1.25 V, the reference core carries no current, the start-up delay has not run
out, or the comparator sees VDD below its rising threshold. The core's start-up circuit holds its
node absent high with a small current mirrored from the vlow string, so a dead core is kicked
whatever the leakage. The driver senses the core on a node of its own, pulled up by another
mirror of the string current and pulled down by two M1 units on r1n, so it reports a core without
current within a few microseconds. The delay is charged from the
core's bias current into a MIM capacitor once the core runs, so VREF has settled before the
comparator is trusted. Until the delay runs out the comparator is held in its low state, so a
supply that stops inside the hysteresis band after power-up keeps reset asserted.

On a falling supply, the comparator asserts rst_n soon after the supply crosses the falling
threshold (reset_delay). A starved inverter of 2 to 5 us on the comparator path filters short
kicks, so 100 mV of 1 MHz ripple on 1.76 V causes no toggle (ripple_no_toggle). A core that loses
its current while the supply stays up raises absent, which asserts rst_n and kicks the core back
(collapse_fall).

The start-up delay runs again only after its capacitor has been emptied, and three paths empty it.
A brown-out that keeps the supply below the supply-low trip until halt rises empties it through the
clear transistor, as does a core that loses its current. A fast fall empties it through the
supply-collapse sense, wherever the fall stops. The sense's node peak, on an n-well of its own,
keeps the supply's last high level. Once the supply falls more than a pfet threshold below peak,
collapse rises to peak, and with peak's gate drive it empties the capacitor and pulls rst_n low, at
supply levels where the senses can no longer switch. collapse stays up while the supply stays low,
for the 20 us or so that halt takes to rise there and longer, and on the way back until the supply
comes within a pfet threshold of peak again; a tenth of an nbias unit then pulls it down. A supply
removed to 0 V also empties the capacitor through the delay's own charging transistor: the
compensation capacitor carries pbias below ground with the falling supply, and the charging
transistor returns the capacitor's charge into it. A pfet gated by pbias does the same for the
charge on rst_n. The return after any of these runs like a cold power-up, with reset held up to the
rising threshold and released once the delay has run out again (power_return_held and
power_return_release after a fall to 0 V, power_dip_held and power_dip_release after falls that
stop at 0.3 to 0.6 V).

A brown-out at 1 V/ms does not raise collapse, because peak then drains through collapse's
pull-down and stays within a pfet threshold of the supply; it trips the supply-low sense instead. A
fast dip that stays within a pfet threshold of peak and ends before the supply-low sense trips
leaves the capacitor charged, and the delay does not run again. If the dip is shorter than the
deglitch filter, rst_n stays released through it; if it is longer, the comparator asserts rst_n and
holds it on the way back up to the rising threshold.

rst_n is specified from 0.7 V up, where the ramp rows judge it on both cold ramps, the
power-return rows on a supply brought back from 0 V and the dip rows on a supply brought back from
0.3 to 0.6 V, at every corner. Below 0.7 V it is not judged.

.. figure:: monitor_tt.png

   Cold power-up and brown-outs to 1.4, 1.0 and 0.5 V at tt after the 27 C trim (monitor bench,
   five blocks extracted, clean-clone CI of 620039f, 2026-12-25; ``make plots``).

.. figure:: power_return.png

   Power returns of the part with the highest rst_n on the way back, ss_cold sample 4: four
   losses with a 10 us fall, and the return after the 1 us one. rst_n is pulled to ground as the
   falling supply passes about 0.85 V, when collapse rises, and reads at most 0.053% of VDD on the
   way back. The dashed line is the part's rising threshold (monitor bench, five blocks extracted,
   clean-clone CI of 620039f, 2026-12-25; ``make plots``).

.. figure:: iq_supply.png

   Supply current against VDD after a cold power-up at each level, code 16, five blocks extracted
   (``make iq-supply``, run of 2026-12-25; table in doc/iq_supply.rst). At release the
   comparator's second stage and output come on and the driver stops sinking the currents that
   hold reset, so the total steps up by 3 to 5 nA at tt and ss_cold and down by 10 nA at ff_hot.

Reference as carried to SKY130
------------------------------

The reference is the bandgap-like ΔVth topology of *Design of CMOS voltage references based on
the threshold-voltage difference* (in translation), Chapter 3, with its four-transistor error
amplifier. We changed it as follows.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Reason
   * - nfet_01v8_lvt (M1) and nfet_01v8 (M2) in place of a normal and a high-threshold NMOS
     - SKY130 has no high-threshold nfet, and this pair gives the threshold difference
   * - Separate n1 and n2 in the V_R1 equation
     - the slope factors differ; the model fits n1 = 1.33 and n2 = 1.60 at tt, 27 C from the
       pair's own runs, so (n2 − n1)·VT·ln(I1) stays in VREF and R1 enters it
   * - M1's 1−exp(−VGS1/VT) factor kept, M1 biased above 7 VT
     - the term raises VGS1 and enters V_R1 with a negative value; at VGS1 near 11 VT it is
       under 0.03 mV at every corner, so no R1 trim is needed to cancel it
   * - Current density ratio 5.25 (k = 1.5, seven M1 units against two M2 units)
     - VREF of the closed loop is flattest there
   * - No curvature amplifier (EA2 and M6)
     - the residual drift fits the threshold budget, and the current budget has no room
   * - A five-bit divider trim in place of the R1 and R0 trims
     - one trim at 27 C sets the threshold, which is what the product needs; it also takes out
       the comparator's offset and the divider's ratio error
   * - Compensation capacitor at the EA output
     - a Miller capacitor around M3 oscillated
   * - 15 × 15 um capacitor on VREF
     - halves the kick from comparator switching
   * - Start-up circuit with a designed pull-up
     - a 1:38 mirror of the vlow string current holds the kick node high with the core dead, so
       the core never waits on leakage to start

Trim procedure
--------------

Each part is trimmed once, at 27 C, to the code whose falling threshold lies nearest 1.62 V. A
trim pin tied high shorts its segment of the divider's upper leg, so the threshold falls by about
21 mV per code, from about 1.95 V at code 0 to about 1.27 V at code 31 at tt.

On the tester:

1. Hold the part at 27 ± 1 C with the trim pins driven to code 16. Power it up to 1.98 V, the top
   of the supply range, and wait at least 420 us, until rst_n is released. A part that needs one
   of the top codes has its code-16 rising threshold near 1.8 V or above, so a power-up to 1.8 V
   would leave it in reset. Power up to 1.98 V for every measurement of the search.
2. Lower VDD at 1 V/ms to about 25 mV above the expected threshold, then at 40 mV/ms or slower
   until rst_n falls below 30% of VDD. The supply at that moment is the falling threshold at that
   code. At 40 mV/ms the comparator and deglitch delay cost under 1 mV.
3. Estimate the code as 16 + (V16 − 1.62 V) / 21.4 mV, rounded, and measure there. Step one code
   at a time towards 1.62 V until two neighbouring codes bracket it, and take the nearer one; a
   tie goes to the higher threshold. A part takes about three measurements.
4. Program the code: each pin whose bit is 1 is tied or fused to vdd, each 0 to vss. The pins have
   no decoder and no latch, so the fuses must hold their level from the first microvolt of a
   power-up.
5. Optionally measure once more at the chosen code.

This is the search the trim bench runs on transistors (``sentil.trim.search``, doc/trim.rst), and
the one the model runs over 10,000 mismatch draws per corner (``make trim-yield``, doc/trim_yield.rst,
run of 2026-12-23 from the parameters of that day's sign-off run). The model's reference spread now
agrees with transistors: its draws give a VREF sigma at 27 C of 11.4 to 11.6 mV, against 10.6 to
10.8 mV over a 32-seed run of the core on transistors, a ratio of 1.07 at each corner (model_spread,
1.071 over 128 seeds in the clean-clone CI of 620039f, which draws with other seeds). No draw had
its code-16 rising threshold above 1.98 V, so every draw could start; the highest was 1.9502 V at ff_hot. At tt and ff_hot every draw met 1.5795 to 1.6605 V at 0
and 70 C after the trim at 27 C. At ss_cold 9,999 of 10,000 did: four draws found 1.62 V above
their code-0 threshold, and one of them, draw 3076, read 1.5769 V at 0 C, under the lower limit.
The nominal part at ss_cold sits 4.6% low at code 16 (untrimmed_centre, 1.546 V), so the top of
the trim range is nearer there. Codes 0 to 27 were chosen, most often 14 at tt, 13 at ss_cold and
17 at ff_hot.

.. figure:: trim_yield.png

   Trimmed falling threshold at 0 and 70 C over 10,000 draws per corner (model, ``make
   trim-yield``, run of 2026-12-23 on the sign-off run of the same day). The dashed lines are the
   specification's limits.

.. figure:: trim_codes.png

   Trim codes chosen at 27 C over the same draws.

.. figure:: threshold_temperature.png

   Trimmed falling threshold against temperature: the nominal part at each corner, and the band
   that holds 99% of the draws (model, same run).

.. figure:: threshold_trimmed.png

   Trimmed falling threshold at 0 and 70 C on transistors, 10 mismatch samples per corner, five
   blocks extracted (trim bench, clean-clone CI of 620039f, 2026-12-25; ``make plots``).

Threshold model
---------------

``sentil/model.py`` computes the falling threshold from the design equations,
VDD_fall = (VREF + Vos − Vh/2)·(R_top(code) + R_bot)/R_bot, with VREF from the ΔVth equation. Its
parameters come from short runs of the blocks at each corner and at 0, 27 and 70 C, and its
mismatch spreads from fixed-seed samples of the same runs: 128 for the reference's sources and
eight for the comparator and the divider (doc/model.rst). A check run of 128 other seeds of the core
on transistors gives the VREF spread that the model's draws must match, within 0.8 to 1.25 at tt
(model_spread). The samples take about 45 minutes a corner, so sign-off runs them at tt only, in
the model_samples bench, and ``make trim-yield`` runs them at ss_cold and ff_hot. The model bench
builds the nominal model at every corner and compares it with the whole monitor on transistors
at the trim code and four codes either side; model_agreement in the table above is the largest
distance.

Noise
-----

The threshold noise is an estimate from ``.noise`` at the falling trip, referred to the supply
(doc/noise.rst). ngspice's ``.noise`` sees no thermal noise in the kit's res_xhigh_po body, so the
noise bench runs on a copy in which every poly resistor is a linear resistor of its
operating-point value, and it holds the comparator's steering gates so that its first stage is a
linear amplifier at the trip. The core's devices give most of the noise, then R1 and R0, the
comparator and the divider.

The model has a threshold noise of its own, from three block runs of ``.noise`` at each corner:
the reference's noise at vref, the divider's at vtap and the comparator's referred to its input,
each referred to the supply by the threshold's gain at code 16 (doc/model.rst). The figures above
set it beside the whole-monitor estimate.

Start-up and reset under faults
-------------------------------

The start-up circuit watches M1's current through three M1 units on the node absent, which a
mirror of the vlow string current pulls up. The string current is set by resistors, so it is there
before the core carries any current, at every corner and temperature. A dead core therefore raises
absent, which kicks current into the M2 gate. absent carries about 120 fF, so the driver does not
read it. Its own bias sense is a node of a few femtofarads between a w = 1 um mirror of the string
current (0.8 to 2.5 nA) and two M1 units on r1n (4 to 6 nA while the core runs), and a starved
inverter turns it into the driver's bias-present signal. Three rows of our own check this at every
corner: dead_start starts the core from no current at a steady supply, collapse_fall empties the
core for 5 us from 10 us before the part's own crossing on the 1 V/ms fall, and collapse_report
holds the time from that collapse to reset asserted to 10 us.

Resistor temperature coefficient
--------------------------------

ngspice drops the temperature coefficient of res_xhigh_po's body, so sign-off sees none.
``make silicon-tc`` writes the kit's tc1 and tc2 onto every body and reruns the reference and the
one-point trim at tt, ss_cold and ff_hot (doc/silicon_tc.rst, run of 2026-12-23, nominal devices,
schematic netlists). With the TC, the trimmed threshold moves by 7.1 to 11.6 mV from 27 C to 70 C
and by −1.8 to −4.3 mV from 27 C to 0 C, against −3.1 to +3.3 mV without it, and stays within 1.6051
to 1.6390 V, inside the specification's 1.5795 to 1.6605 V. The drift at 70 C is above the 7 mV
budgeted for it at tt and ff_hot. I1 with the TC reaches 20.7 nA at ff_hot, 70 C, outside the
start-up bench's ±30% window, so that bench gives no settling time there.

Layout
------

All five blocks are drawn, each by a short gdstk script of its own under ``layout/`` on one small
module of drawing primitives, and each is clean in Magic's and KLayout's DRC and matches its
schematic in netgen LVS (doc/layout.rst). Every row of the whole monitor simulates their
extractions, and each block's own configuration runs one row of the specification with that
block extracted.

+-------------------+---------------+------------+----------------------------------------------+
| Block             | Size (um)     | Area (um²) | Matching                                     |
+===================+===============+============+==============================================+
| sentil_core       | 259.2 x 30.6  | 7,933      | ΔVth pair, mirror and the EA's pairs in      |
|                   |               |            | common centroid, dummies at both row ends    |
+-------------------+---------------+------------+----------------------------------------------+
| sentil_refres     | 44.0 x 81.1   | 3,568      | R1 and R0 interleaved about one centre,      |
|                   |               |            | dummies at both ends and in the middle       |
+-------------------+---------------+------------+----------------------------------------------+
| sentil_divider    | 100.2 x 184.1 | 18,441     | legs and trim bits mirrored about the        |
|                   |               |            | array's centre, vlow string apart            |
+-------------------+---------------+------------+----------------------------------------------+
| sentil_comparator | 135.5 x 30.8  | 4,165      | input pair and mirror load ABBA, with        |
|                   |               |            | dummies                                      |
+-------------------+---------------+------------+----------------------------------------------+
| sentil_driver     | 111.4 x 23.1  | 2,576      | none; plain rows, the delay and filter       |
|                   |               |            | capacitors beside them                       |
+-------------------+---------------+------------+----------------------------------------------+

.. figure:: sentil_core_layout.png

   sentil_core, 259.2 × 30.6 um: the pair row (M1, M2, MA1, MA2) at the bottom, the mirror row (M3,
   M4, M5, MA3, MA4) at the top, the start-up devices at their right ends and the three MIM
   capacitors right of the rows.

.. figure:: sentil_refres_layout.png

   sentil_refres, 44.0 × 81.1 um: 40 units of R1 and R0 and three dummies in one row.

.. figure:: sentil_divider_layout.png

   sentil_divider, 100.2 × 184.1 um: the main array of 91 units at the bottom, the vlow string
   folded above it, and the trim switches and startbias diodes at the right.

.. figure:: sentil_comparator_layout.png

   sentil_comparator, 135.5 × 30.8 um: the mirror row, switches and input pair in the lower band,
   and the twelve pbias units in the bias row at the top.

.. figure:: sentil_driver_layout.png

   sentil_driver, 111.4 × 23.1 um: the five stacked supply-low nfets at the left, the sense,
   delay, deglitch and output devices in one nfet and one pfet row, the supply-collapse sense at
   the right end of both rows with its two pfets on the peak well, the filter capacitor in a gap
   of the nfet row and the delay capacitor at the right, over peak's gate capacitor.

The pictures come from ``python3 layout/plot_layout.py``.

Integration
-----------

The macro
~~~~~~~~~

``layout/sentil.py`` places the five blocks and draws the wires between them (doc/layout.rst,
Macro). The vtap and vref pair runs side by side to the comparator between vss shields, and r1p
and startbias, on which the start-up time depends, are shielded the same way.

.. figure:: sentil_layout.png

   sentil, 264.8 × 179.0 um: the divider and the reference resistors at the bottom, the core
   across the middle, the driver and the comparator at the top, and the vdd and vss straps on the
   right edge.

The macro is 264.8 um wide and 179.0 um high, 47,409 um² or 0.047 mm² against the goal of
0.06 mm² (sentil.area_um2 in the macro's configuration). The origin is its lower left corner.

+--------------+-------+-----------+----------------------------------------------------------+
| Pin          | Metal | Direction | Place                                                    |
+==============+=======+===========+==========================================================+
| vdd          | met4  | inout     | 2 um strap at x 260.24 to 262.24 um, full height         |
+--------------+-------+-----------+----------------------------------------------------------+
| vss          | met4  | inout     | 2 um strap at x 262.84 to 264.84 um, full height         |
+--------------+-------+-----------+----------------------------------------------------------+
| trim0..trim4 | met3  | input     | left edge, y 86.37, 87.60, 88.83, 90.06 and 91.29 um     |
+--------------+-------+-----------+----------------------------------------------------------+
| rst_n        | met4  | output    | top edge, x 67.86 um                                     |
+--------------+-------+-----------+----------------------------------------------------------+

Views
~~~~~

``make layout views`` draws the macro and writes its views to ``build/views``, from the layout
and the schematic netlists, every time it runs. None of them is committed.

============================= ==============================================================
View                          Contents
============================= ==============================================================
sentil.lef                    CLASS BLOCK, size, pins on their own metal, obstructions over
                              li1 to met4 outside the pins, antenna areas
sentil_ss.lib, sentil_ff.lib  pins only, at ss, 0 C, 1.55 V and ff, 70 C, 1.98 V; area,
                              pg_pins, is_macro_cell and dont_touch, 200 fF max_capacitance on
                              rst_n
sentil.v                      blackbox module sentil, vdd and vss under USE_POWER_PINS
============================= ==============================================================

The script reads the four files back and writes nothing if they disagree on a pin's name,
direction or use, and signoff's lef check judges the LEF in the macro's configuration.

Notes for the integrator
~~~~~~~~~~~~~~~~~~~~~~~~

- The obstructions cover li1 to met4 over the whole outline, so only met5 may cross the macro.
  Keep other wiring, above all fast digital nets, off the edge near the comparator and the core,
  where vref and vtap run at nanoamperes.
- Connect vdd and vss to the power grid along their straps. The monitored supply is the core's
  own vdd, so do not filter it for the macro.
- Tie or fuse each trim pin to vdd or vss before power-up, as the trim procedure sets it. Each
  pin lands on one w = 4, l = 0.15 um switch gate, ANTENNAGATEAREA 0.6 um² in the LEF, so the
  tie's wiring needs a diode if its metal breaks the antenna rule.
- Load rst_n with no more than one core buffer and 200 fF of wire, as the benches do. Its
  ANTENNADIFFAREA is 0.65 um².
- The Liberty carries no timing arcs and no input capacitance. rst_n is an asynchronous reset
  with the delays of the characteristics table.

Schematic against the flat extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro's configuration runs monitor_corners and the rows that the wiring between blocks moves
most on the one flat extraction. The whole monitor runs the same rows with the five blocks
extracted and the top level from its schematic with an estimated 20 fF on each net. The worst
figure of each:

.. include:: macro_rows.rst

Corners beyond sign-off
-----------------------

``make crossings`` runs the shortest benches once at the 20 crossings of the five process corners,
0 and 70 C, 1.55 and 1.98 V, with resistors and capacitors high against ff and low against ss
(doc/crossings.rst), with the four drawn blocks extracted. In its run of 2026-12-23 all 300 figures
met their rows' limits: the start-up after a 10 us ramp took at most 45 us, the start from a dead
core at most 55 us, the release after a 10 us ramp at most 122 us and after a 100 ms ramp at most
64 us with rst_n held below 0.003% of VDD before the threshold, the phase margin was at least 52
degrees, reset came within 19.2 us of a 1 V/ms crossing, the driver reported a core emptied just
before the crossing within 4.8 us, and the supply-low trip lay between 1.005 and 1.441 V, close to
both ends of its 1.0 to 1.45 V window.

That record predates the driver's layout and its repair for the power returns. A rerun on
2026-12-25, with all five blocks extracted, was stopped for time after its 150 start-up,
dead-start, trip, iq, fall and loop runs and 6 of its 40 ramp runs; the other ramp runs and its
collapse and monitor runs did not run, and it wrote no table. In the runs it finished, the
start-up after a 10 us ramp took at most 48 us,
the start from a dead core at most 53 us, the phase margin was at least 53 degrees, the reset
delay 15.8 to 21.2 us, the current at 1.98 V 244 to 316 nA, the release after a 10 us ramp at
most 108 us with rst_n under 0.03% of VDD before the threshold (tt and ss only), and the
supply-low trip lay between 1.003 and 1.438 V, still inside its window at both ends.

What is not simulated or only estimated
---------------------------------------

- rst_n below 0.7 V is not judged.
- The resistor TC is only in ``make silicon-tc``, on the schematic with nominal devices.
- The noise is an estimate from ``.noise`` at one operating point, at code 16, with nominal
  devices, no 1/f noise in the poly resistors and no periodic or large-signal noise.
- The trim yield and code distribution come from the model. Its reference sources rest on 128
  samples per corner and agree with a 128-seed transistor run, but the comparator's offset and
  hysteresis rest on eight.
- The whole-monitor rows take the wiring between blocks as an estimated 20 fF on each net. Only the
  macro's rows, listed above, run on the real wiring.
- The comparator's kick on VREF when its hold falls sits at the edge of ref_startup's 1% band.
  With the five blocks extracted and the top level from its schematic it peaked at 1.01% at
  ff_hot before the supply-collapse sense was added, and ref_startup and cold_start there read
  the release time, about 77 us (doc/failures.rst). In the clean-clone CI of 620039f both read
  31.1 us there, the start-up itself, so the kick stayed under the band in that run; its peak was
  not measured again. On the macro's flat extraction cold_start reads 23.0 us at ff_hot.
- While reset is held, xmp_keep's current flows into the held rst_n, and below the supply-low
  trip xmp_charge's unit flows through xmn_clear as well, which holds the delay capacitor empty.
  The driver then draws 14.8 to 20.9 nA at tt and 24.3 to 42.6 nA at ff_hot, against 5.2 to
  5.7 nA and 16.1 to 17.7 nA once released (doc/iq_supply.rst, run of 2026-12-25). Released at ff_hot, that is over the
  10 nA planned for start-up and driver at that corner, though inside the total budget, and it is
  not further explained here. That record was made before the supply-collapse sense was added. At
  a steady supply the sense carries leakage only, since collapse sits at 0 V, and the iq rows
  above include it.
