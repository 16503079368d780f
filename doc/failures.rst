Design failures
===============

Each entry is a failure we met while building Sentil, with its cause and the fix that is now in
the design or the benches.

Reference core
--------------

Relaxation oscillation with a Miller capacitor
   The first core put its compensation capacitor between pbias and r1p, as a Miller capacitor
   around M3. The reference oscillated as a relaxation oscillator at every corner. The capacitor
   closes a positive capacitive path into the EA's non-inverting input, which the negative loop
   through R1 and M1 cannot override at high frequency. We moved the capacitor to the EA output
   (pbias to vdd), where it adds to the mirror gate load and sets the dominant pole.

Start-up kick sensed on the PMOS side
   The first start-up circuit turned its kick off when it saw current on nbias. Its own injection
   lifts nbias, so it reported bias that was not there, ended the kick early and left the core in
   its zero-current state. The sense now watches r1n, which only rises when M1 carries current
   through R1.

Collapse after a strong kick at ff, 70 C
   A 1 uA injection into the M2 gate drove the core far past its operating point. When the kick
   ended, the loop swung back through zero current and stayed there. The kick is now a mirrored
   fraction of the kick current, so it fades as the core current builds up.

Leaky pull-up holding the kick on at ff, 70 C
   A short-channel pfet kept the absent node of the start-up circuit high. At ff, 70 C its leakage
   beat the sense transistor, so the kick never ended. The pull-up is now a long device.

Slow start-up at ss, 0 C
   The reference took 137 us at ss_cold to settle after a 10 us ramp, against 100 us allowed. The
   start-up is limited by the rate at which the EA pulls pbias down against the gate load of every
   pbias-driven device. We replaced the driver's two stacks of six pbias units by narrow single
   pfets, which cut the pbias load by about a third, and raised the injection mirror from 1:95 to
   1:32. The settling time is now 54 us at ss_cold (startup bench, ``signoff sim``).

Dead core held by leakage at 70 C
   From a dead core at a steady supply, the first start-up circuit stayed off for milliseconds
   at ss and sf at 70 C, and took 185 us at ss_cold. Its absent node, which turns the kick on,
   was pulled up only by the coupling capacitor during a ramp and by the leakage of an off pfet
   against the sense device, and at those corners the sense leakage won. absent is now pulled
   up by a 1:38 mirror of the vlow string current, which does not need the core.

Long kick with the designed pull-up
   The first cut of that pull-up kept one sense unit and the 4 × 4 um coupling capacitor. absent
   then emptied at about 2 nA from near VDD, so the kick ran for 70 us after the core had
   started, VREF overshot to 0.49 V, and settling took 100 us at ff, 70 C, 1.98 V (dev decks at
   the crossings). The sense is now three M1 units and the kick nfet is 1 um wide, which gives
   25 to 48 us from a dead core and at most 78 us after a 10 us ramp at the same crossings
   (dev decks).

Start-up at 110 us on the drawn core
   The first extraction of sentil_core settled in 110 us after a 10 us ramp at ss_cold, against
   91 us for its schematic and 100 us allowed. The wiring puts about 14 fF on r1p and on absent,
   and with the 4 × 4 um coupling capacitor absent reached the kick level late. After the kick
   the core overshot, fell back to a few nanoamps and crawled up, since the EA's gm is small at
   that current. A sweep on the extracted core at the crossings found the coupling capacitor the
   strong lever. It is now 6 × 6 um, with the injection mirror at 1:21, and the drawn core settles
   in 23 to 45 us at every crossing (dev decks on the extraction). A smaller compensation or VREF
   capacitor made it worse, because the comparator's switching then kicks VREF out of its band.

Intermediate start-up failures at the crossings
   While the start-up repair was under way, a crossings run on an intermediate netlist showed the
   core reaching 0.300 V at sf, 0 C and falling back to its zero-current state by 200 us, and the
   ramp bench at the same crossing stopping with a timestep-too-small error in the rst_n load
   buffer. Neither shows on the final netlist, where the crossings run is clean.

Divider and comparator
----------------------

Slow hysteresis from cross-coupled loads
   Hysteresis from cross-coupled load devices in weak inversion gave a comparator delay near
   50 us. We steer a small pbias-derived current into the side that holds the present state
   instead, which keeps the delay at 8 to 11 us.

Too much hysteresis from a four-unit stack
   With the hysteresis current taken from a stack of four pbias units, the input-referred
   hysteresis was 14.5 mV (about 78 mV at the supply, at the edge of the limit). Six units in
   series bring it to about 9.5 mV.

