ampdet, the amplitude detector
==============================

ampdet is the detector of Fig. 1 of "A 1.5 V 2 GHz Low-Power Peak Detector"
(Section II), built with SKY130 devices. D1 rectifies the burst on IN onto
OUTP, and D2 carries the same VCM from REF onto OUTN without signal. The
mirror M1 sinks I1 from OUTP and M2 sinks I2 from OUTN, both from the gate
line NB that ibias drives. C1 and C2 hold the two outputs against VSS.
The reading is Vo = V(OUTP) - V(OUTN), and with equal currents it is zero
without signal. A 3-bit finger bank beside M2's base, switched by TD[2:0],
nulls the zero-input output of each die.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IN
     - input
     - RF input at VCM = 1.0 V, anode of D1
   * - REF
     - input
     - VCM reference without signal, anode of D2
   * - OUTP, OUTN
     - output
     - detector outputs, held by C1 and C2 (high impedance)
   * - NB
     - input
     - mirror gate line from ibias
   * - TD[2:0]
     - input
     - trim code, static, rail to rail
   * - VDD, VSS
     - supply
     - 1.8 V, ties the deep n-wells and the n-well rings; ground and substrate ring

First sizes
-----------

Every size comes from ``sartrim sizes spec/rxfe.tcl ampdet``, which reads
the specification and ``topology/ampdet.tcl`` and writes
``build/sizes/ampdet.tcl``. The diode law, the mirror's finger currents and
output conductance and the MIM figures come from the kit fit and the kit's
files ("Equation engine", sections Kit fit and Capacitors). C1 is sized with
the bias spread of the topology, 0.63 and 1.55 times the tt current at
ss_cold and ff_hot. The drawn ibias spreads less ("ibias, the bias cell",
section Sizes), so the sizing is conservative for droop, and the benches
below run with the real bias.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - rule
   * - D1, D2
     - 2 x 2 um (4 um^2) pw2nd_05v5, each in its own isolated p-well
     - the diode area of the topology
   * - C1, C2
     - four MIM units of 26.63 x 26.63 um each, 5.737 pF
     - droop at ff_hot at 4 %, against the 5 % limit, with M1 at 83.4 nA (1.55 x 50 nA and its output conductance at the held OUTP), low passives and Vo = 411.6 mV for a 500 mV sine
   * - M1
     - 10 fingers, W = 2 um, L = 4 um
     - the fewest fingers, in pairs, whose held residual budget is within half the zero-input limit ("Trim", section Bank sizing)
   * - M2 base
     - 8 fingers, W = 2 um, L = 4 um
     - M1 less the mid code's four unit fingers counted by their fitted current ("Equation engine", section Kit fit), so the mid code 4 gives I2 = I1 within one base finger
   * - trim bank
     - 1, 2 and 4 fingers, W = 1 um, L = 4 um, for TD[0], TD[1] and TD[2]
     - a unit finger is half a base finger's width, and the step it gives is in "Trim", section Bank sizing
   * - dummies
     - one finger of W = 2 um at each end of the mirror row, all terminals on VSS
     -
   * - gate switches
     - per bit a pass nfet NB to the bank gate, a pull-down nfet, and an inverter (nfet 0.42/0.15, pfet 0.84/0.15)
     - a code bit high connects its group to NB, low grounds its gates

M1's fingers are taken in pairs, so that M1 and M2's base stay even and the
common-centroid row needs only the single TD[0] finger at its centre. The
predicted output of each code and the step are given in "Trim", section Bank
sizing, and "Equation engine", section Checks against ngspice, holds the
codes 000 and 111 against ngspice on this schematic.

Schematic
---------

``sartrim schematic ampdet`` writes ``xschem/ampdet.sch`` and
``xschem/ampdet.sym`` from the sizes, each finger as its own instance of the
kit's xschem symbols, so no subcircuit of ours carries ``m=``. xschem
netlists it with the kit's xschemrc (``-n -s -q -x``, with ``top_is_subckt``
and ``lvs_netlist`` set) into ``build/xschem/ampdet.spice``, the schematic
that signoff compares the layout with. The diode instance carries
``area=4.0000 perim=8.0000``, in um^2 and um under the kit's ``scale`` option.
The kit symbol's default of ``area=1e12`` would make the diode 1e12 times too
large. The committed views are compared with the ones just built, by the
schematic tests and by signoff's rebuilt check.

Layout
------

``sartrim layout ampdet`` runs Magic without a display on ``layout/build.tcl``,
which reads the sizes dict and calls the drawing procedures of
``layout/ampdet.tcl``. Devices, wells, taps and wiring are painted. It writes
``build/gds/ampdet.gds`` and the LEF, which Magic's ``lef write`` makes and
which is committed as ``lef/ampdet.lef``. The cell is 151.02 x 72.56 um,
the size that the LEF records.

