Threshold noise
===============

Design
------

The threshold_noise row asks for a supply-referred threshold noise under 2 mV rms from 1 Hz to
10 kHz, as an estimate from ``.noise``. The noise bench (``benches/noise.py``, with the netlist
handling in ``sentil/noise.py``) puts the whole monitor at its falling trip and runs ``.noise`` from
the supply source to the comparator's first-stage output, drain_n. ngspice refers the output
noise to the input by the gain at each frequency, so inoise_total is the supply-referred noise of
every block at once: the reference core, R1 and R0, the divider, the comparator and the driver.

Two things keep a plain deck from giving this figure. The kit writes the body of
sky130_fd_pr__res_xhigh_po as a behavioural resistor, which makes no thermal noise in ``.noise``,
so only its two heads are counted. And the comparator has hysteresis by positive feedback, so at
the trip its operating point is not unique and its first stage is no linear amplifier. The bench
runs on a copy of the netlist that fixes both.

How the estimate is made
------------------------

The bench works at code 16, with the trim pins through 1 kΩ as ``benches/part.spice`` has them,
the supply through 10 Ω and the rst_n load of one core buffer. Every deck includes the sign-off
header and netlist, so each block with a layout in the configuration is the extraction of its
layout and the others are their schematics. The schematics of any blocks that the netlist leaves
out are included too, and the copies below hold them. It runs five ngspice decks in its run
folder, one after the other:

1. levels: an operating point at 1.8 V, above the rising threshold at every corner, where the
   comparator has one state. It reads the steering gates, stage2 (near ground) and out (near
   VDD). The bench stops unless both sit within 10% of the supply of their rail.
2. coarse and fine: a copy of the netlist, held.spice, in which the gates of the two steering
   switches sit on sources at those levels, stage2's from ground and out's from VDD. The
   extraction renumbers devices, so the bench finds each switch by its terminals, in the schematic
   and the extraction alike: the one pfet of sentil_comparator with its gate on stage2 and a
   diffusion on hyst, whose other diffusion must be drain_n, and the one with its gate on out and a
   diffusion on hyst, whose other diffusion must be drain_p. Magic may write either diffusion
   first. The hysteresis current then always flows into drain_n, as it does just before the
   falling trip, and the first stage is a linear amplifier. A DC sweep from 1.8 V to 1.3 V in 5 mV steps, then one of
   ±4 mV in 0.1 mV steps, finds the supply where the gain from the supply to drain_n peaks. We
   take the gain peak and not the middle of drain_n's swing, because the swing has no firm top:
   drain_n's high level follows the tail, which rides on VREF.
3. trip: an operating point of held.spice at that supply. It reads V/I of every res_xhigh_po unit
   that carries current, from its terminal voltages and the current in its first head. A schematic
   writes a unit as sky130_fd_pr__res_xhigh_po with w and l. Magic writes the kit's fixed-width
   cell, such as sky130_fd_pr__res_xhigh_po_0p35 with l, which places the resistor as its x0, so
   there the head is one level deeper. Units with both ends on one net, such as the layout's
   dummies with all three nodes on vss, carry no current and are not probed.
4. noise: noise.spice, the held copy with each res_xhigh_po unit that carries current a linear
   resistor of its V/I and the kit's two parasitic capacitors to the substrate. A linear resistor
   makes 4kT/R. A unit with both ends on one net makes no noise and is left out, keeping its
   capacitors only where its substrate is another net. The deck runs the operating point again,
   then ``.noise`` from vsupply to drain_n, 20 points per decade from 1 Hz to 10 kHz.

Under the HSPICE compatibility that sign-off sets (ngbehavior=hsa), every DC point of the monitor
needs a gmin-stepping run, which is why the sweeps are short. The levels run uses the netlist
unchanged.

The per-device figures are the integrated input-referred values that ngspice prints in its noise2
plot (inoise_total of each device), each integrated over the band with the gain divided out at
every frequency. The bench adds the devices of each block in squares and checks that the blocks
give the total within 2%.

The bench gives no figure and exits non-zero on any ngspice error, on a solver other than SPARSE
(KLU gives wrong ``.noise`` results), on an analysis that ran at another temperature, and on any of
these checks:

=======================================  =========================================================
Check                                    Fails when
=======================================  =========================================================
VREF, in every run                       it lies outside 10% of 0.30 V, so the core is not running
res_xhigh_po terminals                   one lies more than 50 mV beyond ground or the supply
res_xhigh_po V/I                         it lies outside 0.7 to 1.4 times the kit's hand value
gain peak                                it sits at either end of a sweep, or below 1 V/V
noise copy against the kit's resistors   VREF moves by over 0.1 mV or drain_n by over 10 mV
blocks against the total                 their root sum of squares is more than 2% off
res_xhigh_po units of each block         its schematic has some and the run's netlist has none
                                         that carries current
res_xhigh_po cell names                  one starts like sky130_fd_pr__res_xhigh_po and is no
                                         known form, or a fixed-width cell sets w or mult
steering switches                        not exactly one pfet for each, or its other diffusion is
                                         not its drain
=======================================  =========================================================

The ``.noise`` deck keeps ngspice's default save. A ``.save`` list there drops the per-device
noise vectors, and with them the split by block. The sweeps save only the two nodes they read.

Figures
-------

=====================  =============================================================================
Figure                 Meaning
=====================  =============================================================================
vth_noise_mv           supply-referred noise, 1 Hz to 10 kHz, mV rms (the threshold_noise figure)
noise_core_mv          part from sentil_core's devices, the EA and start-up included
noise_refres_mv        part from R1 and R0
noise_divider_mv       part from the trimmed string, its switches and the vlow string
noise_comparator_mv    part from the comparator's devices
noise_driver_mv        part from the driver's devices
noise_bench_mv         part from the supply and trim-pin resistors and the rst_n buffer
vref_v                 VREF at the noise operating point
trip_v                 supply of the noise operating point, the first stage's gain peak
stage_gain             DC gain from the supply to drain_n there, V/V
linear_resistors       res_xhigh_po units that carry current, made linear resistors
=====================  =============================================================================

Results
-------

From ``make signoff`` of 2026-12-23, on the extracted sentil_core, sentil_refres, sentil_divider
and sentil_comparator, the driver's schematic and nominal devices. At each corner 211
res_xhigh_po units carry current and passed their checks, and the shorted dummies of the drawn
arrays were left out.

Noise figures are in mV rms, the trip in V and the gain in V/V.

=======  ======  =====  =====  =====  =========  =======  ==========  ======
Corner   Trip    Gain   Total  Core   R1 and R0  Divider  Comparator  Driver
=======  ======  =====  =====  =====  =========  =======  ==========  ======
tt       1.5805  14.49  1.213  1.060  0.479      0.115    0.324       0.0020
ss_cold  1.5418  14.50  1.203  1.041  0.489      0.119    0.334       0.0018
ff_hot   1.6272  13.97  1.248  1.103  0.475      0.113    0.319       0.0025
=======  ======  =====  =====  =====  =========  =======  ==========  ======

The core gives most of it. In the noise log of an earlier run at tt on the extracted core alone
(``signoff sim``, 2026-12-23), its largest parts came from the two M3 units that feed R1 and from
the EA's input pair, and its flicker generators added up to 0.52 mV of its 1.05 mV, a quarter of
its noise power. R1 and R0 add about 0.48 mV, close to a hand estimate from 4kTR for R1 (10.8 MΩ,
reaching VREF through 2R0/R1) and R0 (9.8 MΩ), referred to the supply through the divider's
0.187. The comparator's part comes mostly from its mirror load. The bench's own resistors add
under 0.1 µV. The estimate is 1.20 to 1.25 mV rms, within the 2 mV row at all three corners, and
within 0.015 mV of the same bench on the extracted core alone.

What it leaves out
------------------

It is an estimate from ``.noise``, small-signal at one operating point:

- No 1/f noise of the poly resistors. The kit models none, and the linear resistors that stand in
  for the bodies make thermal noise only.
- Flicker noise as the kit's MOS models give it, which we have not compared with silicon.
- No periodic or large-signal noise. Switching kicks through pbias and VREF, the ripple and the
  comparator's regeneration are outside ``.noise``.
- The first stage is taken at its gain peak with the steering gates held. The real trip comes a
  little higher in supply, where the second stage switches and the positive feedback takes over.
- Code 16 rather than each part's trimmed code, nominal devices and no mismatch.