Input pair drift at ff, 70 C
   With the pfet pair's bulk tied to the tail, the offset drifted by 2.4 mV at ff, 70 C as the pair
   left saturation above the mirror. The bulk now goes to vdd, where the body effect lifts the
   tail and keeps the pair saturated.

Reset driver
------------

Bias sense fooled by leakage at ff, 70 C
   The bias-present sense used a short pfet (l = 0.35 um) to hold bias_absent high with no core
   current. At ff, 70 C its leakage beat the nbias sense transistor, so reset was never released.
   The leak device is now l = 4 um.

Supply-low sense released down to 1.1 V
   The first supply-low sense, one nfet of l = 8 um on vlow, still read the supply as good at
   1.1 V. It is now a stack of five l = 20 um devices, with a trip near 1.2 V at tt.

No transient at ss with one nfet_01v8 of w = 0.42, l = 20
   With a sense nfet of w = 0.42 um and l = 20 um, every cold-start transient at ss stopped at the
   first time point with a timestep-too-small error. Any other width or length ran, so we use
   w = 0.5 um.

Release inside the hysteresis band after power-up
   On a 10 us cold ramp paused 20 mV below the rising threshold, rst_n was released during the
   pause at every corner (ramp_10us_held read 100% of VDD). The supply sat inside the hysteresis
   band, where the comparator may come up in either state, and nothing forced it low. The driver
   now holds the comparator in its low state (port hold) until its start-up delay has run out,
   so the comparator then needs the rising threshold to release.

Comparator hold kicking VREF
   The first hold pulled drain_n to ground. Its release swung drain_n by 0.85 V and kicked VREF
   by 1.5% through the input pair, and the start-up bench read 117 us of settling at tt. The hold
   now cuts the second stage from ground instead. A 15 × 15 um capacitor on VREF, about 8 us with
   R0 and the comparator's input gate, halves the kick that still reaches VREF through pbias when the comparator switches. The
   start-up bench now reads 37 us at tt.

rst_n high at low supply on a cold ramp
   The halt gate and the delay detector had normal-Vth pull-ups, which do not turn on below about
   0.8 V, so on a cold ramp rst_n followed VDD up to about 0.5 V. These pull-ups are now lvt
   devices, and rst_n stays under 1% of VDD along the whole 10 us ramp at every corner (dev
   decks on the continuous models).

Supply-low trip under 0.9 V with a string-mirror pull-up
   We first fed the supply-low sense from the new startbias mirror, so that it would not need
   the core. That current shrinks with the supply, and the trip fell from 1.24 V at tt to under
   0.9 V at ff_hot (trip bench, ``signoff sim``). The pull-up is a fifth of a pbias unit again,
   and vlow sits at 12 of 20 units over the string's diode. With the core dead the bias sense
   holds reset, so the sense does not need its own current then.

Release near 200 us after the start-up repair
   With the bias sense on absent, the start-up delay starts only once the core runs, and after a
   10 us ramp the release came at up to 200 us at ff, 0 C, 1.98 V. The delay capacitor is now
   18 × 18 um, and rst_n now rises 104 to 148 us after the start of a 10 us ramp to 1.98 V at
   the crossings (dev decks).

Dead core reported 65 us late
   The bias sense read the start-up's absent node, which carries about 120 fF and is pulled up by
   only 0.3 to 0.8 nA. With the core emptied for 5 us just 10 us before a 1 V/ms crossing, reset
   came 65.2 us after the crossing at tt, 216.3 us at ss_cold and 16.1 us at ff_hot (collapse
   bench, ``signoff sim`` on the landed driver). The driver now senses the core on a small node of
   its own, bias_sense, between a startbias mirror and M1 units on r1n.

Sense mirror beating the M1 unit at ff_hot
   The first bias_sense pull-up was a pfet of w = 0.42, l = 2 um from startbias. The narrow-width
   shift of a 0.42 um pfet against the diode's 4 um units moved its ratio from 1:23 at ss_cold to
   1:6 at ff_hot, where it carried 4.5 nA against 3.1 nA in the M1 unit. bias_sense sat at 1.87 V
   with the core running, so reset was never released at ff_hot. The pull-up is now w = 1 um,
   whose ratio stays within 1:23 to 1:34 (DC runs of the mirror alone at the three corners).