- The mirror is one row, with a dummy at each end. Its order is built from
  the finger counts, common-centroid about the row's centre, and with the
  sizes above reads
  D M1 M2 B2 M1 M2 M1 B1 M2 M1 B2 M2 M1 B0 M1 M2 B2 M1 M2 B1 M1 M2 M1 B2 M2 M1 D
  (B0 to B2 are the bank groups of TD[0] to TD[2]). Where several groups
  have an odd count, their odd fingers share the centre, which is then only
  nearly symmetric.
- The gate switches and inverters stand at the end of the same row, the
  pfets in one n-well tapped to VDD, and a p-tap strip on VSS runs under the
  nfets. Gates rise on poly to metal2 rails above the row (NB, G0 to G2,
  TD[2:0] and their complements), and sources and drains drop to metal2 rails
  below it.
- C1 and C2 are eight equal MIM units in two rows of four, in the column
  order C1 C2 C2 C1, on one metal3 bottom plate on VSS, with the top plates of
  each capacitor joined on metal4.
- D1 and D2 sit side by side, each in its own isolated p-well with a p-tap
  ring that is its anode, inside a deep n-well with an n-well ring and n-taps
  on VDD. A p+ ring on VSS encloses both wells, with a bar between them. The
  two rings form the guard ring that ``./sartrim rings ampdet`` checks ("Guard
  rings of the pw2nd diodes"). IN and REF leave through the bottom edge.
- Every port is labelled on metal in the top cell and made a Magic port, so
  that the LEF carries ten pins.

Note that the deep n-well must stay on VDD. IN swings from 0.45 to 1.55 V,
so the isolated p-well is reverse biased to the deep n-well only while VDD is
up, and IN must not be driven before VDD.

Extracted diodes
----------------

Magic must extract each diode as ``sky130_fd_pr__diode_pw2nd_05v5`` with
its anode on the isolated well. The check runs as

::

    make views
    signoff extract signoff/rxfe.toml ampdet
    ./sartrim diodes ampdet

On the layout of the sizes above the extraction
(``build/extracted/ampdet.spice``) holds the lines below. The instance
numbers change from one layout to the next.

::

    X20 IN OUTP sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
    X18 REF OUTN sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4

The anodes are IN and REF, the nets of the two p-well tap rings. An anode in
the substrate would have come out on VSS. ``sartrim diodes`` pairs each
schematic diode with the extracted diode on the same two nets and runs both
in one ngspice deck (tt, 27 C) at 0.5 V forward, reading each device's own
current. In the build of the present design ``./sartrim diodes ampdet``
gave:

.. list-table::
   :header-rows: 1

   * - schematic
     - extracted
     - anode
     - cathode
     - current, schematic
     - current, extracted
     - difference
   * - XD1
     - X20
     - IN
     - OUTP
     - 34.581 nA
     - 34.581 nA
     - 0.0000 %
   * - XD2
     - X18
     - REF
     - OUTN
     - 34.581 nA
     - 34.581 nA
     - 0.0000 %

The limit is 1 %. A diode written with the xschem template's
``area=1e12`` or with Magic's plain ``ext2spice`` output (``area=4e+12``,
which a quick extraction of a painted test cell gave) carried 24.8 kA in
ngspice at 0.5 V instead of 34.6 nA, and the tests in ``tests/diodes.test`` hold the check
against such a netlist, against diodes just past 1 % in either diode, and
against a hand calculation of the schematic diode's current from the model
card (35.8 nA, within 10 %).

Note that the branch current of a voltage source that feeds a kit diode is
useless in the nA range. The card puts 981 pOhm um^2 over the area in series
with the junction, 0.245 nOhm at 4 um^2, and the source's branch is the
difference of V/R and V'/R across it, two numbers of about 2e9 A at 0.5 V. A
double holds them to one unit in the last place, so the branch moves in
whole steps of that unit. At 4 um^2 the steps were 2^-22 A (0.24 uA) below
0.527 V and 2^-21 A (0.48 uA) above, and in a DC sweep the branch read 0 at
0.5 V and 0.48 uA at 0.6 V, where the device reported 34.6 nA and 0.69 uA.
At 593 um^2 (1.65 pOhm) the steps were 31 and 61 uA, and with the resistance
raised a millionfold by ``altermod`` the branch read what the device did. The
device's own current is computed from the junction voltage, which a double
holds to about 1e-16 V, a relative error of 3e-15 on the exponential. So the
check reads the current of the diode device itself
(``@d.<instance>.dsky130_fd_pr__diode_pw2nd_05v5[id]``).
``tests/cases/diodes/branch_and_device.spice`` reads one 4 um^2 diode both
ways, and ``tests/diode_law.test`` holds the device current to the kit fit's
law within 5 % at 1 nA, 100 nA and 10 uA (it agreed within 0.02 %) and shows
the branch reading 0 at the 1 nA point. In a transient the device's current
also carries the junction's capacitive current.

