# Sentil

Sentil is a nanopower brown-out and power-on-reset monitor for the 1.8 V core of a SKY130
microcontroller. It holds the core's reset (rst_n, active low) asserted while the supply is below
a trimmed falling threshold of 1.62 V and releases it once the supply is back above that threshold
plus its hysteresis, drawing under 300 nA from 1.8 V (see the results below).

At its heart is the bandgap-like ΔVth CMOS reference with a four-transistor error amplifier, from
the thesis *Design of CMOS voltage references based on the threshold-voltage difference* (in
translation), Chapter 3. The published pair of a normal and a high-threshold NMOS becomes
nfet_01v8_lvt (M1) and nfet_01v8 (M2) here. Their slope factors differ (n1 near 1.34, n2 near
1.61), so we keep n1 and n2 apart in the design equation, and we keep M1's 1−exp(−VGS1/VT) factor
in it with its negative sign, biasing M1 above 7 VT so the factor stays under 0.03 mV. The zero-TC
current density ratio for this pair is re-derived in the gm/ID tables (``make tables``).

## Block diagram

```
 vdd ─┬──────────────────┬─────────────────────────────┬───────────────┐
 ┌────┴───────────┐ ┌────┴────────────────────────┐ ┌───┴──────────┐ ┌──┴────────────┐
 │ sentil_divider │ │ sentil_core                 │ │ sentil_      │ │ sentil_driver │
 │ 18 MΩ, drawn   │ │ M1 lvt, M2 01v8, M3 M4 M5   │ │ comparator   │ │ supply-low    │
 │ trim0..trim4   │ │ sentil_ea, sentil_startup   │ │ hysteresis   │ │ bias sense    │
 │ 74 MΩ vlow     │ │ drawn, extracted            │ │ drawn        │ │ start delay   │
 └──┬──────────┬──┘ └─┬──────┬───────┬──────┬────┘ └─┬───┬────┬───┘ │ deglitch      │
    │ vtap     │ vlow │ r1p  │ r1n   │ vref │ pbias  │   │    │cmp  └┬───┬───┬───┬──┘
    │          │    ┌─┴──────┴───────┴─┐    │ nbias  │   │    │      │   │   │   │
    │          │    │ sentil_refres    │    │        │   │    │      │   │   │   └─► rst_n
    │          │    │ R1, R0 xhigh_po  │    │        │   │    │      │   │   │
    │          │    │ drawn            │    │        │   │    │      │   │   │
    │          │    └──────────────────┘    │        │   │    └──────┘   │   │
    └──────────┼──── inp ───────────────────┼────────┘   │               │   │
               │     vref ─── inn ──────────┼────────────┘               │   │
               └────────────────────────────┼──────── vlow ──────────────┘   │
                                            └──────── pbias, nbias ──────────┘
```

| Block | File | Ports |
|---|---|---|
| sentil_core | netlist/sentil_core.spice | vdd vss r1p r1n vref eaout pbias nbias startbias absent |
| sentil_ea | netlist/sentil_ea.spice | vdd vss inp inn out |
| sentil_startup | netlist/sentil_startup.spice | vdd vss nbias r1n startbias absent |
| sentil_refres | netlist/sentil_refres.spice | r1p r1n vref vss |
| sentil_divider | netlist/sentil_divider.spice | vdd vss trim0 trim1 trim2 trim3 trim4 vtap vlow startbias |
| sentil_comparator | netlist/sentil_comparator.spice | vdd vss inp inn pbias hold out |
| sentil_driver | netlist/sentil_driver.spice | vdd vss cmp vlow pbias nbias startbias r1n rst_n hold |
| sentil (top level) | netlist/sentil.spice | vdd vss trim0 trim1 trim2 trim3 trim4 rst_n |

Two nets are not drawn above. startbias is the gate of a pfet diode at the top of the vlow string,
so it carries a current set by resistors that is there while the core is dead. The start-up
circuit and the driver's bias-present sense mirror it. absent is the start-up's own node, held high
by that current while the core carries none. The driver senses the core on a small node of its
own, pulled up from startbias and down by two M1 units on r1n, so it reports a core that loses its
current within a few microseconds, while absent, with its 120 fF, serves the start-up alone.

The trim pins are static levels at VDD or 0 V, tied or fused by the integrator, and must be valid
from power-up. A pin tied high shorts its segment, so the threshold falls by about 21 mV per code.
The trim procedure is in doc/trim.rst.

## Results

The table is written by `python3 doc/results.py` from the sign-off run it names. Four of the five
blocks are drawn: sentil_core, sentil_refres, sentil_divider and sentil_comparator. In every row of
the whole monitor those four are simulated from the extraction of their layouts and sentil_driver
from its schematic, which is why signoff labels the rows "on the schematic". The rows marked with a
block's name come from that block's own configuration, with that block extracted and the others
schematic. All five configurations of that run ended SIGNOFF PASS: every row of sentil met, with
both planted circuit faults caught, and each drawn block passed DRC, LVS, extraction and its row,
with sentil_core's planted layout fault caught too. `make signoff` took 22 min on 8 cores, the
whole monitor on six of them (1101 s in the spec rows and 218 s in the faults) beside the four
block configurations one after another on two. signoff/pending lists the driver's layout and the
macro, which are not built yet.

