Trim procedure
==============

Design
------

Sentil's falling threshold comes from the trimmed tap of the supply divider.
Five static pins, trim0 to trim4, each short one binary-weighted segment of
the upper leg when tied high. So the threshold falls as the code rises, by about
21 mV per code (the steps the search saw are in the results below). The pins have no decoder, and the integrator ties or fuses them, so
they must hold their level from power-up.

We trim once, at 27 C, to the code whose falling threshold lies nearest
1.62 V. Hysteresis and temperature drift stay as they are.

Search
------

The search is ``sentil.trim.search``. It takes a ``measure(code)`` callable
that returns the falling threshold in volts, so the search knows nothing of
the simulator and the tests drive it with fakes.

1. Measure at code 16.
2. Estimate the code from the nominal step of -21.4 mV per code, and measure
   there.
3. Step one code at a time from the estimate towards 1.62 V until two
   neighbouring codes bracket it.
4. Take the nearer of the two. A tie goes to the higher threshold, which
   asserts reset earlier.

A part usually takes three measurements. If 1.62 V lies outside the trim
range, the search returns code 0 or 31 marked out of range, and the threshold
then fails its limits by itself. The search raises an exception on a
measurement that isn't a positive finite number, on a threshold that doesn't
fall as the code rises, on a step outside 0.25 to 4 times the nominal one, and
when eight measurements haven't bracketed 1.62 V.

Measuring the threshold
-----------------------

We take the threshold on rst_n, never on an internal node. During the 27 C
search the part powers up cold to 1.98 V, the top of the supply range, so a
part whose rising threshold at code 16 lies above 1.8 V still releases. The
thresholds at 0 and 70 C, at the chosen code, start from 1.8 V. The part must
release rst_n (above 70% of VDD) within 420 us. The
supply then falls at 1 V/ms to just above the expected threshold and from
there at 40 mV/ms through a window. The threshold is the supply where rst_n
asserts (below 30% of VDD).

For the first code a coarse sweep at 0.5 V/ms places the window. Later codes
use a window predicted from the codes already measured. A window that misses
sends us back to a coarse sweep, at most three times per code.

The comparator and deglitch delay times the slope is the error. In a dev run
on an earlier netlist, against a 5 mV/ms fall at tt, code 14, the falling
threshold read 0.3 mV low and the rising threshold 1.2 mV high, so hysteresis
read about 1.5 mV high. At 100 mV/ms the falling error grew to 0.75 mV.

Benches
-------

The three benches run the search on the transistor netlist in one ngspice
process per run. The deck is parsed once, and each measurement changes the
code, supply and ripple by ``alterparam`` and ``reset``, which keeps the
mismatch draw of the first parse. ``reset`` puts back the deck's temperature,
so we set the temperature before every transient and fail the run unless
ngspice reports it. After the search at 27 C each bench works at the run's
temperature and the chosen code.

A trim sample is judged at 0 and at 70 C in two runs, which would search the
same part twice. As on a production part, we trim it once: the first of the
two runs searches under a lock and writes its result into ``shared_trim``
beside the run folders, keyed by the header and netlist without their
temperature lines, and the other reads it (``sentil.bench.shared_trim_search``).
A run that finds no result once it holds the lock searches for itself.

.. list-table::
   :header-rows: 1

   * - Bench
     - Does
     - Figures
   * - trim
     - falling and rising thresholds
     - ``code``, ``vth_fall_27c_v``, ``vth_fall_v``, ``hysteresis_mv``,
       ``step_min_mv``, ``step_max_mv``
   * - ripple
     - power-up to 1.76 V, then 200 cycles of 100 mV peak-to-peak at 1 MHz
       with 10 ns edges
     - ``toggles``, ``lowest_pct``, ``released``
   * - monitor
     - thresholds as in trim, then a cold power-up to 1.8 V and brown-outs
       to 1.4 V, 1.0 V and 0.5 V at 1 V/ms, 100 us at the bottom, 400 us
       at 1.8 V; then the power returns: from the released part, the
       supply removed in 1 us and in 10 us, off for 1, 20, 100 and 300 us,
       back in 10 us and held 400 us; then the dips: the supply dropped in
       1 us and in 10 us to 0.3, 0.4, 0.5 and 0.6 V, left there 1, 20 and
       70 us, back at 0.18 V/us and held 250 us
     - ``errors``, ``edges``, ``vth_fall_v``, ``vth_rise_v``,
       ``return_held_pct``, ``return_release_us``, ``dip_held_pct``,
       ``dip_release_us``

The monitor bench wants rst_n asserted once VDD has been below the falling
threshold for 30 us, and on every upward ramp while VDD lies between 0.7 V
and the rising threshold. It wants rst_n released once VDD has stayed above
the rising threshold for 200 us. Each stretch in the wrong state is one
error, and so is each missing or extra edge. Below 0.7 V we judge no state
and count no edge.

Results
-------

From the sign-off run of 2026-12-23 (``make signoff``), with sentil_core, sentil_refres,
sentil_divider and sentil_comparator extracted and the driver from its schematic, nominal parts:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Falling threshold at 27 C
     - At the corner's temperature
     - Hysteresis
     - Steps seen
   * - tt, 27 C
     - 14
     - 1.62969 V
     - 1.62969 V
     - 52.1 mV
     - 21.16 to 21.21 mV
   * - ss_cold, 0 C
     - 12
     - 1.62781 V
     - 1.63073 V
     - 52.1 mV
     - 20.60 to 20.61 mV
   * - ff_hot, 70 C
     - 16
     - 1.63076 V
     - 1.63407 V
     - 53.3 mV
     - 21.73 mV

With 10 mismatch samples per corner at 0 and 70 C the trimmed falling threshold
spans 1.6048 to 1.6386 V. ngspice drops the temperature coefficient of
res_xhigh_po, so these runs don't show the drift that silicon will add. The
resistor TC run (``make silicon-tc``) estimates it.
