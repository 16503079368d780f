Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan,
the limits and the tool notes, and it was fixed after that review. A second reading of the plan
raised three more cases. This table keeps each finding with the case that fails, its severity,
the fix and the run that covers it now. Rows whose cover is not built yet say so, and the same
items stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The V_R1 equation carried the 1−exp(−VGS1/VT) term with the wrong sign, and M1 sat at a
       few VT, where the term reaches 28 mV at 70 C.
     - serious
     - Sign corrected, so V_R1 carries +n1·VT·ln(1−exp(−VGS1/VT)), which is negative. M1 is
       seven lvt units at about 2.2 nA each, so VGS1 is 11.1 VT at tt, 27 C and 7.5 VT at ff,
       70 C, and the term stays under 0.03 mV.
     - ``make tables`` prints VGS1/VT and the term at each corner; vth_fall_trimmed; the model
       keeps the term with its sign, and a known-answer test of ``sentil/model.py`` fails on a
       flipped sign or a lost factor; model_agreement.
   * - R2
     - n1 and n2 differ, so R1's value and its silicon TC (dropped by ngspice) reach VREF.
     - serious
     - Separate n1 and n2 in the tables (1.34 and 1.61 at tt). R1 is 10.8 MΩ, which keeps the
       resistor-TC shift of the threshold inside its 7 mV budget.
     - ``make tables``; ``make silicon-tc``, which reruns the reference and the trimmed
       threshold with the kit's tc1 and tc2 written onto every resistor body.
   * - R3
     - Binary segments below vtap made the step non-uniform and the MSB carry large.
     - serious
     - Segments in the upper leg just above vtap, built from 1, 2, 4, 8 and 16 unit resistors.
     - vth_fall_trimmed with mismatch; the trim bench prints the smallest and largest step it saw.
   * - R4
     - The start-up delay could end before VREF settled.
     - serious
     - Delay charged from pbias into a 22 × 22 um MIM capacitor, so it only starts once the core
       carries current. The ramp bench pauses 500 us 20 mV below the rising threshold.
     - ramp_10us_held, ramp_10ms_held
   * - R5
     - The ramp bench started warm from the threshold sweep.
     - serious
     - Each cold ramp is its own transient with uic. The delay capacitor is emptied whenever
       either sense drops.
     - ramp_10us_*, ramp_10ms_*, ref_startup
   * - R6
     - Release was timed to the first edge, and no bench crossed the supply-low trip.
     - serious
     - Release timed to the last rising edge with a 500 us tail, and edges counted. monitor adds
       brown-outs to 1.0 V and 0.5 V.
     - ramp_*_release, monitor_tt, monitor_corners
   * - R7
     - monitor at mid code fails parts whose untrimmed threshold is far off.
     - serious
     - monitor runs the 27 C trim search per part first.
     - monitor_corners
   * - R8
     - ripple passed a part stuck in reset, and iq passed a dead core.
     - serious
     - ripple fails unless released and prints the lowest rst_n. iq prints no figure unless rst_n
       is released and VREF lies within 10% of 0.30 V.
     - ripple_no_toggle, iq_typ
   * - R9
     - Start-up judged against the designed VREF failed good corners, and against its own final
       value passed a wrong state.
     - serious
     - Settling against the value 2 ms after the supply is final, which must lie within 10% of
       0.30 V with I1 within 30% of 15 nA (measured by an ammeter in the R1 branch).
     - ref_startup
   * - R10
     - The noise budget for the reference was used up by the mirror and resistors alone.
     - minor
     - I5 = 2·I1. The split is replaced by the .noise result.
     - threshold_noise (stretch)
   * - R11
     - CI undercounted the trim searches and paid the model load per step.
     - minor
     - Each bench run is one ngspice process, with the code changed by alterparam and reset.
     - CI time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A vlow tap above the trim segments makes the supply-low trip move with the code, up to
       1.76 V at code 0 and below 1.0 V at code 31.
     - serious
     - vlow comes from its own untrimmed string of 20 units (36 MΩ) at 0.45·VDD. The sense is
       five long nfets against a narrow pbias pfet, with a trip near 1.2 V at tt.
     - supply_low_trip, a project row that reads the trip at codes 0 and 31 at every corner
       (limits 1.0 to 1.45 V); monitor (brown-out to 1.0 V)
   * - S2
     - The 500 us pause hides the start-up delay, so a release later than 200 us after a plain
       10 us ramp passes.
     - serious
     - The ramp bench times release on a second cold ramp without the pause and prints the worse
       of the two. The start-up was sped up (ref_startup at ss_cold) so that start-up, delay and
       driver stay under 200 us, which ramp_10us_release checks at every corner.
     - ramp_10us_release, ramp_10ms_release
   * - S3
     - The 7 mV resistor-TC allowance holds only for R1 near 10 MΩ, and no gating run sees it.
     - serious
     - R1 is 21 units, 10.8 MΩ, with V_R1 near 165 mV and I1 near 15 nA.
     - ``make silicon-tc``, which fails when the trimmed threshold leaves 1.5795 to 1.6605 V.

