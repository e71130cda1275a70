slicer, the two-stage decision
==============================

The slicer decides on the sign of (OUTP - OUTN) - (THP - THN) on each rising
edge of CLK and holds the decision at Q for the rest of the cycle. Its first
stage is two PMOS input pairs on the shared integration nodes X and Y: the
detector pair MP1A/MP1B on OUTP and OUTN, and the threshold pair MP2A/MP2B
on THN and THP. While CLK is low, MRX and MRY hold X and Y at VSS. When CLK
rises they let go, and the pairs charge X and Y, Y faster for a positive
Vo - Vth.

The second stage is a latch whose inputs MIA and MIB (nfet_01v8_lvt) sit on
X and Y. A and B are precharged to VDD by MHA and MHB, and the latch nfets'
sources SA and SB to VDD less a threshold by MKA and MKB. Once X and Y pass
the threshold of MIA and MIB, the side that rises faster pulls its SA and
then its output down, and MNA/MNB with MLA/MLB regenerate A and B. SA must
fall by about 0.3 V before A moves, so A and B part with X about 0.1 V past
that threshold. A low gives Q low and B low gives Q high. A and B drive the
NOR set-reset latch (QI, QB) through the equal inverters MBPA/MBNA and
MBPB/MBNB, so that the latch's state loads A and B alike.

The second stage fires with X and Y at 0.60 to 0.74 V over the corners
(engine, row stage_fire), below the pairs' sources. At ff_hot a pair at a
common mode of 0.30 V keeps 0.15 to 0.18 V of VSD up to the decision (design
review, SL11), so it stays saturated and keeps its gain. The single-stage
StrongARM of the first sizes, whose latch pfets take X and Y as their
sources, parted A and B while X rose from 0.55 to 0.67 V at ff_hot with its
low pair in triode, and missed case 3 by up to 8.4 mV (design review, SL1).

Each pair has its own tail, MT1 and MT2, and the tails run continuously as
current sources on the IU line. A pair's current, and with it its gm, then
does not depend on its own common mode, which is what case 3 of the design
review asks for: the detector's output sits anywhere from 0.30 to 0.68 V,
and the threshold anywhere from 0.3 to 0.7 V. During reset the tail current
flows through the pairs into MRX and MRY, so the tail nodes T1 and T2 are
already at their operating point when evaluation starts.

After power-up or a dip of VDD, the IU line comes up with VDD and holds the
tails off, and until ibias's IU has pulled it down far enough for them to
conduct, the second stage does not fire and the set-reset latch keeps its
power-up state, so Q can read high without a burst until the time given in
the ports table.

The pairs and tails are pfet_01v8_lvt. A pfet_01v8 pair has no headroom at
the cold corner: at ss, -40 C, a 10/1 device carries 78 nA at VSG = 1.0 V,
while a common mode of 0.68 V at 1.71 V leaves 1.03 V for the pair and its
tail together.

The DAC is offset binary. Eight unit devices always feed X, and TS units
feed Y, so the correction is (TS - 8) IU and a higher code favours Q high.
Every unit is a pfet_01v8_lvt of the reference MR's size, so IU is mirrored
one to one. A unit is switched at its gate, to the IU line or to VDD, and
its drain stays on its node whatever the code. X carries seven off units
besides its eight on units, so X and Y carry the same devices and the cell
is symmetric at code 8.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - OUTP, OUTN
     - input
     - detector output, gates of the detector pair
   * - THP, THN
     - input
     - threshold, gates of the threshold pair
   * - CLK
     - input
     - clock, evaluates on the rising edge, 50 MHz at most
   * - TS[3:0]
     - input
     - DAC trim code, static, rail to rail
   * - IU
     - input
     - drain of the reference MR, sunk by ibias's IU
   * - Q
     - output
     - decision, high when Vo > Vth, up to 50 fF, valid 10.9 us after VDD
       is up at tt, 21.7 us at ss_cold and 4.8 us at ff_hot
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Sizes
-----

``sartrim sizes spec/rxfe.tcl slicer`` reads ``topology/slicer.tcl`` and
ibias's sizes. The pair area comes from the offset target of the topology
(3.5 mV for the two pairs) and the kit's Pelgrom coefficient of
pfet_01v8_lvt (10.89 mV um), and the finger count is rounded up to an even
number so that each pair row is exactly common-centroid. Every other size is
a design value of the topology.

