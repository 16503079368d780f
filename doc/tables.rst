Device tables
=============

We size Sentil's transistors from gm/ID and delay tables simulated in ngspice with the SKY130
continuous models, and we take the slope factors and the temperature behaviour of the ΔVth pair
from the same run. From the project root, with ``PDK_ROOT`` set, the tables are made by::

    python3 tables/gmid.py --out tables

The script writes its decks, logs and raw data under ``build/tables`` (``--work`` moves them) and
runs six ngspice decks, one at a time. It exits non-zero when a run fails, prints no data or
leaves a value missing or not finite. Every generated text file starts with a line saying so, and
none of them should be edited by hand.

Contents
--------

========================== ============================================================================
File                       Contents
========================== ============================================================================
gmid_<device>.csv          nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the unit size
                           (n 2/4, p 4/10) and the logic size (0.42/1), 21 rows per size and corner
                           from 10 pA to 1 uA per square, giving VGS, ID, gm/ID, Cgg and Cgg/gm at
                           \|VDS\| = 0.9 V. For the pfets the voltage is VSG.
deltavth.csv               VGS1, VGS2 and their difference for the design pair and for M2 at M1's
                           current density, with VGS1/VT, n1, n2 and the 1−exp term, 0 to 70 C
deltavth.png               VGS2 − VGS1 against temperature, and its slope at 27 C against J2/J1
summary.txt                the printed summary
========================== ============================================================================

The corners are tt (27 C, nominal resistors and capacitors), ss_cold (ss, 0 C, high) and ff_hot
(ff, 70 C, low). The pair is simulated as in sentil_core, with seven nfet_01v8_lvt units of 2/4 for
M1 at I1 = 15.2 nA and two nfet_01v8 units for M2 at 1.5·I1, all diode-connected and fed from ideal
sources. M2's current density is then 5.25 times M1's. Further M2 pairs at J2/J1 from 1 to 40 sit
in the same deck, so the zero-TC ratio is also found directly. The slope factor is taken as
n = ID/(gm·VT) at each device's own bias.

Results
-------

These figures come from the run that produced the files now in ``tables/`` (``make tables``, ngspice-45, 1.8 s).

========= ======= ====== ====== ================== ================== ==============
Corner    Temp    n1     n2     Slope at ratio     Slope at equal     Zero-TC J2/J1
                                5.25 (27 C)        density (27 C)     (k)
========= ======= ====== ====== ================== ================== ==============
tt        27 C    1.340  1.612  +8.8 uV/K          −202.5 uV/K        4.90 (1.40)
ss_cold   0 C     1.360  1.629  +9.6 uV/K          −201.7 uV/K        4.87 (1.39)
ff_hot    70 C    1.321  1.598  +8.0 uV/K          −203.2 uV/K        4.93 (1.41)
========= ======= ====== ====== ================== ================== ==============

The slopes and the zero-TC ratio are taken at 27 C on each process's models, while n1 and n2 are
given at the corner's own temperature. The design ratio of 5.25 leaves VGS2 − VGS1 (about 165 mV)
slightly PTAT, by 48 to 59 ppm/K, in this open pair. With W1/W2 = 7/2, zero TC of the pair alone
would need k = 1.40 instead of 1.5. We keep 5.25 because the closed loop, with the mirror and EA
drain voltages and R0/R1, is what sets the drift of the part. The trimmed threshold of the whole
part stays inside its limits from 0 to 70 C at every corner (vth_fall_trimmed in the sign-off
run), and the silicon drift from the resistor TC is still to be estimated. The first-order estimate exp(−S/(n2·k/q)) gives 4.3 instead of 4.9, because n2 falls with
temperature and rises with current density, so we trust the two simulated slopes and the scan,
which agree. Both slope factors are higher than the first reading of the long-channel bins
(n1 near 1.2, n2 near 1.4).

VGS1/VT is 11.1 (tt), 11.9 (ss) and 10.3 (ff) at 27 C and 7.5 at ff and 70 C, so the 7 VT and
5 VT conditions hold with margin. The term n1·VT·ln(1 − exp(−VGS1/VT)) is at most 0.021 mV (ff,
70 C), well under the 0.3 mV allowed.

At ff_hot the pfet_01v8_lvt logic device still carries 10 pA per square at VSG = −0.24 V, so the
gate sweep starts at −0.5 V and the first rows of that table have a negative VSG.
