ibias, the bias cell
====================

ibias sets the currents of the front end. A res_xhigh_po resistor from VDD
feeds the diode-connected nfet MB, so the reference is Iref = (VDD - VGS) / R,
about 1 uA. MB's gate is the line NB that drives ampdet's mirror M1 and M2. A
second mirror device, MU, sinks the unit current IU for the slicer's DAC.
NB is a quiet node, loaded only by the mirror gates, so it has no filter
capacitor.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - NB
     - output
     - mirror gate line for ampdet
   * - IU
     - output
     - unit current sink for the slicer DAC (drain of MU)
   * - VDD
     - supply
     - feeds the reference resistor
   * - VSS
     - ground
     - sources of MB and MU, resistor body

Sizes
-----

``sartrim sizes spec/rxfe.tcl ibias`` reads ``topology/ibias.tcl`` and
ampdet's sizes, because MB keeps ampdet's mirror length (L = 4 um). MB's
fingers are 10 um wide and M1's are 2 um. A narrow finger carries less than
its width's share, so the finger count comes from a short ngspice deck at tt
and 27 C (``build/kit/ibias/points``). It sweeps the gate of one
diode-connected MB finger beside one of M1's fingers with its drain at
0.5 V, the zero-input OUTP, in 1 mV steps. At MB's finger current that
finger carries 0.167 of an MB finger, not 0.2, so MB gets 33 fingers for
Iref = 1 uA and I1 = 50 nA on ampdet's 10 M1 fingers. The count starts from the width ratio and is
taken again at each new count's finger current, read from the same sweep,
until it repeats. A count that swings stops the sizing. The first version of
the cell took the count from the width ratio alone and gave I1 of 43.8 nA
at tt.
MU takes 10 of the same fingers, the nearest count to the 300 nA asked for
IU (306.3 nA at tt). IU sets the slicer's DAC step, which must span four
sigma of the slicer's offset with eight steps ("slicer, the two-stage
decision").

The same deck runs res_xhigh_po_0p35 at 10 and 30 um, from which the
resistance per um and the heads follow. MB's gate sits at 0.419 V, so the
1.381 MOhm are cut into 8 straight segments of 23.44 um. A second deck for
each corner then simulates the cell as drawn, with ampdet's 10 M1 fingers on
NB, and sizing stops if Iref at tt is more than 2 % from 1 uA. These are the
figures that ``build/sizes/ibias.tcl`` records:

.. list-table::
   :header-rows: 1

   * - corner
     - Iref
     - NB
     - IU into 0.5 V
     - I1 into 0.5 V
     - Iref / Iref at tt
   * - tt (1.80 V, 27 C)
     - 1000.4 nA
     - 0.419 V
     - 306.3 nA
     - 50.5 nA
     - 1.000
   * - ss_cold (1.71 V, -40 C, high passives)
     - 761.9 nA
     - 0.500 V
     - 230.9 nA
     - 33.8 nA
     - 0.762
   * - ff_hot (1.89 V, 85 C, low passives)
     - 1310.4 nA
     - 0.352 V
     - 403.7 nA
     - 72.6 nA
     - 1.310

I1 moves by 0.67 and 1.44 against tt, a little less than the bias spread
that ampdet's C1 is sized with ("ampdet, the amplitude detector", section
First sizes). C1 keeps that sizing, so droop at ff_hot has more margin than
its sizing target ("Detector transients and the transfer row", section
Attack and droop).

Layout
------

``layout/ibias.tcl`` holds the placement and wiring. It draws with the shared
procedures of ``layout/library.tcl``, as ampdet does. The mirror is one row of
37 fingers with a dummy at each end. MU's four fingers sit at positions 4,
13, 23 and 32 (counted from 0), symmetric about the row's centre. A p+ substrate tap strip
runs under the row, and an NB column at the row's end joins MB's gates and
drains. The 8 resistor segments lie beside the row at the kit generator's
pitch of 0.83 um, with 2.16 um contact heads, and are linked at alternate ends
in metal1. NB, VSS and IU are labelled at the left ends of their metal2 rails
and VDD at the right edge. The cell is 219.4 x 15.2 um (3,334 um^2).

``signoff run signoff/rxfe.toml`` passes drc, lvs, pex and lef for the cell.
LVS matches 47 devices and 4 ports: 8 res_xhigh_po_0p35 segments of
l = 23.44 um, which it merges into one series resistor, MB, MU and the two
dummies, which it drops. The wiring capacitance is 219.5 fF.