<!-- results: generated by python3 doc/results.py, do not edit by hand -->
| Row | Limit | Worst, where | Range | Simulated on | Status | Run |
|---|---|---|---|---|---|---|
| vth_fall_trimmed | 1.5795 to 1.6605 V | 1.6386 V, ff_hot temp=70 sample 3 | 1.6048 to 1.6386 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| hysteresis | 30 to 80 mV | 52.06 mV, tt | 52.06 to 53.29 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| iq_typ | at most 500 nA | 263.47 nA, tt |  | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| iq_fast_hot | at most 1500 nA (stretch) | 343 nA, ff_hot |  | extracted core, refres, divider and comparator, driver schematic | met on the schematic (stretch) | make signoff, 2026-12-23 |
| reset_delay | at most 30 us | 19.961 us, ss_cold | 13.678 to 19.961 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ramp_10us_held | at most 30 % of VDD | 0.0041116 % of VDD, ss_cold tramp=1e-05 | 0.00058754 to 0.0041116 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ramp_10us_release | at most 200 us | 130.27 us, ss_cold tramp=1e-05 | 70.441 to 130.27 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ramp_10ms_held | at most 30 % of VDD | 0.0019851 % of VDD, ff_hot tramp=0.01 | 6.5688e-06 to 0.0019851 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ramp_10ms_release | at most 200 us | 27.378 us, ss_cold tramp=0.01 | 25.307 to 27.378 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ripple_no_toggle | at most 0 edges | 0 edges, tt |  | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| monitor_tt | at most 0 checks | 0 checks, tt |  | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| monitor_corners | at most 0 checks | 0 checks, tt sample 1 |  | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ref_loop_pm | at least 45 deg | 55.41 deg, tt | 55.41 to 57.042 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ref_startup | at most 100 us | 41.808 us, ss_cold tramp=1e-05 | 0 to 41.808 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| model_agreement | at most 10 mV | 0.621 mV, ff_hot | 0.5579 to 0.621 | model against the monitor with extracted core, refres, divider and comparator | met on the schematic | make signoff, 2026-12-23 |
| threshold_noise | at most 2 mV rms (stretch) | 1.248 mV rms, ff_hot | 1.203 to 1.248 | .noise estimate, extracted core, refres, divider and comparator | met on the schematic (stretch) | make signoff, 2026-12-23 |
| untrimmed_centre | 1.4904 to 1.7496 V | 1.546 V, ss_cold | 1.546 to 1.6313 | model, parameters from the same block runs | met on the schematic | make signoff, 2026-12-23 |
| model_spread | 0.8 to 1.25 ratio | 1.049 ratio, tt |  | model against a 32-seed run of the core on transistors | met on the schematic | make signoff, 2026-12-23 |
| supply_low_trip | 1 to 1.45 V | 1.3962 V, ss_cold | 1.0568 to 1.3962 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| dead_start | at most 100 us | 50.843 us, ss_cold | 35.617 to 50.843 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| collapse_fall | at most 30 us | 0 us, tt |  | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| collapse_report | at most 10 us | 5.896 us, ss_cold | 2.238 to 5.896 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| ripple_lowest | at least 70 % of VDD | 98.59 % of VDD, ss_cold | 98.59 to 98.89 | extracted core, refres, divider and comparator, driver schematic | met on the schematic | make signoff, 2026-12-23 |
| sentil_core: ref_startup | at most 100 us | 41.029 us, ss_cold tramp=1e-05 | 0 to 41.029 | extracted sentil_core, other blocks schematic | met | make signoff, 2026-12-23 |
| sentil_refres: vth_fall_trimmed | 1.5795 to 1.6605 V | 1.6341 V, ff_hot temp=70 | 1.6247 to 1.6341 | extracted sentil_refres, other blocks schematic | met | make signoff, 2026-12-23 |
| sentil_divider: vth_fall_trimmed | 1.5795 to 1.6605 V | 1.6312 V, tt temp=0 | 1.6089 to 1.6312 | extracted sentil_divider, other blocks schematic | met | make signoff, 2026-12-23 |
| sentil_comparator: hysteresis | 30 to 80 mV | 51.95 mV, tt | 51.95 to 53.2 | extracted sentil_comparator, other blocks schematic | met | make signoff, 2026-12-23 |
<!-- end of results -->

model_agreement compares the Python model of the threshold (`sentil/model.py`, doc/model.rst),
whose parameters come from block runs that the model bench makes at the same corner, with the
whole monitor on transistors at the trim code and four codes either side. untrimmed_centre is a
project row on the model's own figure. threshold_noise is the whole supply-referred estimate from
`.noise`, with every res_xhigh_po body as a linear resistor of its operating-point value and the
comparator at its trip (doc/noise.rst). The datasheet (doc/datasheet.rst) has the pins, the
characteristics, the production trim procedure and the main curves.

