# Sentil

Sentil is a nanopower brown-out and power-on-reset monitor for the 1.8 V core of a SKY130
microcontroller. It holds the core's reset (rst_n, active low) asserted while the supply is below
a trimmed falling threshold of 1.62 V and releases it once the supply is back above that threshold
plus about 50 mV of hysteresis, drawing about 300 nA from 1.8 V.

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
 │ 18 MΩ string   │ │ M1 lvt, M2 01v8, M3 M4 M5   │ │ comparator   │ │ supply-low    │
 │ trim0..trim4   │ │ sentil_ea, sentil_startup   │ │ hysteresis   │ │ bias present  │
 │ 36 MΩ vlow     │ │                             │ │              │ │ start delay   │
 └──┬──────────┬──┘ └─┬──────┬───────┬──────┬────┘ └─┬───┬────┬───┘ │ deglitch      │
    │ vtap     │ vlow │ r1p  │ r1n   │ vref │ pbias  │   │    │cmp  └┬───┬───┬───┬──┘
    │          │    ┌─┴──────┴───────┴─┐    │ nbias  │   │    │      │   │   │   │
    │          │    │ sentil_refres    │    │        │   │    │      │   │   │   └─► rst_n
    │          │    │ R1, R0 xhigh_po  │    │        │   │    │      │   │   │
    │          │    └──────────────────┘    │        │   │    └──────┘   │   │
    └──────────┼──── inp ───────────────────┼────────┘   │               │   │
               │     vref ─── inn ──────────┼────────────┘               │   │
               └────────────────────────────┼──────── vlow ──────────────┘   │
                                            └──────── pbias, nbias ──────────┘
```

| Block | File | Ports |
|---|---|---|
| sentil_core | netlist/sentil_core.spice | vdd vss r1p r1n vref eaout pbias nbias |
| sentil_ea | netlist/sentil_ea.spice | vdd vss inp inn out |
| sentil_startup | netlist/sentil_startup.spice | vdd vss nbias r1n |
| sentil_refres | netlist/sentil_refres.spice | r1p r1n vref vss |
| sentil_divider | netlist/sentil_divider.spice | vdd vss trim0 trim1 trim2 trim3 trim4 vtap vlow |
| sentil_comparator | netlist/sentil_comparator.spice | vdd vss inp inn pbias hold out |
| sentil_driver | netlist/sentil_driver.spice | vdd vss cmp vlow pbias nbias rst_n hold |
| sentil (top level) | netlist/sentil.spice | vdd vss trim0 trim1 trim2 trim3 trim4 rst_n |

The trim pins are static levels at VDD or 0 V, tied or fused by the integrator, and must be valid
from power-up. A pin tied high shorts its segment, so the threshold falls by about 21 mV per code.
The trim procedure is in doc/trim.rst.

## Results

All figures come from one run of `make signoff` (`signoff run signoff/sentil.toml`) on
2026-12-22, with every block simulated from its schematic netlist (no layout is drawn yet). The
verdict of that run was SIGNOFF OPEN, with model_agreement the only failing row, which stands in
`signoff/pending`. The spec part took 335 s on 8 cores, and the whole of `.ci/run` on a clean
clone (tests and sign-off) took 6 min 18 s.

| Row | Limit | Worst | Range over corners and samples |
|---|---|---|---|
| vth_fall_trimmed, falling threshold after the 27 C trim, 0 and 70 C, 10 samples per corner | 1.5795 to 1.6605 V | 1.6068 V (ss_cold, 70 C) | 1.6068 to 1.6331 V |
| hysteresis | 30 to 80 mV | 51.24 mV | 51.24 to 52.28 mV |
| iq_typ, 1.8 V, tt, 27 C | at most 500 nA | 289.4 nA | |
| iq_fast_hot (stretch), ff_hot | at most 1500 nA | 370.3 nA | |
| reset_delay, 1 V/ms fall | at most 30 us | 15.8 us (ss_cold) | 9.9 to 15.8 us |
| ramp_10us_held | at most 30% of VDD | 0.002% | |
| ramp_10us_release, worse of the paused and the plain cold ramp | at most 200 us | 156.1 us (ss_cold) | 83.3 to 156.1 us |
| ramp_10ms_held | at most 30% of VDD | 0.002% | |
| ramp_10ms_release | at most 200 us | 11.9 us | 7.3 to 11.9 us |
| ripple_no_toggle | 0 edges | 0 | |
| monitor_tt | 0 errors | 0 | |
| monitor_corners, 5 samples per corner | 0 errors | 0 | |
| ref_loop_pm | at least 45 deg | 60.8 deg (tt) | 60.8 to 62.2 deg |
| ref_startup, 10 us and 10 ms ramps | at most 100 us | 52.4 us (ss_cold) | 0 to 52.4 us |
| model_agreement | at most 10 mV | not measured, the model is not built yet | |
| threshold_noise (stretch), reference and divider only | at most 2 mV rms | 1.09 mV rms | 1.02 to 1.09 mV rms |
| supply_low_trip (project row), codes 0 and 31 | 1.0 to 1.45 V | 1.136 V (ff_hot) | 1.136 to 1.223 V |

The noise figure leaves out the comparator, whose operating point at 1.62 V is not at its trip
point. The datasheet (doc/datasheet.rst) has the main curves.

## Running it

Sign-off needs the `signoff` command on the PATH, ngspice and the SKY130 kit under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. Until the items in
`signoff/pending` are closed the verdict is SIGNOFF OPEN.

| Command | Does |
|---|---|
| `make signoff` | installs the Python packages and runs the whole sign-off, `signoff run signoff/sentil.toml` |
| `make test` | installs the Python packages and runs the tests of the trim search and measurement code |
| `make tables` | regenerates the gm/ID, delay and ΔVth tables in tables/ |

While designing, one bench at one corner runs with
`signoff sim signoff/sentil.toml BENCH --corner tt`.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings, fixes and the runs that cover them |
| doc/failures.rst | design failures met so far, with cause and fix |
| doc/trim.rst | trim procedure and threshold measurement |
| doc/tables.rst | device tables and the ΔVth pair |
