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
================================================ ===============================================
