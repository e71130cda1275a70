Detector transients and the transfer row
========================================

The detector's transient figures (transfer, attack and droop) come from
command benches that run the extracted ampdet with ibias at each sign-off
corner, with the trim code held from the table. A 400 MHz burst costs about
1 ms of CPU per time step with ibias in place, and the kit diode's reading
moves with the step, so every bench is built on one method whose error is
shown: shooting to the steady state, two time steps with Richardson
extrapolation, and NB held by a source while the carrier runs. The figures
below come from a ``signoff run signoff/rxfe.toml`` of the present design
and from one ``make transfer-check`` run on it (47.6 minutes on eight cores,
most of it the plain transient).

Sources
-------

IN and REF are driven from ideal sources. With 50 Ohm in series, the kit
diode's internal node behind its series resistance stops every integration
setting tried within the first nanoseconds ("ampdet, the amplitude
detector", section Simulator setting). The 50 Ohm matters little
for the detector. The extracted IN carries about 16 fF (14.5 fF to VDD
through the deep n-well, 0.9 fF to OUTP, 0.4 fF to VSS and the diode's own
junction), so the source adds a time constant of 50 Ohm x 16 fF = 0.8 ps
against a 2.5 ns period. At 400 MHz that attenuates the carrier by
(omega tau)^2 / 2 = 2e-6, 1 uV at 500 mV. The diode's current, 0.4 uA at its
peak when settled, drops 20 uV in 50 Ohm. Both are far below the 1 mV to
which the figures are read.

Integration
-----------

The detector's decks set ``.option method=gear maxord=2 abstol=1e-3
reltol=1e-3`` after the sign-off header, which overrides the [spice] options
for that deck only. The kit card's junction charge steps where D1's forward
voltage crosses 0.1 V ("ampdet, the amplitude detector", section Simulator
setting), and only an abstol this large runs the hold through it
(``tests/bench_setting.test``). It also leaves the
truncation error of small capacitor currents unchecked, so it must not
reach the zero, trim or slicer benches through [spice]. The [spice] options
(``abstol=1e-4 reltol=1e-4``) remain for the zero and trim operating points,
under which the trim table was found.

Every setting tried converges at first order in the time step, because the
card's series resistance at 4 um^2 sits below the resolution of the node
behind it ("ampdet, the amplitude detector", section Extracted diodes). The benches therefore run each case at h and h/2, with h a 500th of
the carrier period (5 ps at 400 MHz, 2 ps at 1 GHz), and report
2 V(h/2) - V(h).

Shooting
--------

The settled state of a burst is found by shooting from the engine's
prediction. Each run starts with ``.ic`` on OUTP, lets two periods pass and
takes the mean of OUTP and Vo over each of the next eight whole periods. The
drift is the least-squares slope of those means. The period means follow a
straight line from the first period on, because OUTP moves by only 22 uV of
ripple per period, so eight periods read the drift to about 0.001 mV/us.

1. The first round runs two start values, the engine's reading and one a
   quarter of n VT below it, each at h and h/2 in one ngspice process
   (``alterparam`` and ``reset`` between runs). The drift and OUTP of each
   start are extrapolated in the step.
2. Near the settled value the drift follows fall x (exp((Vs - OUTP) / n VT)
   - 1), and the two points fix fall and Vs. Where they do not fit a positive
   fall, the line through them is taken.
3. Each later round runs the aimed value at h and h/2. A round whose
   extrapolated drift is within 0.02 mV/us ends the search. After three
   rounds the drift must be within 0.5 mV/us, or the bench fails. An
   unsettled value is never reported.
4. Vo is the extrapolated mean over the last round's window.

Every transfer, burst and hold run of the sign-off settled in two rounds,
except four square-burst amplitudes, which took three.

NB held during the carrier
--------------------------

ibias's nodes carry no signal during a burst but cost most of each time
step. The shooting and attack runs therefore drive NB from a source at
the value that the zero-input operating point of the full circuit gives at
the same corner and code. The same shooting runs with NB held and with ibias
in place (500 mV, h, ``make transfer-check``) moved the settled Vo by
+0.0028, -0.0002 and +0.0002 mV at tt, ss_cold and ff_hot, against the
0.1 mV allowed. The hold bench
keeps ibias in place, because the bias sets the droop.

Order and extrapolation
-----------------------

``make transfer-check`` settles 50 and 500 mV at each corner at h, h/2 and
h/4, each step by its own shooting with the drift aim tightened to
0.002 mV/us, and estimates the order from the ratio of successive
differences.

.. list-table::
   :header-rows: 1

   * - corner
     - Vp
     - Vo at h, h/2, h/4 (mV)
     - order
     - (h, h/2)
     - (h/2, h/4)
     - agree within 0.5 mV
   * - tt
     - 50 mV
     - 16.8745, 16.9619, 17.0053
     - 1.012
     - 17.0494
     - 17.0487
     - yes
   * - tt
     - 500 mV
     - 414.5548, 418.3614, 420.3975
     - 0.903
     - 422.1681
     - 422.4335
     - yes
   * - ss_cold
     - 50 mV
     - 19.8994, 20.0004, 20.0506
     - 1.010
     - 20.1014
     - 20.1007
     - yes
   * - ss_cold
     - 500 mV
     - 425.8565, 430.3349, 432.8637
     - 0.824
     - 434.8132
     - 435.3925
     - **no, 0.58 mV**
   * - ff_hot
     - 50 mV
     - 13.5142, 13.5839, 13.6183
     - 1.015
     - 13.6535
     - 13.6528
     - yes
   * - ff_hot
     - 500 mV
     - 404.9311, 407.6162, 409.0096
     - 0.946
     - 410.3014
     - 410.4030
     - yes

The order is first at 50 mV and a little below first at 500 mV, where D1
crosses the 0.1 V charge step in each period. The benches extrapolate at
first order, and ``tests/transfer.test`` (transfer-9) holds that order to
every order of ``tests/cases/transfer/orders.txt``, which the check wrote,
within 0.25. At ss_cold and 500 mV the two extrapolations differ by 0.58 mV,
past the 0.5 mV of the check. The bench's own reading there is 435.66 mV, and
an order of 0.82 would put the limit near 436.1 mV, so the transfer figure
carries about 0.5 mV of step error at that corner. The err_ratio of that
point is 2.47, far from 1, so the miss does not change the row, and it is
kept as a listed miss of the check.

The bench itself extrapolates the drift at fixed start values rather than
each step's settled value. At tt and 500 mV that reads 422.56 mV from
(h, h/2) and 422.55 mV from (h/2, h/4) (``tests/bench_step.test``). The
first burst bench, with the [spice] options at h alone, read 411.82 mV
there, and so t90 early.

Reference runs
--------------

The check also runs the 500 mV burst at tt from the zero-input state for
24 us at h/4 = 1.25 ps, NB held, with the same options, and takes the settled
value from the window means at 16, 20 and 24 us (419.9134, 420.2039 and
420.2997 mV) by Aitken's rule on the remaining tail: 420.3468 mV.

- Shooting at h/4 read 420.3975 mV, 0.05 mV from the plain transient at the
  same step. The shooting finds the steady state of the circuit.
- The bench's extrapolated 422.56 mV is 2.22 mV above the plain transient.
  That is the plain run's own step error at 1.25 ps, which the first-order
  series above puts at about 2 mV. The check's comparison of the
  extrapolated result with the plain transient within 1 mV therefore fails,
  and is kept as a listed miss with this reason. A plain transient within
  1 mV would need a step near 0.5 ps, two and a half times this run.

As a second simulation with other settings, ``tests/cases/transfer/second_reading.tcl``
runs the same shooting with a strict Newton (``reltol=1e-5 abstol=1e-14
vntol=1e-9``) and both diodes' series resistance raised a millionfold by
``altermod``. It read 422.4818 mV at 5 ps and 422.4822 mV at 2.5 ps, 0.08 mV
from the bench. Without the series resistance the reading no longer moves
with the step. At 1.25 ps the strict options stop with "timestep too small",
so they cannot serve the benches.

Attack and droop
----------------

The burst bench finds the settled 500 mV value by shooting, then runs the
carrier from the zero-input state at h and at h/2 until Vo passes 90 % of it
(``stop when``), and takes t90 where the extrapolated mean over the period
just past reaches 90 %. At tt ``make transfer-check`` gave:

.. list-table::
   :header-rows: 1

   * - waves
     - t90
   * - h alone
     - 1403.16 ns
   * - h/2 alone
     - 1360.15 ns
   * - (h, h/2), the bench
     - 1320.76 ns
   * - (h/2, h/4)
     - 1321.23 ns

The bench is within 0.04 % of the finer pair, against 5 % allowed. The step
h alone reads 6.2 % late, so the bench runs both steps.

The hold bench starts from the settled 500 mV value with ibias in place,
runs four carrier periods at h, and from their end state (``alterparam``
with the carrier off) holds for 1 us at a maximum step of 1 ns. Droop is the
fall of Vo from its mean over the last carrier period. At tt it read 2.0784 %
at 1 ns and 2.0784 % at the carrier's 5 ps, against 2 % of the figure
allowed.

The sign-off figures:

.. list-table::
   :header-rows: 1

   * - corner
     - burst.t90_ns
     - t90 at h alone
     - settled Vo
     - hold.droop_pct
     - fall in the hold
   * - tt
     - 1320.7
     - 1403.1
     - 422.56 mV
     - 2.079
     - 8.78 mV/us
   * - ss_cold
     - 1082.2
     - 1150.8
     - 435.66 mV
     - 1.211
     - 5.27 mV/us
   * - ff_hot
     - 1286.5
     - 1347.9
     - 410.46 mV
     - 3.463
     - 14.21 mV/us

Droop is met at every corner. Attack is not, by a factor of 11 to 13, as
finding R1 of "Design review" expects, and stays on the pending list. The
earlier burst bench read 1001, 679 and 1104 ns, because its 5 ps step put the
settled value 8 to 10 mV low.

The c1_quarter fault (``tests/faults/c1_quarter.patch``) draws C1's four MIM
units at half their side, a quarter of their area, in the layout only, so
the schematic, C2 and the trim table stay as they were. signoff rebuilds the
GDS, extracts it and reruns the hold bench. A ``signoff run
signoff/rxfe.toml --only faults`` of the present design read:

.. list-table::
   :header-rows: 1

   * - corner
     - hold.droop_pct, whole C1
     - with c1_quarter
     - against 5 %
   * - tt
     - 2.079
     - 7.886
     - fails by 2.886
   * - ss_cold
     - 1.211
     - 4.578
     - passes by 0.422
   * - ff_hot
     - 3.463
     - 13.151
     - fails by 8.151

The fault is caught, at tt and ff_hot. Droop grows by 3.79 to 3.80 at each
corner. From the drawn side ("ampdet, the amplitude detector", section First
sizes) and the kit's MIM figures ("Equation engine", section Capacitors), C1
falls to 1.450 pF at a side of 13.315 um, a ratio of 3.96. The same ratio of
droop needs about 0.09 pF of other capacitance on OUTP (D1, M1's drains and
the wiring), which the extracted wiring capacitance ("ampdet, the amplitude
detector", section Sign-off) allows.

Study, attempt 1
----------------

The transfer bench settles a 400 MHz sine of peak Vp (``SIGNOFF_VP``) and
prints err_ratio = abs(Vo - Vp) / (6 mV + 0.04 Vp). The engine's figure is
its quasi-static reading with I2 = I1 and the kit fit's n VT, which is also
the first start value.

.. list-table::
   :header-rows: 1

   * - Vp
     - tt Vo (engine)
     - tt err_ratio
     - ss_cold Vo (engine)
     - ss_cold err_ratio
     - ff_hot Vo (engine)
     - ff_hot err_ratio
   * - 50 mV
     - 17.05 (16.58)
     - 4.119
     - 20.10 (20.05)
     - 3.737
     - 13.65 (14.35)
     - 4.543
   * - 79 mV
     - 36.67 (36.34)
     - 4.621
     - 41.95 (42.05)
     - 4.044
     - 31.51 (32.33)
     - 5.185
   * - 126 mV
     - 74.53 (74.43)
     - 4.662
     - 82.04 (82.38)
     - 3.982
     - 67.36 (68.40)
     - 5.311
   * - 200 mV
     - 139.86 (140.14)
     - 4.296
     - 149.34 (150.08)
     - 3.619
     - 130.92 (132.32)
     - 4.935
   * - 316 mV
     - 247.33 (248.19)
     - 3.684
     - 258.63 (259.96)
     - 3.078
     - 236.77 (238.74)
     - 4.251
   * - 500 mV
     - 422.56 (424.34)
     - 2.978
     - 435.66 (437.89)
     - 2.475
     - 410.46 (413.33)
     - 3.444

The bench and the engine agree within 3 mV everywhere, and the law, not the
circuit, sets the error. With I2 = I1 a sine reads n VT ln I0(Vp / n VT),
which falls short of Vp by 33 mV at 50 mV and by 77 mV at 500 mV at tt. A
mirror ratio I2/I1 adds the constant n VT ln(I2/I1) to every reading, so a
trim code can only shift the whole curve. For err_ratio of at most 1 the
shift at each amplitude must lie within Vp - Vo plus or minus
(6 mV + 0.04 Vp):

.. list-table::
   :header-rows: 1

   * - corner
     - shift for 50 mV
     - shift for 500 mV
     - best single shift
     - its worst err_ratio
   * - tt
     - 25.0 to 41.0 mV
     - 51.4 to 103.4 mV
     - 43.7 mV
     - 1.34
   * - ss_cold
     - 21.9 to 37.9 mV
     - 38.3 to 90.3 mV
     - 38.2 mV
     - 1.03
   * - ff_hot
     - 28.3 to 44.3 mV
     - 63.5 to 115.5 mV
     - 49.2 mV
     - 1.61

The two ends need shifts that do not overlap at tt and ff_hot and miss by
0.4 mV at ss_cold, so no mirror ratio meets the row at every amplitude. The
shift that comes closest, about 44 mV at tt (I2/I1 = 3.7), would put the
zero-input output at 44 mV, while zero_input allows 3 mV. The trim code
nulls the zero-input output, which a production test can measure at DC, and
the transfer row stays pending with these figures. The shifts above were
computed from the sign-off figures of the table before, and agree with the
engine's ``transfer_best_any_ratio`` ("Equation engine", section Zero input
against transfer).

The stretch rows ran at tt. At 1 GHz (transfer_1g, h = 2 ps) the readings
agree with 400 MHz within 0.004 mV, from 17.05 mV at 50 mV to 422.56 mV at
500 mV, and err_ratio runs from 2.98 to 4.66. The 50 % square burst of
Eq. (1) of "A 1.5 V 2 GHz Low-Power Peak Detector" (transfer_sq, edges of
2 % of the period)
reads 33.78, 58.64, 102.75, 175.07, 289.49 and 482.25 mV, err_ratio 2.03,
2.22, 2.11, 1.78, 1.42 and 0.68. A square burst is met at 500 mV only, and a
single shift of about 19 mV would bring every amplitude to 0.40.

Cost
----

Each run of a detector bench in the sign-off took (eight cores, one thread a
run):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - each
     - total
   * - transfer
     - 18
     - 8 to 14 s
     - 153 s
   * - transfer_1g
     - 6
     - 8 to 9 s
     - 51 s
   * - transfer_sq
     - 6
     - 8 to 12 s
     - 61 s
   * - burst
     - 3
     - 113 to 135 s
     - 377 s
   * - hold
     - 3
     - 10 to 11 s
     - 32 s

That is 674 CPU-seconds, about 6 minutes on two CPUs. The attack runs at h/2
are half of it. Several amplitudes in one ngspice process would save only the
model load, about 0.4 s a run, because signoff starts each amplitude as a
run of its own.