Dead core reported in 13 us at ss_cold
   With one M1 unit and a w = 1, l = 8 pull-up of about 0.4 nA at ss_cold, bias_sense took 8.4 us
   to reach 0.2 V and reset came 13 us after the collapse. A wider first-stage nfet only added
   gate load. Two M1 units against a w = 1, l = 4 pull-up keep the 2.5:1 ratio at ff_hot and
   report a dead core in 2.2 to 5.9 us, and the first stage is a starved inverter that draws
   nothing while the core runs.

Reset released on the return from a fast power loss
   From the released state, a supply removed in 1 or 10 us and brought back in 10 us within about
   100 us let rst_n follow VDD from 0.7 V to about 1.1 V on the way back, 99.90 to 99.92% of VDD
   at tt over five samples (power_return bench, ``signoff sim`` at tt). The delay capacitor kept
   about 0.48 V through the loss. xmn_clear empties it only once halt rises, which a supply gone
   in a microsecond never allows, and the one path left was the n-well junction of xmp_gate, the
   switch between the charging unit and the capacitor. On the return the detector read that
   charge as a delay that had run out, the senses came back in the states they had held released,
   and the deglitch filter sat below ground, so all three pull-ups of rst_n conducted. No bench had
   removed the supply fast before: every ramp starts from empty nodes, and the brown-outs fall at
   1 V/ms, where halt always rises first.

   A capacitor from vdd onto supply_low, to lift the supply-low sense with the returning supply,
   did not hold after 1 us off, because vlow keeps 0.7 V for microseconds and turns the sense on.
   A pbias-gated pfet from the capacitor to ground emptied it only to 0.36 V in time at ss_cold
   and would draw its current in the released state. We took out xmp_gate instead, so the unit
   drives the capacitor directly and xmn_clear holds it empty against the unit: the compensation
   capacitor carries pbias 0.2 to 0.46 V below ground with the falling supply, and the unit returns
   the capacitor's charge into it, leaving at most 0.15 V at the return (dev decks on the
   schematic). At ss_cold rst_n still sat at its own stored 0.4 V at 0.7 V on the way back, 57% of
   VDD, because the detector's w = 0.42, l = 4 pull-up lifted waiting too slowly. A w = 1, l = 1
   pull-up alone took ss_cold to 17 to 54% over the five samples on the extracted blocks
   (``signoff sim`` at ss_cold), and it raised the detector's trip, so the delay grew by about
   20 us. The detector pair is now w = 1, l = 1 on both sides, which keeps the trip, and a
   pbias-gated pfet from vdd to rst_n, xmp_keep, returns rst_n's charge into the falling supply
   the way xmp_charge does for the capacitor. Rerun with both changes written into the worst
   sample's extracted netlist, a dev deck of its 1 us loss reads 2.4%, against 34% with the
   pull-up change alone. In the clean-clone CI of c71e2fb the rows read 0.015 to 6.0% of VDD and
   a release 72.6 to 147.4 us after the rising threshold over the three corners and five samples,
   and 0.024 to 0.47% and 70.9 to 130.7 us on the macro's flat extraction. The repair costs
   current while reset is held: in ``make iq-supply`` of 2026-12-25 the driver draws 14.8 to
   20.9 nA at tt below the threshold, against 0.5 to 5.3 nA in the record of 2026-12-23 (the
   driver before the repair, from its schematic), and 5.2 to 5.7 nA once released, as then.