The current budget, restated from the iq bench of the same run at tt (1.8 V, 27 C), against the
plan's figures:

| Block | Planned, nA | Simulated, nA |
|---|---|---|
| sentil_core with its start-up | 95 | 95.2 |
| sentil_divider, trimmed string at code 16 and vlow string | 100 | 123.8 |
| sentil_comparator | 40 | 39.1 |
| sentil_driver | 10 | 5.4 |
| total | 245 | 263.5 |

The divider is over its plan because the trimmed string is 75 units of 232 kΩ at code 16 (17.4 MΩ, about
103 nA) and the vlow string adds about 20 nA. The driver's own bias sense adds about 2 nA at tt,
the mirrored pull-up that its two M1 units sink while the core runs. At ff_hot (1.98 V, 70 C) the
same split reads 117.5, 163.1, 47.6 and 14.7 nA, 343.0 nA in all.

supply_low_trip, dead_start, collapse_fall, collapse_report, ripple_lowest, untrimmed_centre and
model_spread are the project's own rows, in signoff/sentil.toml. dead_start starts the core from no
current at all at a steady supply. collapse_fall empties the core for 5 us from 10 us before the
part's own crossing on the 1 V/ms fall, and collapse_report holds the time from that collapse to
reset asserted to 10 us. ripple_lowest holds the lowest rst_n under ripple to 70% of VDD.
model_spread compares the model's VREF spread with a 32-seed run of the core on transistors.

Outside CI, `make crossings` runs the shortest benches at the 20 crossings of process,
temperature, supply and passives (doc/crossings.rst), `make silicon-tc` reruns the reference
and the trimmed threshold with the kit's resistor TC written onto every res_xhigh_po body
(doc/silicon_tc.rst), `make iq-supply` records the supply current against VDD
(doc/iq_supply.rst), and `make trim-yield` runs the one-point trim over 10,000 mismatch draws per
corner through the model, from the parameters of the last sign-off run (doc/trim_yield.rst).
Each record names the command and date of the run that wrote it.

## Running it

Sign-off needs the `signoff` command on the PATH, ngspice and the SKY130 kit under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. An item that stands in
`signoff/pending` turns the verdict into SIGNOFF OPEN. The list now holds two items of the IP not
built yet: the drawn sentil_driver and the macro that places the five blocks.

The planted faults are patches under tests/faults, each applied by signoff to a copy of the
project:

| Fault | Slip | Caught by |
|---|---|---|
| vlow_tap_one_unit_high | vlow one unit higher up the vlow string, in the divider's schematic and its layout script alike | supply_low_trip |
| divider_bottom_unit_missing | one double unit left out of the divider's lower leg, in the schematic and the layout script alike; moves the model's untrimmed threshold | untrimmed_centre |
| layout_absent_via (sentil_core) | the via from xcu's bottom plate to absent left out | LVS |

| Command | Does |
|---|---|
| `make signoff` | installs the Python packages, draws the blocks and runs the whole sign-off: `signoff run` on signoff/sentil.toml on six cores, beside sentil_core, sentil_refres, sentil_divider and sentil_comparator one after another on two |
| `make test` | installs the Python packages and runs the unit tests: trim search, measurement, model, block and noise parsing |
| `make layout` | draws sentil_core, sentil_refres, sentil_divider and sentil_comparator into build/gds |
| `make crossings` | the shortest benches at the crossings, 100 ms ramps included, outside CI (37 min on 3 workers) |
| `make silicon-tc` | reference and trimmed threshold with the resistor TC, outside CI (about 4 min) |
| `make iq-supply` | supply current against VDD at three corners, outside CI (about 5 min on 3 workers) |
| `make trim-yield` | trim yield and trim codes over 10,000 draws per corner through the model, outside CI, after `make signoff` (about 2 min) |
| `make plots` and `make results RUN=...` | datasheet plots and results tables from the last sign-off run |
| `make tables` | regenerates the gm/ID, delay and ΔVth tables in tables/ |

While designing, one bench at one corner runs with
`signoff sim signoff/sentil.toml BENCH --corner tt`.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the datasheet: pins, characteristics, trim procedure, main curves |
| doc/design_review.rst | review findings, fixes and the runs that cover them |
| doc/failures.rst | design failures met so far, with cause and fix |
| doc/trim.rst | trim procedure and threshold measurement |
| doc/tables.rst | device tables and the ΔVth pair |
| doc/layout.rst | floorplan, matching, routing, ports and checks of the drawn blocks |
| doc/crossings.rst | crossings run, generated |
| doc/silicon_tc.rst | resistor TC run, generated |
| doc/model.rst | the threshold model, its equations and parameters |
| doc/noise.rst | how the noise estimate is made, with its split by block |
| doc/iq_supply.rst | supply current against VDD, generated |
| doc/trim_yield.rst | trim yield and trim codes from the model, generated |
