Equation engine
===============

The engine predicts every detector figure that sizing needs, from the law of
the detector with the kit's own diode and mirror, before any bench runs. It
lives in ``lib/sartrim/engine.tcl``. ``sartrim engine spec/rxfe.tcl`` (or
``make engine``) prints each figure as predicted, with the corner it holds
for, and writes the same table to ``build/engine/ampdet.txt``. The sizes of
``sartrim sizes`` come from the same procedures.

Law of the detector
-------------------

In steady state the mean current of D1 equals I1 and that of D2 equals I2,
so

::

    Vo = n VT ln <exp(vi / n VT)> + n VT ln(I2 / I1)

For the 50 % square burst of Eq. (1) of "A 1.5 V 2 GHz Low-Power Peak
Detector" (Section II) the mean is (exp(Vp / n VT) + 1) / 2, and for a sine
of peak Vp it is I0(Vp / n VT). With n = 1 the law gives the paper's Eq. (6)
at I2/I1 = 1 and its Eq. (8) at I2/I1 = 2 to 1e-12 V (``tests/engine.test``,
engine-3). The law is quasi-static. It ignores D1's junction capacitance,
which feeds part of the carrier through to OUTP, so its attack figures and
any figure for a large D1 are bounds that the benches decide.

The paper's checks, printed by ``sartrim engine``:

.. list-table::
   :header-rows: 1

   * - check
     - engine
     - hand calculation
   * - VT ln 2 at 300 K
     - 17.92 mV
     - 17.92 mV, held to 0.05 mV
   * - Table 1 mirror, I1/I2 of 64/0.8 against 112/0.8
     - 0.571, flagged
     - 0.5 is what Eq. (8) assumes
   * - shift of Eq. (8) with that mirror
     - -3.45 mV
     - -VT ln(8/7) at 300 K

Kit fit
-------

The fit runs one ngspice deck for each corner of the specification, on the
kit's combined model cards, with one thread, and caches the result in
``build/kit/CORNER/``. Each deck sweeps a pw2nd_05v5 of the sized geometry
(4 um^2, 8 um perimeter) from 0.1 to 1.3 V at the corner's temperature. It
reads the device's own current (``@d...[id]``), because the card's series
resistance of about 1 nOhm quantises a source's branch current in the nA
range. Is and n come from a least-squares line of ln I against V from 1 nA
to 10 uA. The same deck sweeps the gate of one wide mirror finger (W = 2 um)
and one bank finger (W = 1 um), both L = 4 um at 0.5 V drain, at the
corner's temperature and again at 27 C, and sweeps the wide finger's drain
from 0.2 to 1.4 V at 17 gate voltages.

The kit's diode card has no process dependence in its IV parameters, so n is
the card's 1.2928 at every corner and only VT moves. Results of ``make
engine`` on the first sizes:

.. list-table::
   :header-rows: 1

   * - corner
     - n
     - Is
     - n VT
     - slope at 1 nA, 1 mA
     - mirror slope factor
     - 1 um finger against 2 um
   * - tt, 27 C
     - 1.2928
     - 1.109e-14 A
     - 33.44 mV
     - 33.45, 33.45 mV
     - 1.583
     - 0.434
   * - ss_cold, -40 C
     - 1.2928
     - 6.64e-19 A
     - 25.97 mV
     - 25.99, 25.98 mV
     - 1.600
     - 0.414
   * - ff_hot, 85 C
     - 1.2925
     - 4.88e-12 A
     - 39.89 mV
     - 39.71, 39.91 mV
     - 1.591
     - 0.461

The slopes at 1 nA and at 1 mA agree within 0.5 % at every corner (engine-16
holds them to 1 %). Is at tt is within 5 % of the card's js A + jsw P moved
from its tref of 30 C (engine-17).