Reset released on the return from a fast fall that stops above 0 V
   A core rail that loses its source often falls fast only to where its load stops drawing
   current. From the released state, a supply dropped in 1 or 10 us to 0.3 to 0.6 V and brought
   back at 0.18 V/us let rst_n follow VDD from 0.7 V, 99.87 to 99.92% of VDD at tt over five
   samples (monitor bench, ``signoff sim`` at tt, driver as landed). The repair of the fast power
   loss empties the delay capacitor only through pbias below ground, which needs the supply at
   0 V; after a stop at 0.3 to 0.6 V pbias sat between -0.08 and +0.1 V, xmp_charge could take the
   capacitor down only to about the level where the supply stopped, and the detector read that
   charge as a delay that had run out. The senses cannot switch at that level, so halt stays low
   for about 20 us. Stays of 70 us held, because halt had risen by then. No bench stopped a fast
   fall between 0.2 and 0.7 V.

   The driver now has a supply-collapse sense. peak, a node on a well of its own, is charged
   through an lvt diode and keeps the supply's last high level. xmp_collapse, gated by vdd, lifts
   collapse to peak once the supply falls more than a pfet threshold below it; xmn_flush then
   empties the delay capacitor and xmn_out_d pulls rst_n low, both with peak's gate drive. The
   first cut took four turns, each seen in a run:

   - With a full nbias unit pulling collapse down, peak lost 7 to 15 nA while the core still ran
     at the stop level, and at ff_hot collapse fell about 10 us into the stay, before halt had
     risen (dev decks on the schematic driver). A tenth of a unit (w = 0.42, l = 8) and a 4 x 6 um
     gate capacitor of about 200 fF keep it up; the gate capacitor lies under the delay capacitor,
     where a MIM of the same value would have widened the block.
   - On the extracted driver, ``signoff sim`` of the monitor at ss_cold still read up to 56% of
     VDD in two of the five samples. rst_n followed the falling supply to about 0.85 V before
     waiting's pull-down came on, and once the supply was at 0.3 V the pull-downs had no gate
     drive left, so rst_n kept 0.35 V into the return. xmn_out_d, gated by collapse, was added
     for this.
   - A dev deck at fs, 70 C never released reset after a dip: collapse stayed at 1.67 V, because
     the w = 0.42, l = 1 lvt pfet leaks 2.8 nA with peak 20 mV under the supply, more than the
     pull-down. A normal-Vth pfet instead let collapse fall at sf, 0 C 17 us into a stop at 0.6 V,
     once peak had drained to 1.4 V, 3 us before halt rose.
   - xmp_collapse is now lvt with l = 8, which leaks 0.11 nA at fs, 70 C.

   In the clean-clone CI of 620039f, power_dip_held reads 0.0066 to 0.12% of VDD and
   power_dip_release 67.2 to 132.9 us over the three corners and five samples, and 0.008 to
   0.083% and 69.0 to 128 us on the macro's flat extraction. The sense also took the power
   returns' worst figure from 6.0% to 0.053%. A dev deck with the extracted blocks and this
   driver's schematic held a 1 us fall to 0.6 V with a 20 us stay under 0.01% of VDD at tt, ss,
   ff, sf and fs, each at 0 and 70 C, with collapse up through the stay and back at 0 V after
   the return.

Layout
------

Met4 sheet over a MIM counted twice
   A full met4 sheet over each capacitor's top plate made Magic add the met4-to-met3 overlap on
   top of the MIM device, about 100 fF more between pbias and vdd. Each top plate is now reached
   by one met4 bar with a row of via3, which leaves 31 fF.

Kick coupled into nbias along the row
   With the links between the channels at the far left, kick and absent ran the whole block width
   beside nbias (21 fF) and each other (23 fF). Each link now sits beside its own devices.

EA inputs side by side
   The r1p and nbias tracks lay next to each other, 14 fF between the EA's inputs. The tracks are
   reordered so r1p only has start-up tracks beside it, a vss shield runs between d1 and nbias,
   and the pitch is 1 um, which costs nothing since the 30 um capacitor sets the height.

Notch at the dummy gate pads
   The dummy gate pads left a 0.09 um met1 notch beside their rail strap. They now join the rail
   at full width.

Met1 spacing at the divider's diodes
   The first startbias diode's source strap sat 0.055 um from the upper leg's vdd strap, both on
   vdd but separate shapes, which broke met1.2 in both DRC decks. The diodes moved 0.4 um right.

vdd shorted to the trim bits in the lower-leg fault
   With one double unit left out of the lower leg, the main array came out 2 um shorter and the
   upper leg's vdd strap ran under the switch row, shorting vdd to the bit tops (LVS of the
   faulted copy). The main array now keeps its right end beside the switches whatever the counts.

Floating dummy seen only in simulation
   The vlow array's left dummy took vss through the via of the main array's left dummy at the
   same x. With the arrays no longer starting at one x it floated. LVS passed, because netgen
   drops shorted dummies, but the model bench hit a singular matrix and read VREF at 0.363 V.
   That dummy now gets its own via whenever the two left dummies differ in x.

Comparator's switching kicking VREF through pbias
   With the first comparator layout, ref_startup at ff_hot after a 10 us ramp read 75.5 us,
   against 30.6 us for the schematic. The kick after hold fell peaked at 1.33% of VREF, against
   0.97% for the schematic, so the 1% settling was taken after it. Removing the couplings into
   inn and inp one at a time left the kick at 1.32%. It came through pbias instead: stage2's and
   pullup's drain straps crossed the pbias track, and their full contact columns ran beside their
   own pbias gates (0.61 and 0.57 fF). The switches' long straps also put 8.7 fF on out, which
   kept pullup low for longer. pbias and the inputs now run between their rows' heads and rails,
   those drains have one contact at their track end, and the switches sit level with the pair
   under short out and stage2 tracks. The kick is 0.96% and the figure 30.5 us.