Benches
-------

The detector's rows are measured by command benches of signoff: ``trim``,
``zero``, ``burst``, ``hold``, ``transfer`` and the stretch benches
``transfer_1g`` and ``transfer_sq``. signoff runs ``./sartrim bench NAME``
once for each corner (and sample, and amplitude), with the corner's model
header and the extracted netlists of ampdet and ibias. sartrim writes each
ngspice deck into the run's folder, runs it on one thread, and prints the
figures as ``name = value``. Any ngspice error, a missing or garbled value,
or a measure that cannot be taken stops the bench with an error. The
operating points drive NB from the ibias netlist at the same corner, with IU
sinking into 0.9 V, and hold REF at VCM = 1.0 V. IN and REF come from ideal
sources ("Detector transients and the transfer row", section Sources).

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - trim
     - at 27 C and 1.8 V with the corner's process and passives, an operating point at each of the eight TD codes in one ngspice process (``alter`` between them)
     - code and vo_mv of the least abs(Vo), and one row of the trim table
   * - zero
     - operating point at zero input, at the corner's temperature and supply, with the code held from the trim table
     - zero.vo_mv, the code
   * - transfer
     - the settled Vo of a 400 MHz sine of peak SIGNOFF_VP, by shooting
     - transfer.err_ratio, transfer.vo_mv, the engine's reading, the last drift
   * - burst
     - the settled 500 mV value by shooting, then the attack from the zero-input state
     - burst.t90_ns, the settled Vo
   * - hold
     - from the settled 500 mV value, four carrier periods and 1 us of hold with ibias in place
     - hold.droop_pct, the held Vo and the fall in the hold

"Detector transients and the transfer row" describes the transient method
and holds the transient figures.

Trim table
~~~~~~~~~~

