Trim
====

Each die nulls ampdet's zero-input output with the 3-bit code TD[2:0]. The
code switches bank fingers of 1, 2 and 4 unit widths into M2 beside its
fixed base, so it sets I2/I1 and with it Vo = n VT ln(I2/I1) at zero input.
The code is found once at 27 C and 1.8 V and then held at every corner, as
production would do it. sartrim finds it by simulating the extracted cells,
never from the equations.

Held residual
-------------

In weak inversion the mirror mismatch puts a term m on Vo that barely moves
with temperature, while the code corrects in proportion to T. A residual e
at 27 C is therefore held as a e + b m at a corner. The engine computes a
and b from the corner's temperature and the mirror's fitted slope factors
("Equation engine", section Mismatch and the trim budget), and ``sartrim
engine`` prints them with each corner's budget:

.. list-table::
   :header-rows: 1

   * - corner
     - a
     - b
   * - tt
     - 1.00
     - 0.00
   * - ss_cold
     - 0.78
     - +0.21
   * - ff_hot
     - 1.19
     - -0.19

The held residual budget of a bank is the worst corner of a LSB/2 + abs(b)
abs(m)max. LSB is the widest step at 27 C, with the corner's process, that
an untrimmed output within 4 sigma of its nominal die can fall into, and
abs(m)max is the bound on the mirror term that all 40 samples of the
zero_input row stay inside with 90 % probability. The engine takes the
mirror's sigma from the kit's Pelgrom coefficient with each finger weighted
by its current ("Equation engine", section Mismatch and the trim budget).

Bank sizing
-----------

``sartrim sizes`` takes the fewest M1 fingers, in pairs, whose budget is at
most half of the 3 mV limit and whose codes null every untrimmed output
within 4 sigma of the nominal die at each corner's process. Sigma there
includes the assumed diode mismatch, which the kit's diode model does not
carry and which the code trims out like e. The other half of the limit is
left for what the budget leaves out:

- the nominal die's own drift with temperature beyond a e, +0.17 mV at
  ss_cold and -0.13 mV at ff_hot with the nominal codes ("ampdet, the
  amplitude detector", sections Trim table and Zero input);
- the bank fingers' own mismatch on a step;
- samples beyond the 90 % bound.

What the budget bounds
~~~~~~~~~~~~~~~~~~~~~~

The budget bounds the held residual of a die whose steps are nominal and
whose mirror term stays within abs(m)max, which is 3.01 sigma of that term.
It does not bound every sample. The bank fingers' own mismatch makes one
die's steps unequal, so its residual e at 27 C can pass LSB/2. A unit
finger's threshold sigma of 2.07 mV moves its current by about 5 %, and the
step from code 3 to 4, where seven fingers switch, has the largest sigma of
the bank. ``sartrim engine`` therefore prints a held residual bound beside
the budget, a (LSB + 3.01 sigma_step)/2 + abs(b) abs(m)max, with sigma_step
the largest step sigma inside the 4 sigma cover and the same 40-sample
bound as the mirror term. The sizing keeps the budget, so the sizes do not
move. ``sartrim engine spec/rxfe.tcl`` gives:

.. list-table::
   :header-rows: 1

   * - corner
     - sigma_step
     - budget
     - bound
   * - tt
     - 0.206 mV
     - 0.76 mV
     - 1.07 mV
   * - ss_cold
     - 0.195 mV
     - 0.85 mV
     - 1.08 mV
   * - ff_hot
     - 0.217 mV
     - 1.29 mV
     - 1.68 mV

At ff_hot the bound is above the half limit that the sizing holds the budget
to, and within the 3 mV of the row. Neither figure holds the nominal die's
own drift (rest), which the held-drift decks measure (section Held drift).
engine-37 holds the step sigmas against a closed form that counts the
switched fingers alone, and engine-38 the bound against the budget.

Sample 42420074 is the case that the budget misses. A draw of 300 samples
(``./sartrim trim signoff/rxfe.toml --seed 4242 --samples 300`` and the zero
bench at the same seed) held every sample inside
3 mV, and this one (sample 74 of ``--seed 4242``) read -1.36 mV at ff_hot
with code 3, 0.07 mV past the budget. We ran it again alone: the trim bench
through ``signoff sim ... trim --corner ff_hot --samples 74 --seed 4242``,
the zero bench with a table of its row, and the held-drift decks of the
sample and its nominal twin. They gave:

.. list-table::
   :header-rows: 1

   * - term at ff_hot
     - mV
   * - e at 27 C
     - -0.88
   * - m at 27 C
     - +1.15
   * - a e (a = 1.193)
     - -1.04
   * - b m (b = -0.188)
     - -0.22
   * - rest
     - -0.10
   * - a e + b m + rest
     - -1.36
   * - held (zero bench)
     - -1.36

Its step from code 3 to 4 is 1.96 mV at 27 C against 1.62 mV on its
nominal twin, +1.5 sigma, so abs(e) passes LSB/2 (0.86 mV) by 0.02 mV.
The larger part of the excess is rest, and all three terms have the same
sign. The bound covers a e + b m and the held value (1.36 against 1.68 mV),
and rest stays outside both. The sample's figures are kept in
``tests/cases/budget/sample_42420074.tcl``, and engine-39 holds them
against the budget and the bound.

M2's base is M1 less the mid code's four unit fingers, each counted at the
share of a wide finger's current that the kit fit gives it ("Equation
engine", section Kit fit), so the mid code gives I2 = I1 within one base
finger.

The search, from ``sartrim sizes`` with its share lowered so that every
count is listed (tt's range shown; ss and ff are alike):

.. list-table::
   :header-rows: 1

   * - M1 fingers
     - budget, worst corner
     - shift that some code nulls, tt
     - 4 sigma
   * - 4
     - 2.97 mV
     - -9.70 to 25.24 mV
     - 3.15 mV
   * - 6
     - 2.00 mV
     - -6.63 to 14.87 mV
     - 2.67 mV
   * - 8
     - 1.52 mV
     - -5.05 to 10.59 mV
     - 2.39 mV
   * - 10
     - 1.29 mV
     - -4.09 to 8.23 mV
     - 2.20 mV
   * - 12
     - 1.09 mV
     - -3.46 to 6.75 mV
     - 2.06 mV

Ten fingers is the first count within 1.5 mV, so M1 has 10 fingers of 2 um
and M2's base 8. Every count from 4 fingers up covers its 4 sigma range, so
the budget alone decides. A finer bank would weaken the m2_short_finger
fault further, whose shift is one base finger, so the rule stops at the
first count that fits.

With 10 fingers ``sartrim engine`` prints the widest steps at 27 C (LSB) as
1.53, 1.43 and 1.71 mV at the tt, ss and ff processes and abs(m)max as
1.45 mV. The budget is 0.76 mV at tt and 0.85 mV at ss_cold, so ff_hot is
the worst corner of the table above.

At tt and 27 C ``sartrim sizes`` predicts a step of 1.46 mV at the mid code
and codes that read -7.46 to +3.32 mV, and ``sartrim engine`` puts the mid
code's untrimmed output at -0.88 mV. The search would hold code 5. A base
finger is two unit widths, so the m2_short_finger fault moves Vo by
-3.46 mV at 27 C with that code, 2.4 steps.

The first version of this rule took the step at tt's mid code for every
corner and chose 8 fingers. With each process's own widest step, 8 fingers
exceed 1.5 mV (table above), so M1 has 10 ("Design review", finding T1).
ibias follows, because MB's finger count comes from M1's finger current
("ibias, the bias cell", section Sizes).

Trim table
----------

``make trim`` runs the trim bench through ``signoff sim signoff/rxfe.toml
trim`` twice, once without mismatch and once with ``--samples 40`` at the
three corners. Each run is one ngspice process at 27 C and 1.8 V with the
corner's process and passives, which reads the eight codes with ``alter``
between operating points, so the sample's draw stays the same. The samples
are the ones that ``signoff run`` draws for the zero_input row. The rows
are written to ``build/trim/rxfe_codes.csv`` in corner order, nominal first
and then by sample, and the committed ``trim/rxfe_codes.csv`` must equal it.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - cell
     - the cell whose code the row holds (ampdet's TD)
   * - process, passives
     - the corner's process and its resistor and capacitor corner
   * - sample
     - ``nominal``, or the sample's SIGNOFF_SEED
   * - seed
     - the draw that the search's model header set (MC_MM_SWITCH=1 with its ``.option seed``), or ``none``
   * - code, vo_mv
     - the code of least abs(Vo) and that Vo at 27 C

The table has one owner, the trim module, and holds the rows of every cell
that has a trim search, cell by cell. The zero and burst benches look up
their cell, process, passives and sample and check that the row's seed is
the one that their own header draws. A missing
row (every sample of a ``signoff run --seed N`` draw, for example), a row
found under another seed, a second row for one key or a garbled row stops
the bench with an error that names the key. ``make trim`` itself stops when
a run fails, when a corner lacks its nominal row or one of the first
corner's samples, or when a corner holds more samples than were asked for.

The trim and the sign-off see the same draw. ``tests/trim.test`` (trim-5)
runs the zero bench through ``signoff sim`` at tt for samples 1 and 2 and
reads 0.14 and -0.63 mV, as the search did at the same codes (within
0.001 mV). The held-drift decks below build their own model header
with the same seed, and every one of the 40 samples at ss and ff read its
27 C output within 0.05 mV of the table (the study stops otherwise). Note
that the draw follows the order of the devices in the netlist, so a layout
change that reorders them moves every sample at the same seed. Only
signoff's rebuilt check, after ``make trim``, catches a table of another
layout ("Design review", finding T4).

Other draws
~~~~~~~~~~~

signoff takes the N of ``--seed N`` modulo 100000 and draws the samples
(N mod 100000) x 10000 + 1 and on, which the committed table does not hold.
Such a draw is trimmed into a table of its own and named for the benches:

::

    ./sartrim trim signoff/rxfe.toml --seed 3 --table build/seed3/rxfe_codes.csv
    signoff run signoff/rxfe.toml --seed 3 -D codes=build/seed3/rxfe_codes.csv

This was run once with ``--samples 2`` and ``signoff sim ... zero --corner
tt,ff_hot``: the table held samples 30001 and 30002 at each process, and
zero_input read -0.630 to +0.793 mV with them.

Spread
------

The 40 samples at each corner, from ``make trim`` and ``signoff run
signoff/rxfe.toml`` on the extracted cells of the present design. Before trim is
each sample's Vo at 27 C with the code that the nominal row of its process
holds, as a die without its own trim would read. After trim is the table's
Vo at 27 C. Held is the zero_input row's figure at the corner's temperature
and supply.

.. list-table::
   :header-rows: 1

   * - corner
     - before trim, mean and sigma
     - before trim, range
     - after trim, range
     - held, mean and sigma
     - held, worst
   * - tt
     - +0.62, 0.40 mV
     - -0.23 to +1.45 mV
     - -0.71 to +0.70 mV
     - -0.01, 0.47 mV
     - -0.72 mV (sample 29)
   * - ss_cold
     - +0.07, 0.40 mV
     - -0.81 to +0.88 mV
     - -0.61 to +0.67 mV
     - +0.23, 0.35 mV
     - +0.83 mV (sample 20)
   * - ff_hot
     - -0.37, 0.39 mV
     - -1.24 to +0.38 mV
     - -0.71 to +0.78 mV
     - -0.26, 0.51 mV
     - -0.92 mV (sample 40)

The zero_input row is met at every corner, with no sample outside 0.92 mV
against the 3 mV limit. The worst held residual is -0.92 mV at ff_hot,
inside the held residual budget (section Bank sizing). Note that the trim
does not narrow the spread much. The mirror's sigma of about 0.4 mV is below
the step, so the code mostly removes the systematic offset of each process,
and the residual after trim spreads over about one step.

Held drift
----------

``tests/cases/trim/held_drift.tcl`` runs each sample at ss_cold and ff_hot
with its held code, and its nominal twin at the same code and at the next
code, at 27 C and at the corner. m is the sample's 27 C output less the
twin's, because the kit's diodes carry no mismatch. The engine's prediction
is a e + b m plus the twin's own drift beyond a times its 27 C output
(temperature terms that the formula does not model). Over the 40 samples
the prediction is within 0.017 mV at ss_cold and 0.011 mV at ff_hot. Sample
30 has the largest mirror term:

.. list-table::
   :header-rows: 1

   * - corner
     - e
     - m
     - held
     - a e + b m
     - a e - b m
   * - ss_cold
     - +0.42 mV
     - -0.92 mV
     - +0.33 mV
     - +0.33 mV
     - +0.71 mV
   * - ff_hot
     - +0.36 mV
     - -0.79 mV
     - +0.42 mV
     - +0.42 mV
     - +0.13 mV

Taking out the twin's drift leaves a + b under test. a alone is the code
step at the corner over the step at 27 C, measured on the twin between the
held code and the next: 0.796 against 0.777 at ss_cold and 1.177 against
1.193 at ff_hot, over every sample. ``tests/trim.test`` holds sample 30 to
the prediction within 0.05 mV and requires the swapped sign to miss by more
than 0.2 mV (trim-6, which it does by 0.30 to 0.38 mV), and holds the step
ratio to a within 4 % (trim-8), where a = 1 would miss by 19 to 28 %.

Faults
------

Both faults are planted in the layout by a patch and run with the committed
table, whose codes are then stale. That stands for a design change without
a new trim. The m2_short_finger patch draws the first M2 base finger as a
dummy, so the schematic, the sizes and the table stay as they were and only
the layout is short. signoff runs each fault on zero_input_nominal
(``signoff run signoff/rxfe.toml``):

.. list-table::
   :header-rows: 1

   * - fault
     - tt
     - ss_cold
     - ff_hot
   * - m2_short_finger, the first M2 base finger drawn as a dummy
     - -2.865 mV
     - -2.513 mV
     - -4.855 mV
   * - d2_open, D2's cathode strap left out
     - +487.4 mV
     - +360.2 mV
     - +616.3 mV

The m2_short_finger figures are within 0.03 mV of the engine's held
prediction ("Equation engine", section Predicted figures). d2_open trips
the 3 mV row at every corner. m2_short_finger trips it at ff_hot only, by
1.86 mV, which is enough for signoff, since a fault is caught when any
corner fails. At tt and ss_cold the nominal residual is positive and the
fault pulls the other way, so a shift of 3.4 to 3.5 mV ends inside the
window. The 8-finger bank of the first rule tripped at every corner
(-3.636, -3.196 and -6.182 mV), but the design is not made coarser for the
fault ("Design review", finding T5).

More samples
------------

``make mc N=300`` runs the same trim for N samples at each corner into
``build/mc/rxfe_codes.csv``, then the zero bench on those samples with that
table (``signoff sim ... zero -D codes=...``), and prints each sample as its
run ends. It writes ``build/mc/summary.txt`` and a histogram of the held Vo
of each corner in 0.25 mV bins, ``build/mc/zero_hist.svg``. It is not part
of CI.

One run with N = 300 (seeds 1 to 300 in every header, 132 s on six cores):

.. list-table::
   :header-rows: 1

   * - corner
     - held mean
     - held sigma
     - worst
     - outside 3 mV
   * - tt
     - +0.054 mV
     - 0.431 mV
     - +0.757 mV (sample 66)
     - 0
   * - ss_cold
     - +0.170 mV
     - 0.328 mV
     - +0.867 mV (sample 140)
     - 0
   * - ff_hot
     - -0.204 mV
     - 0.550 mV
     - -1.016 mV (sample 164)
     - 0

At 27 C the 300 samples read 0.543, -0.013 and -0.433 mV on average with the
nominal row's code of each process (sigma 0.46 to 0.47 mV), and 0.054,
0.003 and -0.064 mV with their own codes. The worst held residual over 300
samples, -1.016 mV at ff_hot, is still inside the held residual budget.

The residuals at 27 C show the bank fingers' own mismatch, which the budget
leaves out. Half the widest predicted step is 0.764, 0.714 and 0.855 mV at
the tt, ss and ff processes. The 40 committed samples stay inside it, while
of the 300 two ss samples pass it (171 at +0.727 mV and 214 at -0.725 mV).
This is part of what the other half of the limit is kept for.