EA split lengthening r1p
   The first order of the split error amplifier put MA2's units inside and MA1's outside. That
   added about 20 um of r1p track (3.1 fF) and slowed the extracted core's start-up at ss_cold from
   41.0 to 47.0 us after a 10 us ramp. MA1, whose gate is r1p, now takes the inner pair of
   positions and MA2 the outer, which adds 2.2 fF and reads 44.5 us. The two longer rows also put
   about 10 fF more on d1, which lowered the loop's unity-gain frequency from 33.8 to 29.2 kHz at
   tt with the phase margin going from 55.4 to 57.7 deg.

Slow bias-present node in the driver
   In the driver's first floorplan xmp_bias_present sat at the far end of the pfet row, 18 um from
   its nfet, and bias_present ran beside supply_low, which falls just as bias_present must rise on
   a fraction of a nanoampere. It carried 7.3 fF, 1.4 fF of it to supply_low, and the release after
   a 10 us ramp at ss_cold read 140.2 us on the extracted driver. The bias-present devices now
   stand in one column, pfet over nfet, and the node carries 4.7 fF (0.12 fF to supply_low), which
   reads 136.7 us. The schematic without wire loads reads 117.6 us in the same configuration; the
   delay node's 17 fF of wiring and cmp_slow's 7.9 fF account for most of the rest.

Short driver devices under the row primitive
   The row primitive draws a gate contact head and three straps that need at least 1 um of gate.
   The driver's nine units of l = 0.15 and 0.5 um came out with the contact outside the poly and
   overlapping straps. They are drawn by a primitive of their own with the contact on a poly pad
   and longer source and drain, so their junctions are up to twice the schematic's ad and as. The
   first drawing also had a join bar that shorted vdd to vss and a strap that stopped short of its
   via, both caught by LVS, and an nsdm gap of 0.25 um, caught by KLayout's nsdm.1.

Top-level runs too close to the core's capacitors
   The first runs over the core came 0.85 um from a capacitor, which broke Magic's capm.11 (1.34
   um to unrelated met3) and KLayout's capm.2b (1.2 um to the bottom plate). The levels over the
   core now start 1.5 um above it, and the script checks that clearance from every block
   capacitor before it writes the GDS.

Top-level runs coupling into vlow
   The first channel plan put runs 1 um apart for 75 to 130 um. The flat extraction showed 10.3 fF
   between cmp and hold, 7.9 fF between r1n and vlow and 5.8 fF between hold and vlow, so a hold
   edge could kick the supply-low sense on its resistor tap. vss runs now part them, at 2 um of
   channel height, and r1n to vlow is 2.4 fF.

hold beside pbias on the macro
   The first macro put 1.08 fF between hold and pbias, against 0.06 fF in the blocks' own
   extractions. hold falls at release, and through pbias it kicked VREF by 1.44% at ff_hot after
   a 10 us cold ramp. The start-up rows settle to 1%, so cold_start read 78.7 us there, the time
   of the release and not of the start-up. With that one capacitor taken out of the netlist the
   kick was 0.95%. The coupling came from both pbias risers, which crossed hold's run and
   ran 0.95 um from its riser. pbias now reaches the comparator from the far end of the core's
   track and the driver two pitches left of hold, with a vss upright between them: hold to pbias
   is 0.064 fF and cold_start reads 22.6 us at ff_hot (``signoff sim``, 2026-12-23).

Release kick at the edge of the settling band
   With all five blocks extracted and the top level from its schematic, the kick on VREF when the
   comparator's hold falls peaks at 1.01% at ff_hot, just over ref_startup's 1% band, so the
   settling time is taken after the release: cold_start reads 77.1 us there against about 31 us
   below the band. Taking the driver's and the start-up's couplings to pbias out of the netlist
   did not move it, so it is the comparator's own switching, as in the comparator's first layout.
   A 20 × 20 um capacitor on VREF in place of 15 × 15 um brings the kick to 0.76% and the figure
   to 31.6 us, but the VREF node's time constant goes from about 4.5 to 8 us, past the 5 us the
   start-up delay is sized for, and ss_cold's start-up from 44.7 to 54.4 us (runs of the
   extracted netlists by hand, 2026-12-23). We kept 15 × 15 um. The rows hold. After the
   supply-collapse sense was added to the driver, cold_start and ref_startup read 31.1 us at
   ff_hot in the clean-clone CI of 620039f, so the kick stayed under the band in that run; its
   peak was not measured again.