``make trim`` runs the trim bench through ``signoff sim``, once without
mismatch and once for the 40 samples of the zero_input row at each corner,
so the trim sees the same models, draws and extracted cells as the
sign-off. It writes ``build/trim/rxfe_codes.csv``, which the committed
``trim/rxfe_codes.csv`` must equal (signoff's rebuilt check), and ``make
update-trim`` copies it after a design change. "Trim" describes the table
and its samples. The committed nominal rows:

.. list-table::
   :header-rows: 1

   * - process
     - passives
     - sample
     - code
     - Vo at 27 C
   * - tt
     - nominal
     - nominal
     - 5
     - 0.58 mV
   * - ss
     - high
     - nominal
     - 5
     - 0.02 mV
   * - ff
     - low
     - nominal
     - 4
     - -0.40 mV

At tt the trim bench read the eight codes from -7.43 mV (000) to +3.31 mV
(111), with a step of 1.45 mV between codes 4 and 5, close to the
prediction of "Trim", section Bank sizing.

Zero input
~~~~~~~~~~

The zero_input_nominal row holds the code of the table at the corner's
temperature and supply. ``signoff sim signoff/rxfe.toml zero --samples 0``
on the extracted cells gave:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - zero.vo_mv
   * - tt
     - 5
     - +0.58
   * - ss_cold
     - 5
     - +0.19
   * - ff_hot
     - 4
     - -0.60

The row is met at every corner, and every figure is within 0.01 mV of the
engine's held prediction ("Equation engine", section Predicted figures). At tt
the zero bench reads what the trim search read at the same code, because both
run at 27 C and 1.8 V on the same models and cells. The zero_input row (40
samples at each corner) runs the same bench with each sample's own code and is
met too ("Trim", section Spread).

Tolerances of the operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zero and trim benches take their operating points under the [spice]
options of ``signoff/rxfe.toml`` (abstol=1e-4 reltol=1e-4), which signoff
applies to every simulation. An abstol of 100 uA is far above the 50 nA
branches of the detector, so we ran the zero-input point of the nominal tt
and ff_hot rows and of the worst zero_input sample of the sign-off run
(ff_hot, sample 40) once more with ngspice's default tolerances, outside
signoff. ``tclsh tests/cases/zero_tolerance/run.tcl`` writes both decks of
each point under ``build/zero_tolerance/``, each the zero bench's deck with
signoff's header form and the held code, and prints:

.. list-table::
   :header-rows: 1

   * - point
     - code
     - Vo, [spice] options
     - Vo, default tolerances
     - difference
   * - tt, nominal
     - 5
     - 0.578197 mV
     - 0.576271 mV
     - -0.0019 mV
   * - ff_hot, nominal
     - 4
     - -0.602730 mV
     - -0.602730 mV
     - below 1 nV
   * - ff_hot, sample 40
     - 4
     - -0.916156 mV
     - -0.916156 mV
     - below 1 nV

NB moves by less than 1 nV and OUTP by 1.9 uV at tt. The differences stay
far below 0.1 mV, so the relaxed options do not move a zero-input figure or
a trim decision. ngspice prints six digits, so a Vo of the zero bench is
good to about 0.002 mV, and the notes quote these figures to 0.01 mV. The
trim table keeps its three decimals as the search prints them.

Burst and hold
~~~~~~~~~~~~~~

Attack and droop come from the burst and hold benches on the method of
"Detector transients and the transfer row", whose section Attack and droop
gives their figures. Droop is met at every corner and attack is not, as
finding R1 of "Design review" expects.

Simulator setting
~~~~~~~~~~~~~~~~~

``tclsh tests/cases/speed/burst_1us.tcl`` measures what the default
settings cost. It runs 1 us of a 500 mV, 400 MHz burst on the extracted
ampdet with ibias at each corner, on one thread, with IN and REF from ideal
sources and through 50 Ohm, one deck after the other. Its run on the
extracted cells of the 8-finger design that preceded the bank sizing of
"Trim", on cores that nothing else used, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - ideal sources
     - 50 Ohm sources
   * - tt
     - 1 us in 108.8 s
     - stopped at 5.0e-14 s
   * - ss_cold
     - 1 us in 114.3 s
     - stopped at 8.0e-16 s
   * - ff_hot
     - 1 us in 111.4 s
     - stopped at 1.5e-18 s

With 50 Ohm in series the run stops at once with "timestep too small". A
node held only by 50 Ohm on one side and the card's series resistance
(section Extracted diodes) on the other stalls the step. The candidate
settings ``method=gear maxord=2 trtol=20`` and ``reltol=1e-2`` stall the
same way, as did gear, backward Euler, xmu down
to 0.1, trtol, chgtol, pivrel, pivtol, vntol, gmin, cshunt and abstol from
1e-15 to 1e-3 on a one-diode deck with 50 Ohm. That deck ran with an ideal
source, and with 50 fF on its input node, but not with 5 fF or less. The
extracted IN carries a capacitance between the two ("Detector transients and
the transfer row", section Sources). The benches therefore drive IN and REF
from ideal sources.

With ideal sources the default settings still stopped in the hold of a settle
run at tt, where D1's forward voltage crosses 0.1 V. There the card's
junction charge steps by 0.09 fC, because its sidewall term turns linear,
and the current of the source that feeds the diode jumps with the last bit
of its node voltage. ``tests/cases/step/hold_0p1v.spice`` shows the stop on
one diode with ideal parts. The detector's transient options ("Detector
transients and the transfer row", section Integration) run through it, and
``tests/bench_setting.test`` runs the case both ways.

The kit diode's reading also converges slowly with the step in the settled
state. ``tclsh tests/cases/step/settle_steps.tcl``
settles one diode under the 500 mV sine for 12 us:

.. list-table::
   :header-rows: 1

   * - diode
     - 5 ps
     - 2.5 ps
     - 1.25 ps
   * - kit card, 4 um^2
     - 904.18 mV
     - 909.97 mV
     - 912.60 mV
   * - the card's Is, n and junction capacitance, no series resistance
     - 915.18 mV
     - 914.93 mV
     - 914.20 mV
   * - the same with the card's series resistance at 4 um^2
     - 909.45 mV
     - 912.34 mV
     - 913.78 mV

The card's tiny series resistance is what makes the reading depend on the
step. The detector's transient benches therefore run two steps and
extrapolate ("Detector transients and the transfer row").

Sign-off
--------

``signoff run signoff/rxfe.toml`` passes lock, drc, lvs, pex, lef and
rebuilt for ampdet and ibias. ampdet's items read "no violation" (KLayout
deck and Magic's full rules), "49 devices and 10 ports match" and "814.2 fF
and 0 resistors of wiring", and the LEF item reads the size given under
Layout. The extraction
keeps capacitance only, because Magic's resistance extraction can fail on
diodes. Of the specification rows, zero_input_nominal, zero_input (40
samples) and droop are met at the three corners and are off
``signoff/pending``. Attack and transfer_error are measured and not met, so
they stay on the list with their figures ("Detector transients and the
transfer row"). The faults
m2_short_finger and d2_open trip zero_input_nominal ("Trim", section
Faults), c1_quarter trips droop ("Detector transients and the transfer row",
section Attack and droop), and guard_ring is caught by the guard-ring check
("Guard rings of the pw2nd diodes", section Fault). The stretch row
ampdet_area is met at 10,977 um^2 against 20,000 um^2.
