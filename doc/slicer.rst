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