Two results of the fit change the first sizes. A 1 um bank finger carries
only 0.41 to 0.46 of a 2 um finger's current, not half, so with the first
sizes (8 M1 fingers) the trim step was 1.83 mV rather than 2.03 mV, the mid
code read -1.12 mV and not zero, and the nominal code at tt was 5. The bank
sizing of "Trim" now counts the mid code's fingers by that share, and with
its 10 M1 fingers the step is 1.46 mV and the mid code reads -0.88 mV. M1's output conductance at L = 4 um adds about
6 % to I1 when OUTP sits 0.4 V above its zero-input level, which is where M1
works while Vo is held. The engine therefore takes M1's current from the
drain sweep at the lifted OUTP (``sink_current``) for droop, tau and the
reading during a burst. Note that the reference of the mirror sets I1 with
its drain at its gate, about 0.43 V at tt.

Capacitors
----------

The MIM figures come from the kit's parameter files, which the engine reads:
2.00 fF/um^2 with 0.15 um added to each side at nominal passives, 1.78
fF/um^2 and 0.055 um at low, 2.23 fF/um^2 and 0.245 um at high. C1 is sized
for 4 % droop at ff_hot with low passives, with 1.55 times the tt bias
current and the 500 mV sine reading there (411.6 mV). With M1's current at
the lifted OUTP (83.4 nA on 10 M1 fingers) this gives four units of
26.63 um, 5.737 pF at nominal passives. The cell is 151.0 by 72.6 um
(10,977 um^2) and stays DRC and LVS clean (``signoff run
signoff/rxfe.toml``, 49 devices and 10 ports match, 814.2 fF of wiring).

Predicted figures
-----------------

From ``make engine`` on the sizes of this commit, with the bias spread of the plan
(1.0, 0.63 and 1.55 times 50 nA). The drawn ibias gives I1 of 50.5, 33.8 and
72.6 nA (see "ibias, the bias cell"), and the engine does not take those yet.
The nominal codes, the held zero-input values and the droop that the benches
measured are compared with these figures in "ampdet, the amplitude
detector", section Benches. The trim code is the
one that the nominal search would find at 27 C with the corner's process,
held at the corner's temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - OUTP at zero input
     - 0.488 V
     - 0.361 V
     - 0.614 V
     -
   * - code held from 27 C
     - 5
     - 5
     - 4
     -
   * - zero_input_nominal, held
     - 0.58 mV
     - 0.19 mV
     - -0.61 mV
     - -3 to 3 mV
   * - m2_short_finger, held
     - -2.88 mV
     - -2.53 mV
     - -4.88 mV
     - trips beyond 3 mV
   * - transfer err_ratio, worst, sine
     - 4.65
     - 4.03
     - 5.30
     - at most 1.0
   * - transfer err_ratio, worst, square
     - 2.17
     - 1.84
     - 2.55
     - at most 1.0 (stretch)
   * - C1
     - 5.737 pF
     - 6.443 pF
     - 5.070 pF
     -
   * - tau at the settled reading
     - 3.60 us
     - 5.06 us
     - 2.42 us
     -
   * - t90, 500 mV
     - 1194 ns
     - 1045 ns
     - 1070 ns
     - at most 100 ns
   * - droop over 1 us
     - 2.19 %
     - 1.18 %
     - 4.00 %
     - at most 5 %
   * - t90 times droop
     - 26.2 ns
     - 12.3 ns
     - 42.8 ns
     - 5 ns

m2_short_finger trips at ff_hot only. At tt and ss_cold the finer step of
the 10-finger bank leaves the fault inside the 3 mV window ("Trim",
section Faults).

Zero input against transfer
---------------------------

The zero-input row (-3 to 3 mV) confines I2/I1 to 0.914 to 1.094 at tt. With
any ratio in that window the best worst-case err_ratio over the six
amplitudes is 4.40 at tt, 3.71 at ss_cold and 4.95 at ff_hot. Even with the
zero-input row set aside, no single ratio meets the transfer row at tt. A
sine reads below its peak by 33.4 mV at 50 mV and by about 76 mV at 500 mV,
so the error grows by about 42 mV across the range, while the two limits
together allow 8 + 26 = 34 mV of growth. The best ratio for transfer alone
gives err_ratio 1.29 at tt and 1.56 at ff_hot and needs a zero-input output
of 44 to 48 mV (I2/I1 of 3.3 to 3.7). At ss_cold it would reach 0.98. The
engine finds these figures by a ternary search of the worst err_ratio over a
constant offset (``best_offset``), which engine-11 holds against a 0.01 mV
scan. These are the figures that the transfer study starts from.