Review of the first landing
---------------------------

The first landing (every block as transistors, every row met at tt, ss_cold and ff_hot on the
schematic) was reviewed by reading the netlists device by device and by a crossing run outside
CI's three corners. Each serious case has a run that fails on the first landing's netlist and
passes on the present one. The runs named below are project rows in ``signoff/sentil.toml`` or
the crossings run (``make crossings``, table in ``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The start-up kick needs absent high, and only the coupling capacitor (during a ramp) and
       leakage put it there. From a dead core at a steady supply the core stayed dead for
       milliseconds at ss and sf at 70 C, and took 185 us at ss_cold.
     - serious
     - absent is pulled up by a 1:38 mirror of the vlow string current (0.3 to 0.8 nA), which
       is there with the core dead and loses to the sense of three M1 units once I1 passes
       about a tenth of its design value. The string's top unit is a pfet diode (startbias).
     - dead_start, a project row: the core starts from pbias at VDD and nbias, r1p, r1n and
       VREF at 0 V at a steady supply and must settle within the ref_startup limit. It reads
       185 us at ss_cold on the first landing's netlist. Crossings run, dead_start at all 20
       crossings.
   * - R13
     - The bias-present sense read nbias, which the kick lifts, and with a dead core its node
       was held by leakage. A core that died after release was never seen, and rst_n stayed
       released through the fall.
     - serious
     - The driver senses absent, which a designed current holds high with the core dead. Its
       pull-up is the same string mirror, and it trips near 0.2 V, below the level where the
       kick begins, so reset is asserted before the core is kicked back.
     - collapse_fall, a project row: the core is emptied for 5 us after release and the 1 V/ms
       fall follows. On the first landing's netlist rst_n is never asserted at tt, ss_cold or
       ff_hot, so the row gets no figure. Crossings run, collapse at all 20 crossings.
   * - R14
     - The ramp bench gave a release figure for a part that released and asserted again.
     - minor
     - No release figure unless rst_n ends above 70% of VDD and each cold ramp shows exactly one
       release edge from 0.7 V on.
     - ramp_10us_release, ramp_10ms_release
   * - R15
     - The vlow string drew 50 nA, and iq_typ read 289 nA against about 245 nA planned.
     - minor
     - The string has 20 units of 3.7 MΩ under its diode and draws about 20 nA. The iq bench
       prints the current of every block, and the README restates the budget from it.
     - iq_typ
   * - R16
     - At one crossing the supply-low trip read 0.975 V, under the project's 1.0 V floor.
     - minor
     - The tap moved to 12 of 20 units over the diode and the pull-up to a fifth of a pbias
       unit, which centres the trip in its window. The trip still falls by about 3 mV/K, so
       its spread over the crossings nearly fills the window: 1.005 to 1.441 V in the crossings
       runs of 2026-12-22 and 2026-12-23.
     - supply_low_trip; crossings run, trip at both end codes at all 20 crossings
   * - R17
     - ngspice's ``.noise`` sees no thermal noise from the body of res_xhigh_po, which the kit
       writes as a behavioural resistor, so threshold_noise left out R1, R0 and the divider. It
       also left out the comparator, whose operating point at 1.62 V is not at its trip.
     - serious for that row
     - The noise bench is now a command bench. It holds the comparator's steering gates at
       their levels just before the falling trip, finds the supply where the first stage's gain
       peaks, and runs ``.noise`` on a copy in which every res_xhigh_po instance is a linear
       resistor of its operating-point value. The figure is the whole supply-referred estimate,
       printed with its split by block (doc/noise.rst).
     - threshold_noise, which now reads R1 and R0 at about 0.47 mV and the comparator at about
       0.32 mV of a 1.19 to 1.24 mV total

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landing with sentil_core drawn, the model and the datasheet was read against the
specification and the project, and run against held-out cases at the allowed crossings. Each
serious case below has a run that fails on the landed design, or shows that it cannot run, and
passes on the present one. All runs named here were made on 2026-12-23 with ``signoff sim`` at the
corner given, on the landed commit and on the present tree. R22 and R23 were built with the
drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The trim procedure powered the part up to 1.8 V at code 16, so a part whose code-16 rising
       threshold lies near 1.8 V or above never released and could not be measured. The model's
       record still counted such draws as trimmed.
     - serious
     - The trim search powers up to 1.98 V, the top of the supply range, for its measurements
       (``sentil.trim.POWER_UP_LEVEL``), and so does the datasheet's procedure. The model fails a
       draw whose rising threshold at code 16 and 27 C lies above that level, and the trim-yield
       record counts those draws apart.
     - ``tests/test_meter.py``: a part whose code-16 rising threshold is 1.85 V is refused at a
       1.8 V power-up and trimmed to code 24 by the search. ``tests/test_model.py``: the same part
       passes the model's trim at 1.98 V and fails at 1.8 V, and a 2.0 V part cannot start.
       ``make trim-yield``, column "Cannot start".
   * - R19
     - The model's mismatch was never compared with transistors. Its draws gave 9.8 mV of VREF
       sigma at 27 C against 13.3 mV over the core's eight samples.
     - serious
     - The reference's sources (pair, mirror ratios, R1, R0, EA offset) take 24 more samples of
       the reference's own runs, 32 in all. A check run of 32 other seeds gives the transistors'
       VREF spread, and the project row model_spread holds the ratio of the two between 0.8 and
       1.25 at tt.
     - model_spread, 1.049 in the sign-off run (doc/results.rst). An earlier model-bench run at
       tt read 11.23 mV over the model's draws against 11.13 mV over the check run, a ratio of
       1.008; the same parameters with the eight full samples alone gave 9.66 mV, a ratio of
       0.868. That lies inside the band, so this row does not fail on the landed model: the
       13.3 mV the review quoted is itself an eight-sample figure, and against 32 seeds the old
       model was 13% low, not 26%. ``make trim-yield`` reruns the yield with the new spreads and
       states both.
   * - R20
     - Only the 0.3 to 0.8 nA pull-up raised absent (about 120 fF) once the core lost its current,
       so the driver reported a dead core some 60 us late. collapse_fall emptied the core 218 us
       before the crossing and read 0 us.
     - serious
     - The driver has its own sense node (R27), and collapse_fall now empties the core for 5 us
       from 10 us before the part's own crossing. The project row collapse_report holds the time
       from the collapse to reset asserted to 10 us.
     - collapse_fall and collapse_report at every corner. On the landed driver the new bench read
       65.2 us after the crossing at tt, 216.3 us at ss_cold and 16.1 us at ff_hot (reports of
       75.2, 226.3 and 26.1 us). The present driver reads 0, 0.5 and 0 us, with reports of 3.8,
       5.9 and 2.2 us.
   * - R21
     - ripple_no_toggle counted only full swings, so a dip of rst_n to half of VDD read 0 edges.
     - minor
     - The project row ripple_lowest holds the lowest rst_n under the ripple to 70% of VDD.
     - ripple_lowest, 98.58 to 98.88% of VDD at the three corners.
   * - R22
     - The EA's devices sit at positions 3, 5, 7 and 9 of the core's rows, so each EA pair is split
       by up to 66 um, and the layout document says every device is centred.
     - minor
     - Each EA device is two parallel units of half width: MA1 and MA2 nfet_01v8 w = 1, l = 4,
       MA3 and MA4 pfet_01v8_lvt w = 2, l = 10. Each pair sits about position 7 of the 15
       positions of both rows, MA1 inside MA2 since its gate is r1p, and doc/layout.rst gives
       every device's place.
     - LVS of sentil_core, 36 devices. ``signoff run`` of sentil_core on 2026-12-23: SIGNOFF PASS,
       ref_startup 44.5 us at ss_cold against 41.0 us before. ``signoff sim`` of the loop at tt:
       57.7 deg against 55.4 deg before. The row reads the layout, so no run fails on the old one;
       the old placement is kept in doc/failures.rst.
   * - R23
     - The model has no noise of its own.
     - minor
     - The model bench runs ``.noise`` on the reference (at vref), the divider (at vtap) and the
       comparator (referred to its input), each with its poly resistors linear, and refers them
       to the supply by the threshold's gain at code 16 (``sentil/block_noise.py``).
     - Model bench, ``signoff sim`` at tt on 2026-12-23: 212.5 uV at vref, 20.9 uV at vtap,
       59.3 uV at the comparator, 1.187 mV rms at the supply against 1.2 to 1.25 mV from the
       whole-monitor .noise run; doc/figures.rst for each corner. ``tests/test_block_noise.py``
       holds known answers for the gain and the sum.
   * - R24
     - The ramp bench took the rising threshold from a 0.1 V/ms sweep, which the comparator's delay
       lifts by about 2.3 mV, so a 100 ms ramp released below the figure and held_pct read 100%.
     - minor
     - The rising threshold is taken again at 2 V/s through a window from 8 mV below the swept
       figure to 2 mV above it, and a release below the window gives no figure. The crossings run
       adds 100 ms ramps, held to the limits of the ramp rows.
     - ramp rows; ``make crossings``. At tt the landed bench read held_pct 100% on a 100 ms ramp;
       the present bench reads 3.1e-5% and a release of 45.6 us, with the rising threshold at
       1.6367 V against 1.6396 V from the sweep.

Review of the drawn-macro plan
------------------------------

The plan for drawing the remaining blocks and the macro was read against the specification, the
plan, the limits files, signoff's documentation and the project. R26, R28 and R29 were built with
the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - A configuration that lists one block could not run its row: the trim bench and part.spice
       included only the top level, which instantiates the other four blocks without defining
       them.
     - serious
     - The command benches include the schematic of every block that the run's netlist does not
       define (``sentil.bench.schematics_missing``), and part.spice includes every block's
       schematic, whose copies signoff drops for the blocks it supplies.
     - The rows of signoff/sentil_refres.toml, sentil_divider.toml and sentil_comparator.toml. On
       the landed benches the trim bench of sentil_refres stopped with "unknown subckt" for
       sentil_core.
   * - R26
     - The top level's 20 fF wire estimates are ideal capacitors, which the macro's LVS refuses.
     - serious
     - The top level holds only its five block instances. The eleven estimates sit in
       ``netlist/sentil_wire_load.spice`` on the nets of the placed part, xdut, and take their value
       from the configuration: 20 fF where the top level is a schematic, zero in the macro's
       configuration, whose extraction has the wires. The command benches add the top level and
       the missing schematics only when the run's netlist lacks them.
     - sentil_macro LVS, which matches. On the first macro run the monitor bench stopped at every
       corner with "redefinition of .subckt sentil, ignored", a second sentil beside the flat one;
       ``tests/test_schematics_missing.py`` keeps that case.
   * - R27
     - The bias-sense repair of R20 cannot reach 10 us on absent inside the budget, because absent
       carries about 120 fF.
     - serious
     - The driver senses the core on a node of its own, bias_sense, pulled up by a w = 1, l = 4
       mirror of the vlow string current (0.8 to 2.5 nA) and pulled down by two M1 units on r1n
       (4 to 6 nA while the core runs). A starved inverter turns it into bias_present. absent
       serves the start-up alone.
     - collapse_fall, collapse_report; iq_typ, with the driver at 5.4 nA at tt against 3.1 nA
       before.
   * - R28
     - Only monitor_corners would see the wiring between blocks, and absent, r1p and startbias
       cross the macro under no routing rule.
     - serious
     - vref and vtap run as one pair between vss runs and uprights, and r1p and startbias are
       shielded the same way (absent is the core's alone). The macro's configuration runs
       monitor_corners and the rows ramp_10us_release, reset_delay, collapse_fall,
       collapse_report, cold_start and dead_start on the one flat extraction.
     - Those rows in sentil_macro.toml; the datasheet sets each beside the same row of the whole
       monitor. The first macro run found 1.08 fF between hold and pbias, which lifted the kick on
       VREF at release to 1.44% at ff_hot and the start-up figure to 78.7 us; with pbias moved off hold
       it reads 22.6 us (doc/failures.rst).
   * - R29
     - An integrator needs a Liberty and a Verilog view whose pins match the LEF, and antenna
       figures on the trim pins.
     - serious
     - ``make views`` writes the LEF (ANTENNAGATEAREA 0.6 um² on each trim pin, ANTENNADIFFAREA on
       rst_n), a pins-only Liberty at ss, 0 C, 1.55 V and ff, 70 C, 1.98 V, and a Verilog
       blackbox, from the layout and the netlists. The script reads them back and writes nothing
       when they disagree on a pin.
     - signoff's lef check in sentil_macro.toml; ``tests/test_views.py`` (antenna known answers,
       views that disagree in either order, missing pins and garbled inputs).

Changes to the plan
-------------------

These changes were made during design. Each was checked by the runs named here, not by a separate
review.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Checked by
   * - Compensation capacitor from pbias to vdd instead of a Miller capacitor
     - The Miller capacitor closed a positive path and the core oscillated.
     - ref_loop_pm
   * - sentil_core has a port eaout for the EA output, tied to pbias in the top level
     - The loop bench breaks both feedback paths at that one point.
     - ref_loop_pm
   * - sentil_startup ports are vdd, vss, nbias, r1n, and the kick is sensed on r1n
     - The injection lifts nbias, so a sense on nbias ends the kick early.
     - ref_startup, monitor
   * - Comparator hysteresis from a steered pbias current, not cross-coupled loads
     - Cross-coupled loads gave about 50 us of delay.
     - reset_delay, hysteresis
   * - sentil_comparator has a port hold, driven by sentil_driver until its start-up delay has
       run out
     - A cold ramp parked inside the hysteresis band released reset, because the comparator came
       up in either state.
     - ramp_10us_held, ramp_10ms_held
   * - 15 × 15 um capacitor on VREF inside sentil_core
     - The comparator's switching kicked VREF by over 1% through pbias.
     - ref_startup
   * - Separate untrimmed vlow string
     - Second review, case S1.
     - monitor
   * - R1 of 10.8 MΩ, above the plan's 4 to 10 MΩ
     - V_R1 of this pair is near 165 mV, so 15 nA needs 10.8 MΩ, and a larger R1 only shrinks
       the resistor-TC error.
     - ref_startup (I1)
   * - sentil_core has ports startbias and absent; sentil_divider has startbias; sentil_driver
       has startbias and absent
     - The start-up and the bias-present sense need a current that is there while the core is
       dead (R12, R13), and the driver senses the start-up's own absent node.
     - dead_start, collapse_fall
   * - Supply-low pull-up of a fifth of a pbias unit and vlow at 12 of 20 units over a diode
     - The diode at the top of the vlow string lowers vlow, and a pull-up from the string mirror
       let the trip fall under 0.9 V at ff_hot, because that current shrinks with the supply.
     - supply_low_trip
   * - Start-up delay capacitor of 18 × 18 um instead of 22 × 22 um
     - The delay now starts only once the core runs (absent low), so it no longer has to cover
       the core's start-up, and the longer kick had pushed the release near 200 us.
     - ramp_10us_release
   * - Threshold model in Python with its own bench, and a project row on its untrimmed
       threshold at code 16
     - The specification asks for a model whose parameters come from block runs at each corner.
       The row keeps the nominal part inside the middle of the trim range, so a slip in the
       divider or the reference shows before it eats the room left for mismatch.
     - model_agreement, untrimmed_centre
   * - Global ``reltol=1e-4 trtol=1`` beside gear and ``vntol=1e-5``
     - A fast start-up at tt, 0 C and a switching edge at ff_hot, each with one mismatch draw,
       threw a res_xhigh_po body into its negative-resistance region (Design failures, Benches).
     - vth_fall_trimmed
   * - sentil_driver has the port r1n in place of absent
     - The driver senses the core on a node of its own, pulled down by M1 units on r1n (R20,
       R27), and absent serves the start-up alone.
     - collapse_fall, collapse_report, dead_start
   * - The comparator's input pair and mirror load are two units a side, placed ABBA
     - The drawn comparator matches them about the row's centre, and each unit has its own
       mismatch draw.
     - hysteresis on the extracted comparator; LVS
   * - The drawn blocks' schematics carry no estimated wire loads
     - Their extractions carry the wiring, and the whole monitor simulates them in every row.
     - LVS of each drawn block
   * - Delay capacitor charged straight from its pbias unit; detector pair w = 1, l = 1;
       pbias-gated pfet from vdd to rst_n
     - A supply removed in 1 to 10 us left 0.48 V on the capacitor, and rst_n followed VDD back
       from 0.7 V.
     - power_return_held, power_return_release
   * - Supply-collapse sense: peak on its own well, xmp_collapse, xmn_flush on the delay
       capacitor, xmn_out_d on rst_n
     - A fast fall that stopped at 0.3 to 0.6 V left the capacitor near that level, and rst_n
       followed VDD back from 0.7 V.
     - power_dip_held, power_dip_release