.. list-table::
   :header-rows: 1

   * - devices
     - model
     - size
   * - MP1A, MP1B, MP2A, MP2B
     - pfet_01v8_lvt
     - 10 fingers of 8/0.6 each, 48 um2 a device
   * - MT1, MT2
     - pfet_01v8_lvt
     - 48 fingers of 8/4 each, gates on IU
   * - MR and 31 DAC units
     - pfet_01v8_lvt
     - 2.4/2 each
   * - MIA, MIB
     - nfet_01v8_lvt
     - 4/0.15
   * - MNA, MNB / MLA, MLB
     - nfet_01v8 / pfet_01v8
     - 1/0.15 / 1/0.15
   * - MHA, MHB / MKA, MKB
     - pfet_01v8 / nfet_01v8
     - 0.84/0.15 / 0.42/0.15
   * - reset, logic, output
     - nfet_01v8, pfet_01v8
     - 0.84/0.15 reset, inverters 0.84 and 0.42, NOR 2 and 0.84, Q inverter 3 and 1.5

IU is 306 nA at tt (ibias's MU, "ibias, the bias cell"). The layout is
483 x 98 um: from the bottom, the tail row, the two pair rows, the DAC row
and the logic row, with X and Y on their own tracks and mirrored risers.
X is the inner track in the pair rows and Y in the DAC row, which leaves
the extracted X and Y within 0.1 fF of each other (68.0 and 68.0 fF of
wiring and coupling). The second stage of the logic row is drawn mirrored
about the A and B columns, with source and drain exchanged on the B side,
so that each side sees the same neighbours.

Predicted against simulated
---------------------------

``make engine`` prints the slicer's predictions after ampdet's. Each kind is
held against ngspice on the schematic netlist at tt by
``tests/slicer_engine.test`` (slicer_engine-1 to -5), within 35 %, which
fails a factor of 2 either way. The offset sigma is held against 100
schematic copies of the slicer in four decks of 25, each copy with its own
mismatch draw, and the kickback against ampdet, ibias and the slicer
clocked together at 50 MHz.

.. list-table:: Engine, ``make engine``
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - tail current
     - 18.2 uA
     - 12.4 uA
     - 25.5 uA
   * - DAC step at the corner (at 27 C)
     - 2.39 (2.39) mV
     - 2.22 (2.30) mV
     - 2.59 (2.47) mV
   * - k
     - 1.000
     - 0.965
     - 1.048
   * - offset sigma at 27 C (pairs, second stage inputs)
     - 4.01 (3.14, 2.42) mV
     - 3.87 (3.14, 2.18) mV
     - 4.21 (3.14, 2.75) mV
   * - X at the second stage's trip and where it has fired
     - 0.56 and 0.67 V
     - 0.68 and 0.74 V
     - 0.44 and 0.60 V
   * - decision at 10 mV: integration, firing, output
     - 0.88 + 0.19 + 0.16 ns
     - 1.64 + 0.18 + 0.21 ns
     - 0.47 + 0.18 + 0.14 ns
   * - supply current at 50 MHz
     - 43.4 uA
     - 30.2 uA
     - 60.1 uA
   * - kickback on OUTP and OUTN, settled shift at the sampling edge
     - 8.6 mV, -1.66 mV
     - 4.0 mV, -0.69 mV
     - 15.7 mV, -3.15 mV
   * - kickback on Vo
     - 0
     - 0
     - 0

.. list-table:: Schematic against the engine at tt, ``tests/slicer_engine.test``
   :header-rows: 1

   * - figure
     - engine
     - ngspice
   * - offset sigma
     - 4.01 mV
     - 3.79 mV (100 copies)
   * - DAC step
     - 2.39 mV
     - 2.56 mV (codes 0 and 15)
   * - decision at +10 mV
     - 1.23 ns
     - 1.42 ns
   * - supply current at 50 MHz
     - 43.4 uA
     - 54.4 uA
   * - common-mode kick on OUTP and OUTN
     - 8.64 mV
     - 8.40 mV (ampdet, ibias and the slicer)

k is near 1 and not the 0.75 and 1.27 of the plan, because the tails mirror
IU with the DAC units, so the step IU/gm moves only with gm/I. The
kickback is common mode. Both input gates of a side carry the same charge
onto C1 and C2, which are equal, so Vo does not move.

The engine's X and Y carry gate capacitance only, as the schematic does
(its netlist leaves the junction areas at zero). The extraction adds
junctions and wiring and carries about five times the capacitance on X and
Y, so the extracted decision is about four times slower than the engine's
(section Benches).

Offset and DAC
--------------

The second stage's inputs add 2.2 to 2.8 mV to the pairs' 3.14 mV, divided
by the first stage's gain of 3 to 6 up to the trip. The DAC range of -8.5
to +7.5 steps reaches 17.2 to 21.0 mV and covers 4 sigma at every process
(``make engine``, row dac_range, 1.7 mV to spare at ff). Case 4 of the
design review holds at every corner (case4_sum 2.27, 2.80 and 3.76 mV
against 8, 8 and 5.65 mV), with R50 read from "Detector transients and the
transfer row", section Study.

The pairs work in weak inversion, so a threshold of 100 mV (case 3) steers
most of each tail, and a DAC step moves the flip there by 4.7 to 4.8 mV
against 2.6 mV at zero (design review, SL8). A current offset at X and Y,
such as the half step that the trim leaves or the DAC current that nulls
the pairs' own offset, therefore counts 1.84 times at Vth = 100 mV. Case 3
fails on some trimmed dice, and at ss_cold the tails' headroom takes most
of its margin (design review, SL8 and SL9). A decision right after one at
-400 mV moves the flip by up to 1.0 mV at ss_cold (design review), well
inside case 4's margin.

Decision time and kickback
--------------------------

Most of a decision is the first stage's integration up to the second
stage's trip. The extracted X and Y each carry about 150 fF: 68 fF of
wiring and coupling, 35 um2 of drain junction and about 30 fF of gates.
The integration therefore takes about four times as long as the engine's,
and a 10 mV decision takes 3.3 to 7.9 ns over the corners (section
Benches). The second stage and the output add about 0.4 ns.

The kickback comes from the first stage alone. Once X and Y have risen to
the tails' level after the decision, the pairs leave saturation and their
gates take charge from OUTP and OUTN until CLK falls. The charge is the same
on both sides, so the detector sees a common-mode lift of 4 to 16 mV per
cycle over the corners, which settles to a shift of -0.7 to -3.2 mV at the
sampling edge, and no change of Vo (engine table). The second stage sits
behind the pairs. With OUTP and OUTN driven through 0.66 MOhm and 5.74 pF,
the flip moves by under 0.08 mV (design review).

Benches
-------

``trim_ts`` finds TS at 27 C and 1.8 V for each process and its passives,
with both pairs at zero differential and at the detector's zero-input
common mode, by successive approximation on the decision. It then bisects
the offset at the code below the flip and the code above and holds the
nearer one, so that the residual is at most half a step. The trim table
holds code 8 at tt (0.57 mV), ss (0.53 mV) and ff (0.53 mV).

``decision`` runs at each corner on the extracted slicer with ibias and
ampdet, ampdet at its held TD code. It prints the offset at the held code
and at codes 0 and 15 (11 bisection steps over +-50 mV), the DAC step, the
decision time at +-10 mV about the offset with both pairs at 0.30 and
0.68 V, and case 3 of the design review. CLK is 50 MHz with 100 ps edges
and Q drives 50 fF. The deck sets reltol 1e-3, abstol 1e-12 and a 20 ps
maximum step after the header, and repeats the 0.68 V decision at 10 ps.
A wrong decision ends the bench with an error after its figures are
printed. ``make decision`` runs it, because no row of the specification
names it and ``signoff run`` leaves such a bench out.

.. list-table:: Extracted, ``make decision``
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - detector common mode
     - 0.487 V
     - 0.360 V
     - 0.617 V
   * - offset at the held code 8 / code 0 / code 15
     - 0.56 / 19.41 / -15.94 mV
     - 0.37 / 17.65 / -14.43 mV
     - 0.51 / 21.22 / -17.60 mV
   * - DAC step
     - 2.36 mV
     - 2.14 mV
     - 2.59 mV
   * - offsets the DAC nulls to half a step
     - -20.6 to +17.1 mV
     - -18.7 to +15.5 mV
     - -22.5 to +18.9 mV
   * - decision at 0.30 V, rising / falling
     - 4.79 / 5.01 ns
     - 7.54 / 7.84 ns
     - 3.20 / 3.37 ns
   * - decision at 0.68 V, rising / falling
     - 4.79 / 5.01 ns
     - 7.60 / 7.90 ns
     - 3.17 / 3.34 ns
   * - change at half the step
     - 0.8 ps
     - 2.0 ps
     - 0.9 ps
   * - case 3
     - right
     - right
     - right

The range that the DAC nulls covers 4 sigma of the engine (16.0, 15.5 and
16.9 mV at 27 C) at each corner. At ss_cold the upper end meets it with
nothing to spare, because the step shrinks at -40 C. The trim runs at
27 C, where the ss step is 2.30 mV and the upper end reaches 17.2 mV. The slowest decision, 7.90 ns at ss_cold with both
pairs at 0.68 V, leaves 2.1 ns of the 10 ns limit of slicer_delay.

The times after power-up in the ports table come from one run outside CI
at each corner, on the extracted ampdet, ibias and slicer wired as rxfe
will wire them, at the held codes of the trim table and without mismatch.
VDD steps from 0 to the corner's supply in 10 ns with no initial condition,
IN and REF follow it up to 1.0 V, Vth is 8 mV at a common mode of 0.5 V,
and CLK runs at 50 MHz from 40 ns through a sky130_fd_sc_hd__buf_2 on VDD.
The deck takes the decision bench's tolerances and maximum step. Q, read in
the middle of each reset, was high on every cycle from the first edge on,
last at 10.81, 21.63 and 4.75 us after VDD was up, and low on every cycle
after that to the end of the run at 25 us (40 us at ss_cold). A dip of VDD
was not run.