Attack against droop
--------------------

Near its final value Vo settles with tau = C1 n VT / I1. The large-signal
attack from the zero-input state follows dV/dt = I1 / C1 (exp(e / n VT) -
1), where e is the distance to the settled reading, so

::

    t90 = tau ln((1 - exp(-x0)) / (1 - exp(-x0 / 10))),   x0 = Vo / n VT

which is 0.33 tau at 500 mV and 27 C. Droop over 1 us is I1 x 1 us / (C1 Vo),
so t90 times droop is n VT x 1 us / Vo times that factor and does not depend
on C1 or I1. The engine predicts 26.2 ns at tt, 12.3 ns at ss_cold and 42.8
ns at ff_hot against the 5 ns that the two limits allow (100 ns x 5 %). No
choice of C1, I1 or diode area moves the quasi-static product. Only the
junction capacitance of a large D1 does, and it lowers the reading. With
droop held at 4 % at ff_hot, the quasi-static t90 is over 1 us at every
corner, so attack stays a study row unless the transient search finds a
point that the law does not describe.

Mismatch and the trim budget
----------------------------

The kit models mismatch of nfet_01v8 as a threshold shift with 3.356 mV um
for one device, times a geometry factor in the device's subcircuit (1.10 for
2/4 um, 1.24 for 1/4 um), over the square root of W L. The engine reads both
from the kit's files. In weak inversion each finger's share of the current
weights its shift, so at the tt code the mirror's threshold mismatch is 0.59
mV (1 sigma) with 10 M1 fingers and its share of Vo is m = (n_d / n_m) dVt, 0.48 mV.

The kit's pw2nd_05v5 has no mismatch term. We assume a saturation-current
mismatch taken from the only junction of the kit that has one, the emitter
of pnp_05v5. Its 0.68 um device carries 1.662 % for one device, and we scale
that by the square root of area to 0.57 % for a 4 um^2 diode, which puts
0.27 mV (1 sigma) on Vo for the pair. The kit's own 3.40 um pnp carries
0.22 %, below the 0.33 % that this scaling gives it, so we take the
assumption as pessimistic. The junction is p+ to n-well there and n+ to
p-well here, so the figure is an estimate only. Note that a diode mismatch
scales with T like the code's correction, so it sets the trim range but does
not drift once the code is held. The signoff Monte Carlo cannot show this
term, because the kit does not draw it.

.. list-table::
   :header-rows: 1

   * - figure at tt, 27 C
     - predicted
   * - mirror term m, 1 sigma
     - 0.48 mV
   * - diode pair, 1 sigma (assumed)
     - 0.27 mV
   * - zero-input output before trim, 1 sigma
     - 0.55 mV
   * - worst of 40 samples before trim (3.01 sigma holds all 40 with 90 % probability)
     - 1.66 mV
   * - shift from the nominal die that some code nulls at 27 C, tt process
     - -4.09 to 8.23 mV
   * - needed, 4 sigma either side
     - -2.20 to 2.20 mV

A code held from 27 C leaves Vo = a e + b m at a corner, with a residual e
and the mirror term m at 27 C. Here a = T / 300.15 K, because the code and
the diodes correct in proportion to T, and b = n_m(27 C) / n_m(T) - a,
because the threshold term follows only the mirror's slope factor. With the
fitted slope factors a and b are 0.78 and +0.21 at ss_cold and 1.19 and
-0.19 at ff_hot. The budget a LSB/2 + abs(b) abs(m)max, with abs(m)max = 3.01 sigma
(1.45 mV) and LSB the widest step at 27 C that the corner's process can
hold a die on (1.53, 1.43 and 1.71 mV), is 0.76 mV at tt, 0.85 mV at
ss_cold and 1.29 mV at ff_hot, against 3 mV. engine-26 holds the budget at
a case just past 3 mV, and the worst corner is picked with the corners in
either order. "Trim" sizes the bank from this budget.

