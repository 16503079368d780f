Sentil datasheet
================

Sentil is a brown-out and power-on-reset monitor for a 1.8 V SKY130 core. It holds rst_n low while
VDD is below a trimmed falling threshold of 1.62 V and releases it once VDD is back above the
threshold plus its hysteresis. It draws under 300 nA at 1.8 V. All figures here are from the
sign-off run named in the table below, with the reference core (sentil_core) simulated from the
extraction of its layout and the other blocks from their schematic netlists.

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
monitor. The table is written by ``doc/results.py`` from the sign-off run it names.

.. include:: results.rst

The noise estimate comes from ``.noise`` at the comparator input, referred to the supply, and
leaves out the comparator's own noise and the thermal noise of the res_xhigh_po bodies, which
ngspice's ``.noise`` does not see. The resistor temperature coefficient is not simulated in
sign-off, because ngspice drops it for res_xhigh_po. ``make silicon-tc`` reruns the reference and
the trimmed threshold with the kit's tc1 and tc2 written onto every resistor body (Resistor TC run,
below).

Operation
---------

On a rising supply, rst_n is held low while any of four conditions holds: VDD is below the
supply-low trip near 1.25 V, the reference core carries no current, the start-up delay has not run
out, or the comparator sees VDD below its rising threshold. The core's start-up circuit holds its
node absent high with a small current mirrored from the vlow string, so a dead core is kicked and
reported whatever the leakage, and the driver reads the same node. The delay is charged from the
core's bias current into a MIM capacitor once the core runs, so VREF has settled before the
comparator is trusted. The release times in the table above
include it. Until the delay runs out the comparator is held in its low state, so a supply that
stops inside the hysteresis band after power-up keeps reset asserted.

On a falling supply, the comparator asserts rst_n soon after the supply crosses the falling
threshold (reset_delay in the table). A starved inverter of 2 to 5 us on the comparator path
filters short kicks, so 100 mV of 1 MHz ripple on 1.76 V causes no toggle (ripple_no_toggle). A brown-out below the
supply-low trip empties the delay capacitor, and the next recovery runs the full start-up
delay again. A core that loses its current while the supply stays up (an upset, or a glitch too
short for the supply-low sense) raises absent, which asserts rst_n and kicks the core back
(collapse_fall in the table).

rst_n is specified from 0.7 V up, where the ramp rows judge it on both cold ramps at every
corner. Below 0.7 V it is not judged.

.. figure:: monitor_tt.png

   Cold power-up and brown-outs to 1.4, 1.0 and 0.5 V at tt after the 27 C trim (monitor bench,
   sign-off run of 2026-12-22; ``make plots``).

Trimming
--------

The part is trimmed once, at 27 C, to the code whose falling threshold lies nearest 1.62 V. A pin
tied high shorts its segment of the divider, so the threshold falls by about 21 mV per code. The procedure and the threshold measurement are in
doc/trim.rst.

.. figure:: threshold_trimmed.png

   Trimmed falling threshold at 0 and 70 C, 10 mismatch samples per corner (trim bench, sign-off
   run of 2026-12-22; ``make plots``). The dashed lines are the specification's limits.

Reference
---------

The reference is the bandgap-like ΔVth topology of *Design of CMOS voltage references based on
the threshold-voltage difference* (in translation), Chapter 3, with its four-transistor error
amplifier. We changed it as follows.

================================================ ===============================================
Change                                           Reason
================================================ ===============================================
nfet_01v8_lvt (M1) and nfet_01v8 (M2) in place   SKY130 has no high-threshold nfet
of a normal and a high-threshold NMOS
Separate n1 and n2 in the V_R1 equation          their slope factors differ (1.34 and 1.61 at tt)
M1 at VGS1 above 7 VT, 1−exp term kept           the term stays under 0.03 mV at every corner
Current density ratio 5.25 (k = 1.5, W1/W2 7/2)  VREF of the closed loop is flattest there
No curvature amplifier, no R1 or R0 trim         the one-point divider trim removes the static
                                                 error, and the current budget has no room
Compensation capacitor at the EA output          a Miller capacitor around M3 oscillated
15 × 15 um capacitor on VREF                     halves the kick from comparator switching
Start-up circuit and pull-up                     a 1:38 mirror of the vlow string current holds
                                                 the kick node high with the core dead, so the
                                                 core never waits on leakage to start
================================================ ===============================================

Start-up and reset under faults
-------------------------------

The start-up circuit watches M1's current through three M1 units on the node absent, which a
mirror of the vlow string current pulls up. The string current is set by resistors, so it is there
before the core carries any current, at every corner and temperature. A dead core therefore raises
absent, which kicks current into the M2 gate, and the driver reads the same node and holds rst_n
asserted. Two rows of our own check this on the drawn core at every corner: dead_start starts the
core from no current at a steady supply, and collapse_fall empties the core after release and
then runs the 1 V/ms fall. Both figures are in the results table above.

Resistor temperature coefficient
--------------------------------

ngspice drops the temperature coefficient of res_xhigh_po's body, so sign-off sees none.
``make silicon-tc`` writes the kit's tc1 and tc2 onto every body and reruns the reference and the
one-point trim at tt, ss_cold and ff_hot (doc/silicon_tc.rst, run of 2026-12-22, nominal devices,
schematic netlists). With the TC, the trimmed threshold moves by 7.1 to 11.5 mV from 27 C to 70 C
and by −1.8 to −4.3 mV from 27 C to 0 C, against −3.2 to +3.3 mV without it, and stays within 1.6056
to 1.6362 V, inside the specification's 1.5795 to 1.6605 V. The drift at 70 C is above the 7 mV
budgeted for it at tt and ff_hot. I1 with the TC reaches 20.7 nA at ff_hot, 70 C, outside the
start-up bench's ±30% window, so that bench gives no settling time there.

Layout
------

.. figure:: sentil_core_layout.png

   sentil_core as drawn by ``layout/sentil_core.py``, 237 × 30.6 um. The pair row (M1, M2, MA1,
   MA2) is at the bottom and the mirror row (M3, M4, M5, MA3, MA4) at the top, both in common
   centroid with dummies at both ends, with the start-up devices at their right ends and the
   three MIM capacitors right of the rows (``python3 layout/plot_layout.py``).

The core is clean in Magic's and KLayout's DRC, matches its schematic in netgen LVS, and every row
of the whole monitor simulates its extraction. The other blocks are not drawn yet and are
simulated from their schematics with estimated wire loads.

Corners beyond sign-off
-----------------------

``make crossings`` runs the shortest benches once at the 20 crossings of the five process corners,
0 and 70 C, 1.55 and 1.98 V, with resistors and capacitors high against ff and low against ss
(doc/crossings.rst). In its run of 2026-12-22 every figure met its row's limit: the start-up
after a 10 us ramp took at most 45 us, the start from a dead core at most 55 us, the release after
a 10 us ramp at most 139 us, the phase margin was at least 54 degrees, and the supply-low trip lay
between 1.005 and 1.441 V, close to both ends of its 1.0 to 1.45 V window.

What is not simulated
---------------------

rst_n below 0.7 V is not judged. The resistor TC is only in ``make silicon-tc``. The noise is an
estimate from ``.noise`` without the comparator and without the resistor bodies' thermal noise.
The trim yield over many mismatch draws and the model of threshold error are not built yet.
