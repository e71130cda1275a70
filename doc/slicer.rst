slicer, the StrongARM decision
==============================

The slicer decides on the sign of (OUTP - OUTN) - (THP - THN) on each rising
edge of CLK and holds the decision at Q for the rest of the cycle. It is a
StrongARM latch with two PMOS input pairs on the shared integration nodes X
and Y: the detector pair MP1A/MP1B on OUTP and OUTN, and the threshold pair
MP2A/MP2B on THN and THP. A positive Vo - Vth steers less current into X
than into Y, Y reaches the latch's trip point first, and B rises. The
cross-coupled pair MLA/MLB with MNA/MNB regenerates A and B, and a NOR
set-reset latch (QI, QB) holds Q while the reset devices pull X, Y, A and B
back to VSS in the low half of the clock.

Each pair has its own tail, MT1 and MT2, and the tails run continuously as
current sources on the IU line. A pair's current, and with it its gm, then
does not depend on its own common mode, which is what case 3 of the design
review asks for: the detector's output sits anywhere from 0.30 to 0.68 V,
and the threshold anywhere from 0.3 to 0.7 V. During reset the tail current
flows through the pairs into the reset devices, so the tail nodes T1 and T2
are already at their operating point when evaluation starts.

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
     - decision, high when Vo > Vth, up to 50 fF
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
   * - MLA, MLB / MNA, MNB
     - pfet_01v8_lvt / nfet_01v8
     - 2/0.35 / 1/0.15
   * - reset, logic, output
     - nfet_01v8, pfet_01v8
     - 0.84/0.15 reset, NOR 2 and 0.84, Q inverter 3 and 1.5

IU is 306 nA at tt (ibias's MU, "ibias, the bias cell"). The layout is
483 x 95 um: from the bottom, the tail row, the two pair rows, the DAC row
and the logic row, with X and Y on their own tracks and mirrored risers.
The latch core of the logic row is drawn mirrored about the A and B
columns, because a reset fet beside the clock line put -11 mV of offset on
the extracted cell.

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
     - 0.964
     - 1.048
   * - offset sigma at 27 C (pairs, latch pfets)
     - 5.74 (3.14, 4.76) mV
     - 5.04 (3.14, 3.89) mV
     - 6.90 (3.14, 6.12) mV
   * - decision at 10 mV: integration, regeneration, output
     - 0.74 + 1.04 + 0.30 ns
     - 1.62 + 0.79 + 0.37 ns
     - 0.31 + 1.11 + 0.24 ns
   * - supply current at 50 MHz
     - 43.1 uA
     - 30.0 uA
     - 59.8 uA
   * - kickback on OUTP and OUTN, settled shift at the sampling edge
     - 8.4 mV, -1.57 mV
     - 3.9 mV, -0.64 mV
     - 15.2 mV, -2.95 mV
   * - kickback on Vo
     - 0
     - 0
     - 0

k is near 1 and not the 0.75 and 1.27 of the plan, because the tails mirror
IU with the DAC units, so the step IU/gm moves only with gm/I. The
kickback is common mode. Both input gates of a side carry the same charge
onto C1 and C2, which are equal, so Vo does not move.

Offset and DAC
--------------

The latch pfets MLA and MLB add more offset than the input pairs, because
the pairs' gain up to the latch's trip is only 2 to 6. The DAC range of
-8.5 to +7.5 steps reaches 17.2 to 21.0 mV and does not cover 4 sigma at
any process (``make engine``, row dac_range). Case 4 of the design review
holds at every corner (case4_sum 2.27, 2.88 and 3.88 mV against 8, 8 and
5.65 mV), with R50 read from "Detector transients and the transfer row",
section Study.

Benches
-------

``trim_ts`` finds TS at 27 C and 1.8 V for each process and its passives,
with both pairs at zero differential and at the detector's zero-input
common mode, by successive approximation on the decision. It then bisects
the offset at the code below the flip and the code above and holds the
nearer one, so that the residual is at most half a step. The trim table
holds code 9 at tt (0.45 mV), 8 at ss (-0.88 mV) and 9 at ff (-0.02 mV).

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
     - not reached
     - 0.617 V
   * - offset at the held code / code 0 / code 15
     - 0.46 / 20.19 / -13.75 mV
     - not reached
     - -0.02 / 23.17 / -15.45 mV
   * - DAC step
     - 2.26 mV
     - not reached
     - 2.57 mV
   * - decision at 0.30 V, rising / falling
     - 8.76 / 9.02 ns
     - not reached
     - Q between the rails
   * - decision at 0.68 V, rising / falling
     - 7.61 / 7.83 ns
     - not reached
     - 5.66 / 5.81 ns
   * - change at half the step
     - 2.5 ps
     - not reached
     - 1.8 ps
   * - case 3
     - wrong at 0.3 V
     - not reached
     - wrong at 0.3 V

At ss_cold the bisection at the held code finds no flip within +-50 mV,
because Q does not settle within the evaluation, so the bench stops there.

Open items
----------

The extracted slicer is three to four times slower than its schematic
(2.4 ns against 7.6 to 9.0 ns at tt). X and Y carry about 57 fF of wiring
against about 27 fF of devices, and the long tail row adds to the tail
nodes. At the low common mode this leaves the pair in triode before the
latch decides, which is what case 3 and the 0.30 V decisions fail on.
The DAC range misses 4 sigma. These stand in ``signoff/pending`` under
scope:cell:slicer, with the design review's rows SL1 to SL3 and L1.