Checks against ngspice
----------------------

Ideal-diode cases (``tests/cases/ideal``, ``tests/engine_cases.test``)
use a diode with n = 1 and no series resistance or capacitance, ideal sinks
and capacitors at 27 C. The law has no time scale in that case, so the decks
run a 1 MHz carrier with tau = 51.7 us, I1 = 1 uA and 2 nF. Vo is the mean
of the last 20 whole periods after 8.1 tau from the zero-input state. Halving
the time step moved no reading by more than 2 uV.

.. list-table::
   :header-rows: 1

   * - case
     - engine
     - ngspice
   * - square, I2/I1 = 0.5, 1, 2, Vp = 50 mV
     - 17.639, 35.567, 53.495 mV
     - 17.631, 35.559, 53.487 mV
   * - square, I2/I1 = 0.5, 1, 2, Vp = 500 mV
     - 464.144, 482.072, 500.000 mV
     - 464.130, 482.058, 499.986 mV
   * - sine, I2/I1 = 0.5, 1, 2, Vp = 50 mV
     - 2.187, 20.115, 38.043 mV
     - 2.181, 20.109, 38.037 mV
   * - sine, I2/I1 = 0.5, 1, 2, Vp = 500 mV
     - 420.173, 438.101, 456.029 mV
     - 420.159, 438.088, 456.016 mV
   * - attack, sine 500 mV, t90 on the one-period mean
     - 10.507 us
     - 10.265 us
   * - droop after that burst, 10 us hold
     - 1.1417 %
     - 1.1417 %

The cases must agree within 2 mV and do so within 0.014 mV. t90 is held to
10 %, because the law averages over the carrier and fixes the attack only to
about one period (1 us of 10.5 us). Two deliberate test bugs in
``tests/faults`` are applied to a copy of the library. Taking ln 2 for 2 ln 2
moves the six square cases by -17.93 mV, and swapping the mirror ratio moves
the eight cases at I2/I1 = 0.5 and 2 by 35.86 mV, so the comparison fails
under each.

The points on the generated schematic (``tests/engine_schematic.test``) run
ampdet's xschem netlist at tt and 27 C, with NB from an ideal 50 nA source
into eight diode-connected fingers equal to M1's:

.. list-table::
   :header-rows: 1

   * - point
     - engine
     - ngspice
     - held to
   * - Vo at code 000 (I2/I1 = 6/8)
     - -9.620 mV
     - -9.573 mV
     - 1 mV
   * - Vo at code 111
     - 4.088 mV
     - 4.068 mV
     - 0.5 mV
   * - OUTP at zero input
     - 0.4874 V
     - 0.4874 V
     - 5 mV
   * - droop over 1 us from 397 mV, M1 at 53.02 nA
     - 2.332 %
     - 2.337 %
     - 5 %
   * - tau from a 1 mV step on IN
     - 3.798 us
     - 3.748 us
     - 5 %

A half-current bank finger would read 5.75 mV at code 111, which the 0.5 mV
tolerance rejects. The mirror spread was held against a Monte Carlo of 100
copies of ampdet at the tt code in one ngspice run with the kit's mismatch
cards and a fixed seed (engine-33). It gave 0.546 mV against the predicted
0.535 mV (held to 20 %, three times the 7 % scatter of a 100-sample
estimate) and a mean of 0.714 mV against the predicted systematic 0.71 mV.
All figures of this section are from ``make test`` on the commit that added
this note.

Not covered yet
---------------

- D1, I1 and C1 are not yet chosen by the transient search over the attack
  and droop benches. The engine gives the bounds that the search starts from.
- The held coefficients a and b are predicted only. The Monte Carlo trim
  compares them with a held code at one sample.
- The bias spread is the plan's figure. The engine does not yet read the
  simulated I1 of the ibias sizing.
- The diode mismatch is an assumption, which no simulation here can check.
