Equation engine
===============

The engine predicts every detector figure that sizing needs, from the law of
the detector with the kit's own diode and mirror, before any bench runs. The
law, the kit fit and the capacitor figures are in ``lib/sartrim/engine.tcl``,
and ampdet's own predictions and trim budget in its cell file
``lib/sartrim/cells/ampdet.tcl``. ``sartrim engine spec/rxfe.tcl`` (or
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
(4 um^2, 8 um perimeter) from 0.1 to 1.3 V at the corner's temperature. It reads
the device's own current (``@d...[id]``), because the card's series resistance
quantises a source's branch current in the nA range ("ampdet, the amplitude
detector", section Extracted diodes). Is and n come from a least-squares line
of ln I against V from 1 nA to 10 uA. The same deck sweeps the gate of one
wide mirror finger (W = 2 um) and one bank finger (W = 1 um), both L = 4 um at
0.5 V drain, at the corner's temperature and again at 27 C, and sweeps the
wide finger's drain from 0.2 to 1.4 V at 17 gate voltages.

A bench can run at any corner that signoff names, such as a crossing of
``signoff/crossings.toml``. It takes the fit of a sign-off corner from
``build/kit``, and runs the same deck for any other corner (or for a
sign-off corner whose cached fit is out of date) in its own run folder, so
that parallel runs never share a fit folder. ``signoff sim signoff/crossings.toml burst
--corner ff_hot_low_vdd --samples 0`` (ff, 85 C, 1.71 V, low passives) ran
through with code 4 and read a settled 500 mV value of 410.5 mV and t90 of
1447 ns, where the bench had stopped before with "no kit fit of corner". I1 at a sign-off corner is the
topology's 50 nA times its bias spread, which sized the cell; at any other
corner it is the current that the drawn ibias gives M1 there. The two can
differ at one corner (77.5 nA and 72.6 nA at ff_hot's values, cells-11), so
a figure at a crossing next to a sign-off figure is read with that in mind
("ibias, the bias cell", section Sizes).

The kit's diode card has no process dependence in its IV parameters, so n is
the card's 1.2928 at every corner and only VT moves. The mirror's slope
factor and the bank finger's share are read at M1's finger current with the
corner's bias. Results
of ``make engine`` (``build/engine/ampdet.txt``):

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
     - 1.571
     - 0.435
   * - ss_cold, -40 C
     - 1.2928
     - 6.64e-19 A
     - 25.97 mV
     - 25.99, 25.98 mV
     - 1.582
     - 0.415
   * - ff_hot, 85 C
     - 1.2925
     - 4.88e-12 A
     - 39.89 mV
     - 39.71, 39.91 mV
     - 1.582
     - 0.462

The slopes at 1 nA and at 1 mA agree within 0.5 % at every corner (engine-16
holds them to 1 %). Is at tt is within 5 % of the card's js A + jsw P moved
from its tref of 30 C (engine-17).

Two results of the fit shape the sizes. A 1 um bank finger carries well
under half of a 2 um finger's current (table above), so a bank counted in
unit widths would have a finer step than its widths suggest and a mid code
off zero. The bank sizing of "Trim" counts the mid code's fingers by the
fitted share. M1's output conductance at L = 4 um adds about 6 % to I1 when
OUTP sits 0.4 V above its zero-input level, which is where M1 works while
Vo is held. The engine therefore takes M1's current from the drain sweep at
the lifted OUTP (``sink_current``) for droop, tau and the reading during a
burst, and C1 is sized with it. Note that the reference of the mirror sets
I1 with its drain at its gate, on NB.

Capacitors
----------

The MIM figures come from the kit's parameter files, which the engine reads:
2.00 fF/um^2 with 0.15 um added to each side at nominal passives, 1.78
fF/um^2 and 0.055 um at low, 2.23 fF/um^2 and 0.245 um at high. C1 is sized
from these figures for its droop target at ff_hot with low passives, with
M1's current at the lifted OUTP. The target, the current and the resulting
units are given in "ampdet, the amplitude detector", section First sizes.

Predicted figures
-----------------

From ``make engine`` on the present sizes, with the bias spread that C1 is
sized with ("ampdet, the amplitude detector", section First sizes). The
nominal codes and the held zero-input values that the benches measured are
compared with these figures in "ampdet, the amplitude detector", section
Benches, and the fault's figures in "Trim", section Faults. The trim code
is the one that the nominal search would find at 27 C with the corner's
process, held at the corner's temperature.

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
   * - C1 at the corner's passives
     - as sized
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
on C1 or I1. The engine's product at each corner is in the table of section
Predicted figures, against the 5 ns that the two limits allow
(100 ns x 5 %). No choice of C1, I1 or diode area moves the quasi-static
product. Only the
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
weights its shift, so at the tt code the mirror's threshold mismatch is
0.59 mV (1 sigma), and its share of Vo is m = (n_d / n_m) dVt.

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

A code held from 27 C leaves Vo = a e + b m at a corner, with a residual e and
the mirror term m at 27 C. Here a = T / 300.15 K, because the code and the
diodes correct in proportion to T, and b = n_m(27 C) / n_m(T) - a, because the
threshold term follows only the mirror's slope factor. The budget is a LSB/2 +
abs(b) abs(m)max at the worst corner, with abs(m)max the 40-sample bound of
the table above taken on the mirror term alone and LSB the widest step at 27 C
that the corner's process can hold a die on. engine-26 holds the budget at a
case just past 3 mV, and the worst corner is picked with the corners in either
order. "Trim" gives a, b and the budget of each corner (sections Held residual
and Bank sizing) and sizes the bank from it, and the trim range that the
sigmas above ask for is in its section Bank sizing. The budget leaves out the bank fingers'
own mismatch. The engine adds it in a held residual bound, with the sigma
of each step from the switched fingers' Pelgrom sigma, which does not enter
the sizing ("Trim", section What the budget bounds).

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
into diode-connected fingers equal to M1's, one for each M1 finger:

.. list-table::
   :header-rows: 1

   * - point
     - engine
     - ngspice
     - held to
   * - Vo at code 000 (I2/I1 = 8/10)
     - -7.462 mV
     - -7.425 mV
     - 1 mV
   * - Vo at code 111
     - 3.323 mV
     - 3.306 mV
     - 0.5 mV
   * - OUTP at zero input
     - 0.4874 V
     - 0.4874 V
     - 5 mV
   * - droop over 1 us from 397.2 mV
     - 2.330 % (M1 at 53.11 nA)
     - 2.337 % (M1 at 53.15 nA)
     - 5 %
   * - tau from a 1 mV step on IN
     - 3.801 us
     - 3.752 us
     - 5 %

A bank finger counted at half a wide finger's current would miss the 0.5 mV
tolerance at code 111. The droop formula at M1's simulated current reads
2.332 %, which engine_schematic-2 holds to the simulation within 3 %. The
mirror spread is held against a Monte Carlo of 100 copies of ampdet at the
tt code in one ngspice run with the kit's mismatch cards and a fixed seed
(engine-33). It gave 0.480 mV against the predicted 0.482 mV (held to 20 %,
three times the 7 % scatter of a 100-sample estimate) and a mean of
0.600 mV. The schematic points and the Monte Carlo are the lines that
``make test`` prints for engine_schematic-1 to engine_schematic-3 and
engine-33, and the ideal-diode figures come from the decks of
``tests/engine_cases.test``.

Not covered yet
---------------

- D1, I1 and C1 are not yet chosen by the transient search over the attack
  and droop benches. The engine gives the bounds that the search starts from.
- The engine takes the bias spread of the topology and does not yet read
  the simulated I1 of ibias ("ibias, the bias cell", section Sizes).
- The diode mismatch is an assumption, which no simulation here can check.
