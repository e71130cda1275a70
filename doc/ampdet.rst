ampdet, the amplitude detector
==============================

ampdet is the detector of Fig. 1 of "A 1.5 V 2 GHz Low-Power Peak Detector"
(Section II), built with SKY130 devices. D1 rectifies the burst on IN onto
OUTP, and D2 carries the same VCM from REF onto OUTN without signal. The
mirror M1 sinks I1 from OUTP and M2 sinks I2 from OUTN, both from the gate
line NB that ibias will drive. C1 and C2 hold the two outputs against VSS.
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
     - mirror gate line from ibias, about 0.45 V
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
files (see "Equation engine"). Until ibias exists, the bias spread is the
plan's figure, 0.63 and 1.55 times the tt current at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - rule
   * - D1, D2
     - 2 x 2 um (4 um^2) pw2nd_05v5, each in its own isolated p-well
     - the plan's diode
   * - C1, C2
     - four MIM units of 26.60 x 26.60 um each, 5.725 pF
     - droop at ff_hot at 4 %, against the 5 % limit, with M1 at 83.2 nA (1.55 x 50 nA and its output conductance at the held OUTP), low passives and Vo = 411.6 mV for a 500 mV sine
   * - M1
     - 8 fingers, W = 2 um, L = 4 um
     - 16 unit widths of 1 um
   * - M2 base
     - 6 fingers, W = 2 um, L = 4 um
     - 12 unit widths, so the mid code 4 gives I2 = I1
   * - trim bank
     - 1, 2 and 4 fingers, W = 1 um, L = 4 um, for TD[0], TD[1] and TD[2]
     - counted in unit widths for a 2.0 mV step; a 1 um finger carries 0.434 of a 2 um finger, so the step is 1.83 mV at 27 C
   * - dummies
     - one finger of W = 2 um at each end of the mirror row, all terminals on VSS
     -
   * - gate switches
     - per bit a pass nfet NB to the bank gate, a pull-down nfet, and an inverter (nfet 0.42/0.15, pfet 0.84/0.15)
     - a code bit high connects its group to NB, low grounds its gates

The step count is rounded so that M1 and M2's base both have an even number
of fingers, because the common-centroid row then needs only the single
TD[0] finger at its centre. With the fitted finger currents the codes 0 to
7 read -9.62 to +4.09 mV at tt and 27 C, the mid code -1.12 mV, and the
search would hold code 5 (+0.71 mV). A base finger is two unit widths, so the
m2_short_finger fault moves Vo by -4.36 mV with that code, 2.4 steps. These
figures are predictions printed by ``sartrim sizes`` and ``sartrim engine``,
and "Equation engine" holds the codes 000 and 111 against ngspice on this
schematic.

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
which is committed as ``lef/ampdet.lef``. The cell is 150.9 x 72.5 um
(10,959 um^2).

- The mirror is one row, with a dummy at each end. Its order is built from
  the finger counts, common-centroid about the row's centre, and with the
  first sizes reads
  D M1 M2 B2 M1 M2 B1 M1 B2 M2 M1 B0 M1 M2 B2 M1 B1 M2 M1 B2 M2 M1 D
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
  two rings form the guard ring that the layout check of a later step looks
  for. IN and REF leave through the bottom edge.
- Every port is labelled on metal in the top cell and made a Magic port, so
  that the LEF carries ten pins.

Note that the deep n-well must stay on VDD. IN swings from 0.45 to 1.55 V,
so the isolated p-well is reverse biased to the deep n-well only while VDD is
up, and IN must not be driven before VDD.

Extracted diodes
----------------

The plan asks that Magic extract each diode as
``sky130_fd_pr__diode_pw2nd_05v5`` with its anode on the isolated well. The
check runs as

::

    make views
    signoff extract signoff/rxfe.toml ampdet
    ./sartrim diodes ampdet

On the layout with the 26.60 um MIM units the extraction
(``build/extracted/ampdet.spice``) holds the lines below. The instance
numbers change from one layout to the next.

::

    X42 IN OUTP sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
    X31 REF OUTN sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4

The anodes are IN and REF, the nets of the two p-well tap rings. An anode in
the substrate would have come out on VSS. ``sartrim diodes`` pairs each
schematic diode with the extracted diode on the same two nets and runs both
in one ngspice deck (tt, 27 C) at 0.5 V forward, reading each device's own
current. The result of that run was:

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
     - X42
     - IN
     - OUTP
     - 34.581 nA
     - 34.581 nA
     - 0.0000 %
   * - XD2
     - X31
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
useless in the nA range. In a DC sweep ``i(V1)`` read 0 at 0.5 V and 0.48 uA
at 0.6 V, where the device reported 34.6 nA and about 0.69 uA. We did not
find the cause, so the check reads the current of the diode device itself
(``@d.<instance>.dsky130_fd_pr__diode_pw2nd_05v5[id]``).

Sign-off
--------

``signoff run signoff/rxfe.toml`` on the layout with the 26.60 um MIM units
gave SIGNOFF OPEN with lock, drc, lvs, pex, lef and rebuilt passing for
ampdet. Its items read "no violation" (KLayout deck and Magic's full rules),
"45 devices and 10 ports match", "803.2 fF and 0 resistors of wiring" and
"150.9 by 72.5 um" for the LEF. The extraction keeps capacitance only, because Magic's resistance
extraction can fail on diodes. Every specification row stays open in
``signoff/pending``, because no bench exists yet. The stretch row of the
ampdet area is met at 10,959 um^2 against 20,000 um^2.