Benches
-------

Resistor model running away at ff, 0 C
   One mismatch sample of the trim bench at ff and 0 C never released rst_n. Replaying that run
   showed VREF at minus a megavolt from about 40 us on: a Newton step put hundreds of volts across
   a res_xhigh_po unit, where the kit's voltage coefficient makes its resistance negative, and
   the solution ran away. With vntol at 10 uV the same run is correct, so every run now uses
   ``vntol=1e-5``. The iq and start-up benches give no figure unless VREF lies within 10% of
   0.30 V, which catches such a run.

Transient stalls at the foot of a cold ramp at ff_hot
   The 10 ms cold ramp at ff_hot took steps of about a nanosecond while the supply was below a
   millivolt and ran for tens of minutes. Gear integration alone did not cure it. With the
   voltage tolerance vntol raised from 1 uV to 10 uV the first 100 us take 72 steps. Every run
   now uses ``method=gear vntol=1e-5``, set once in the sign-off configuration.

Vectors lost between analyses
   Each ngspice analysis opens a plot of its own, so a vector measured in one run was missing in
   the next. Benches with several runs keep their results in shell variables (``set``).

Slow transients
   ngspice caps the time step at the print step when no maximum is given, so a 1.5 ms transient
   with a 1 us print step took 49 s. The benches use a 5 us print step and let the breakpoints of
   the supply waveform place the edges.

Temperature lost on reset
   ngspice's ``reset`` restores the deck's temperature, so a run after a code change went back to
   27 C. The trim benches set the temperature before every transient and fail unless ngspice
   reports it.

Ripple source off-centre
   A pulse source sits at its first level before its delay, which put the supply 50 mV low from
   the start of the ripple bench. The pulse now runs from 0 to 100 mV and the base drops 50 mV at
   the first edge.

Duplicate buffer definition
   Including the rst_n load buffer twice only gives an ngspice warning, and the first definition
   wins. The trim benches now fail on a redefinition and skip their own copy when the netlist
   already holds the buffer.

Resistor model running away at tt, 0 C
   After the start-up repair, one mismatch sample of the trim bench at tt and 0 C never released
   rst_n. Replaying its last run showed VREF at −33 kV from about 40 us on, the same runaway of
   the res_xhigh_po body as at ff, 0 C before, now set off by the faster start-up. The replay
   with ``reltol=1e-4`` is correct and costs about a third more transient time, so every run
   now adds it to gear and ``vntol=1e-5``.

Resistor model running away at ff_hot, with reltol alone
   The next whole sign-off run lost mismatch sample 4 at ff_hot in the trim and monitor benches.
   At 103 us, in one time step, VREF jumped to 2.8 V and the supply rose by 13 mV, because the
   inner nodes of the R0 string sat at ±10 MV, where the body's resistance is negative. Replays
   of that run with the stop time moved eight ways ran away every time with the old settings and
   never with ``trtol=3``, ``trtol=1``, ``reltol=1e-5`` or ``gmin=1e-11`` added. We took
   ``trtol=3``, which tightens the step control where the trouble starts.

Resistor model running away on the extracted R0, with trtol=3
   With sentil_refres extracted, the model bench lost mismatch sample 2 at ff_hot: in the
   comparator's fast pass at 27 C, as the comparator switched at 4.091 ms, VREF went to −1.1 kV
   and the block run reported a comparator that never trips. The replay of that deck ran away
   again with the settings of the time, and not with ``trtol=1``, ``reltol=1e-5``, ``gmin=1e-11``
   or a 5 us maximum step. We took ``trtol=1`` for every run, which only tightens the step
   control, and the block runs now stop with the runaway named when VREF leaves the rails.

Operating point thrown out of range on the extracted R0
   The next sign-off run lost mismatch sample 5 at ff_hot in the model bench's core run. On its
   way to a correct operating point at 70 C, ngspice's gmin stepping threw one resistor body of
   the extracted R0 string out of range ("1.49125e+184, 2 out of range for ^") and reported it as
   an error, which voids the run. Every sample's and the check run's core decks now start from a
   ``.nodeset`` at the nominal solution, core nodes and R0 and R1 inner nodes alike. The replay
   then needs no gmin stepping, and VREF agrees with the stepped solution within 15 uV.

