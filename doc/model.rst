Threshold model
===============

Design
------

``sentil/model.py`` computes Sentil's falling threshold from the design equations, with every
parameter taken from short block simulations at one corner and at 0, 27 and 70 C. The model
bench (``benches/model.py``) runs the nominal simulations through the sign-off header and netlist,
builds the model, and compares its threshold with the whole monitor's on transistors. The
model_samples bench (``benches/model_samples.py``) runs the mismatch samples and the check run,
which take about 45 minutes a corner, so sign-off runs it at tt only. The long records, trim
yield and trim codes over 10,000 mismatch draws, run the same model outside CI, and ``make
trim-yield`` runs the samples at ss_cold and ff_hot for them.

Equations
---------

M1 (nfet_01v8_lvt) and M2 (nfet_01v8) are diodes in weak inversion:

.. math::

   I = I_s \, e^{V_{GS}/(n V_T)} \, (1 - e^{-V_{GS}/V_T}),

where :math:`I_s` holds :math:`I_0 (W/L) e^{-V_{th}/(n V_T)}`. We keep the drain factor for M1
only; M2 sits above 15 VT, where it is below 1e-7. With the EA holding r1p at the M2 gate plus its
offset, the voltage across R1 is

.. math::

   V_{R1} = n_2 V_T \ln\frac{k I_1}{I_{s2}} - n_1 V_T \ln\frac{I_1}{I_{s1}}
            + n_1 V_T \ln(1 - e^{-V_{GS1}/V_T}) + V_{os,EA} = I_1 R_1,

which we solve for :math:`I_1`. Then :math:`V_{REF} = (R_0/R_1)(I_5/I_1) V_{R1}`. The nominal
VREF of the model is the core's own, so we add the difference between the core run and this
equation as a residual at each temperature, and VREF follows VDD by the core's line slope. The
equation carries the mismatch: a draw moves the pair's VGS difference, k, m, R1, R0 and the EA
offset, and the equation turns that into VREF at each temperature.

The divider gain at a code is

.. math::

   G(\mathrm{code}) = \frac{R_{top}(\mathrm{code}) + R_{bot}}{R_{bot}}, \qquad
   R_{top} = R_{upper} + \sum_i
   \begin{cases} R_i \parallel R_{sw,i} & \text{bit } i \text{ high} \\ R_i & \text{low} \end{cases}

and the falling threshold is

.. math::

   V_{DD,fall} = (V_{REF} + V_{os} - V_h/2) \, G(\mathrm{code}),

solved together with VREF's line slope. Between the three simulated temperatures the model
interpolates the threshold by a quadratic.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - Read as
   * - n1, Is1, n2, Is2
     - seven M1 units and two M2 units as diodes, each at two currents 1.5 times either side
       of the core's I1 (M2 at k times that)
     - slope and scale through the two points, M1 with its drain factor
   * - k, m
     - the mirror units M3, M4 and M5 with their gates and drains at the core's voltages
     - I4/I3 and I5/I3
   * - R1, R0, EA offset, VREF, line slope
     - sentil_core with sentil_refres at 1.62 V and 1.70 V, ammeters in R1 and R0
     - V(r1p, r1n)/I1, VREF/I5, V(r1p) - V(nbias), VREF at each supply
   * - R_bot, R_upper, R_i, R_sw,i
     - sentil_divider at codes 0 and 31, 1.62 V
     - each segment's drop over the string current; the switch from the segment in parallel
   * - Vos, Vh
     - sentil_comparator biased by its own core, inp through 2.6 Mohm
     - mid-point and difference of the falling and rising trips, inp minus inn
   * - mismatch spreads
     - the same runs with mismatch at seeds 1 to 8, and the pair, mirror and core runs alone at
       seeds 9 to 128
     - each sample's deviation from nominal at each temperature; the reference's sources take
       all 128 samples, the comparator and the divider the first eight
   * - spread check
     - the core run alone at seeds 201 to 328, 27 C, 1.62 V
     - VREF's standard deviation over the 128 seeds, against the model's draws (model_spread)

A draw of mismatch takes each source's deviations at 0, 27 and 70 C from a normal distribution
with the samples' covariance, so a draw keeps the temperature behaviour that the samples showed.
The divider's units share one relative spread, pooled over its segments with each segment's
spread scaled by one over the root of its unit count.

Results
-------

From ``make signoff`` of 2026-12-23 (the model bench at tt, ss_cold and ff_hot, with sentil_core,
sentil_refres, sentil_divider and sentil_comparator extracted, figures in doc/figures.rst). The
ΔVth equation, with the pair's slope and scale fitted from the pair runs, reproduces the core's
VREF within 0.12 mV at every corner and temperature (0.01 mV at tt and ss_cold), so the residual
the model carries is small. The model's threshold lies within 0.56 to 0.62 mV of the whole monitor
on transistors at the trim code and four codes either side, against the 10 mV of model_agreement.
Its untrimmed threshold at code 16 and 27 C reads 1.546 V at ss_cold to 1.631 V at ff_hot, inside
the 8% of untrimmed_centre. The planted fault that leaves one double unit out of the divider's
lower leg, in its schematic and its layout alike, lifts that figure to 1.756 to 1.852 V and fails
the row at every corner.

The reference's sources take 128 samples and the comparator's and the divider's eight. With 32
of each, as at first, the model's VREF spread at 27 C read 11.2 mV against 10.7 mV over the
check run (sign-off run before the error amplifier was split), and 11.44 mV against 8.7 mV once the
split had moved the kit's draws onto other instances, a ratio of 1.31 outside model_spread's 0.8 to
1.25. A spread taken from 32 samples is itself uncertain by about 12%, so the ratio of two of them
by about 18%, and both runs now take 128 (doc/failures.rst). doc/figures.rst gives both spreads
of the sign-off run at tt.


Noise
-----

The model has a noise figure of its own, taken from three block runs of ``.noise`` that the model
bench makes at the run's corner and temperature (``sentil/block_noise.py``). Like the noise bench,
each run first reads the operating-point value of every res_xhigh_po unit and then works on a copy
in which each unit is a linear resistor of that value, because the kit's resistor body makes no
thermal noise in ``.noise`` (doc/noise.rst).

- The reference: sentil_core with sentil_refres and the divider at 1.62 V and code 16, output
  noise at vref from 1 Hz to 10 kHz.
- The divider: the same run, output noise at vtap.
- The comparator: sentil_comparator on its own core with its steering gates held, as the noise
  bench holds them, inn on a quiet source at the core's VREF and inp swept to the first stage's
  gain peak, input-referred noise there. inn is kept off the core's vref so that the reference's
  noise is not counted twice.

Each part sits at the comparator's input, so the model refers it to the supply by the threshold's
gain there, g/(1 − g·line), where g is the divider gain at code 16 and line is VREF's line slope.
The threshold noise is the root sum of squares of the three. At tt the parts read 212.5 uV at
vref, 20.9 uV at vtap and 59.3 uV at the comparator's input, and the threshold noise 1.187 mV rms
(model bench, ``signoff sim`` at tt, 2026-12-23), against 1.2 to 1.25 mV from the whole monitor
in one ``.noise`` run. doc/figures.rst sets the two side by side at every corner for the sign-off
run. Both are estimates from ``.noise``, with no flicker noise in the resistors.