Sign-off past the CI's two hours
   The CI of c71e2fb was stopped at 7200 s, with the drawn configurations signed off and the whole
   monitor still running; a clean-clone run of the same commit here took 154 minutes. The model
   bench ran the eight comparator samples and 256 core runs of the model's mismatch at every
   corner, about 45 minutes a corner on this machine against the 16 an earlier machine took, so it
   timed out at its 30 minutes at every corner and failed model_agreement, untrimmed_centre and
   model_spread. The planted divider fault reran the same bench at the three corners and timed
   out again. The power_return bench repeated the trim search and threshold runs that the monitor
   bench makes on the same 15 parts, 4 of its 11 minutes a part. We split the model bench: model
   builds the nominal model at each corner and compares it with the transistors, all that
   model_agreement, untrimmed_centre and the divider fault need, and model_samples runs the
   samples at tt only, where model_spread is judged, while ``make trim-yield`` runs them at the
   other corners for its record. The monitor bench now runs the power returns on the part it has
   trimmed for its brown-outs, a trim sample judged at 0 and at 70 C is trimmed once for both
   runs, and the whole monitor runs seven benches at a time beside the drawn configurations' two.
   signoff hands out runs in the order of the rows, the locked ones first, so model_samples starts
   late; it runs four samples at a time and takes 16 minutes. The clean-clone CI of f643b56 ended
   green in 100 minutes here. Of the 160 values that its whole-monitor rows and the run of c71e2fb
   both printed, 159 are equal and one, supply_low_trip at ss_cold, reads 1.39259 V against
   1.3926 V.

Rising threshold lifted by its sweep
   The ramp bench took the rising threshold from a 0.1 V/ms sweep, which the comparator's delay
   lifted by 2.9 mV at tt. On a 100 ms ramp rst_n then released below that figure and held_pct
   read 100% of VDD, though the release was clean. The threshold is now taken again at 2 V/s
   through a 10 mV window, slower than any judged ramp.

Block configurations without the other blocks
   A configuration that lists one block hands the benches a netlist with that block alone. The
   trim bench and part.spice included only the top level, so ngspice stopped on the first block
   the top level instantiates ("unknown subckt" for sentil_core). The command benches now include
   the schematic of every block the netlist does not define, and part.spice includes every
   block's schematic, whose copies signoff drops for the blocks it supplies.

Model and noise benches on a split input pair
   Once the comparator's input pair was split into two units a side, the model bench's block
   decks looked for one device named xm_inn and stopped. They now load each block's input node
   with every unit of the input device.

Noise bench on extracted blocks
   On the extracted comparator the noise bench stopped with "steering switches not found",
   because it looked the switches up by their schematic names and Magic renumbers devices. It now
   finds them by their terminals. Read from the code, the same bench would also have left the
   extracted resistors, which Magic writes as the kit's fixed-width cell
   sky130_fd_pr__res_xhigh_po_0p35, as behavioural bodies with no noise and without an error. It
   now takes both forms and stops when a block that has resistors in its schematic has none in
   the netlist.

Model and noise
---------------

Model compared at code 31 read the supply-low trip
   The first model bench compared the model with the whole monitor at the trim code and at code
   31. At ss_cold the code-31 threshold (1.24 V) lies under the driver's supply-low trip, so rst_n
   asserted at 1.407 V on the supply-low sense, and the bench read 167 mV of disagreement that
   the comparator path had nothing to do with. The bench now compares at the trim code and four
   codes either side, which keeps every threshold between the supply-low trip and the 1.8 V the
   threshold runs power up to.

Mismatch spread halved without HSPICE compatibility
   The block decks first ran ngspice without ``ngbehavior=hsa``. Their mismatch samples then gave
   a VREF spread of 6.8 mV at tt and 27 C against 13.2 mV with it, and the nominal VREF at
   ss_cold moved by 70 uV. Sign-off and the trim benches run with it, so every block deck now gets
   a ``.spiceinit`` with the session's start-up commands.

Mirror ratios drawn apart
   The model first drew k and m independently, though both are measured against the same M3
   units and moved together in the samples (correlation 0.84). Sources measured on shared devices
   are now drawn together: k with m, and the comparator's offset with its hysteresis.

A mismatch sample at the edge of the VREF window
   One mismatch sample at ff_hot and 0 C sat at +10.1% of the designed VREF with every other check
   of the reference block met. The block runs keep the 10% window for nominal devices and allow
   15% for samples, so that a real part is not thrown out as a dead core.

   The 15% did not hold either. In the clean-clone CI of 9caf50b, the copy with the planted
   divider_bottom_unit_missing fault drew its mismatch in another order, since one divider
   instance fewer moves the kit's draws, and one of its 128 check seeds at ff_hot read VREF =
   0.345088 V at 27 C, 15.03% above the design value. The model bench stopped, the fault's row
   gave no figure and the faults check failed. Samples now get a 25% window (0.225 to 0.375 V):
   that is about six sigma of the 11 mV VREF spread past the corner's own VREF, while a dead core
   (near 0 V) or a runaway resistor (2.6 V) still lies far outside. The comparator's fast pass
   keeps its ±15% span, so its run time is unchanged.

A second top level beside the flat macro
   The command benches included the top level's schematic after the run's netlist. On the macro
   the netlist already defines sentil, flat, so ngspice warned that the second one was ignored,
   and the session stops on any warning: the monitor bench gave no figure at any corner. The
   benches now add the top level and the missing blocks' schematics only when the netlist lacks
   them.

Divider tap run away in a threshold run
   With all five blocks extracted, one sample of the trim bench at ss_cold and 70 C never released
   on the climb after its falling threshold. A replay of that run showed vtap at −0.89 V from the
   comparator's switching edge on: a res_xhigh_po body of the divider had landed in its
   negative-resistance region and stayed there. The threshold runs now save vtap, and a run in
   which it lies beyond a rail is made again with a fifth of the maximum step.

Comparator block run away at 0 C
   The model's slow comparator run of one ss_cold sample held VREF at 2.63 V from 4 ms on, with a
   10 us maximum step. The same deck with a 2 us maximum step stays within 0.3186 to 0.3192 V, so
   the slow runs now take 2 us.

Spread check moved by the seeds' draw
   Splitting the error amplifier's devices changed how the kit's mismatch draws fall on the core's
   instances. The model's VREF spread at tt went from 10.88 to 11.44 mV over its 32 reference
   samples and the 32-seed check run from 10.6 to 8.7 mV, a ratio of 1.314 against the 0.8 to 1.25
   of model_spread. With 32 samples each such a ratio has a spread of about 18%, so the
   reference's sources now take 128 samples and the check run 128 seeds.

Per-device noise lost to a save list
   With a ``.save`` list in the noise deck, ngspice's ``.noise`` dropped the per-device vectors,
   and with some lists failed with "no data saved for Noise analysis". It also only writes them
   when given a points-per-summary argument. The noise deck now keeps the default save and passes
   1 as that argument; only the sweep decks save their two nodes.

DC sweep of the monitor falling off its branch
   A DC sweep of the monitor as drawn dropped to the comparator's low state near 1.636 V at tt,
   above the real trip, because a hysteretic comparator has two DC solutions there. The noise
   bench sweeps a copy with the steering gates held at their levels from just before the falling
   trip, where the first stage is a linear amplifier.

VREF spread from eight samples
   The model drew its reference mismatch from eight samples, which gave 9.66 mV of VREF sigma at
   27 C and tt against 11.13 mV over 32 fixed seeds of the core on transistors. The reference's
   sources now take 32 samples, and the draws give 11.23 mV. The comparator's offset and
   hysteresis still come from eight samples, because the comparator takes most of a sample's run
   time.

A comparator drawn differently on another Python
   The first clean-clone run with the system's python3 (3.13) first on the PATH failed
   vth_fall_trimmed and monitor_corners: ff_hot mismatch sample 4 stopped with "Timestep too
   small" on a body node of the comparator's x21 at 1.108 ms, in the trim bench's first run. The
   comparator's GDS differed from the one signed off on Python 3.11: Python 3.12 made sum() of
   floats compensated, so the row widths of layout/sentil_comparator.py changed in their last
   bits and a few straps that free_x placed at exactly their clearance moved by one 5 nm grid
   step, with about 0.05 fF more or less on some nets. The scripts now add lengths left to right
   (primitives.total), and every block and the macro draw the same polygons on 3.11 and 3.13 as
   the drawing signed off before. The sample's convergence trouble on the other drawing was not
   looked into further; it shows that the trim bench has no retry for a run that stops on the
   time step.
