Guard rings of the pw2nd diodes
===============================

Each ``sky130_fd_pr__diode_pw2nd_05v5`` diode sits in its own isolated
p-well. The deep n-well under it is bounded by an n-well ring that carries a
closed n-tap ring on the supply, and a closed p-tap ring on ground encloses
that n-well in the substrate. In ampdet the substrate ring runs round both
diode wells with a bar between them, so each well has a ring of its own
("ampdet, the amplitude detector", section Layout). The rings collect the
carriers that the diodes' wells inject when IN and REF swing, and keep them
away from the mirror row.

We check the rings on the built GDS with our own KLayout script,
``lib/sartrim/rings.py``, run as ``./sartrim rings CELL`` (``make rings`` for
every cell with these diodes). It uses the Python in ``$PYTHON_EXE``, or
``python3``, which must have the ``klayout`` module. CI runs it on ampdet
after every build, before the engine stage.

Rules
-----

The cell's topology gives the diodes that must be found, with their anode
and cathode nets, and its power and ground ports, which the rings must be
tied to. A cell whose topology has no pw2nd diode is refused, since there is
nothing to check. The layout is flattened first. For each diode in it the
script:

- finds the diode as diffusion under the diode marker and the n implant,
  outside any n-well. Fingers in one deep n-well on one cathode net are one
  diode;
- takes its isolated p-well as the deep n-well under it less the n-well, and
  requires the n-well to cover the deep n-well's edge all round, since
  otherwise the p-well meets the substrate;
- reads the anode from the p-taps inside that p-well, which must all be on
  one net, and the cathode from the diode's diffusion, and matches the diode
  to the topology by both nets. A listed diode that is not found fails, and
  so does a diode in the layout that the topology lacks. The p-well must
  hold no other diffusion, poly or n-tap;
- takes the n-well that bounds the deep n-well (its hull covers the deep
  n-well and it overlaps it). Outside the isolated p-wells it must hold no
  diffusion, poly or p-tap, so that a pfet on a merged n-well can't share
  the diode's rings;
- requires an n-tap polygon on that n-well whose opening holds the whole
  isolated p-well, and every n-tap on that n-well tied to the power port. An
  n-tap ring that closes round the well but sits on another n-well fails;
- takes the substrate p-taps (outside every n-well and deep n-well) and the
  polygon among them with the smallest opening that holds the whole n-well,
  the first enclosure. Its opening must lie within 3.0 um of the n-well
  everywhere and must hold no diffusion, n-tap, poly or well of another
  device. A block's supply or substrate ring round the whole cell fails both
  tests;
- requires each ring to be tied to the expected port and to carry contacts
  under local interconnect. A contact counts where its local interconnect
  reaches the port through metal, not through the ring's own diffusion, and
  no point of the ring may lie further than 2.0 um from such a contact.

A port is a text on a pin shape of its own metal (datatype 16 in the kit's
map), at any level of the hierarchy. Other texts name nothing, so a stray
VDD text on a floating ring does not tie it. Two ports on one net show as a
joined name, such as ``VDD,VSS``, which is never the expected net.
Connectivity follows the taps, diffusion (less poly), poly, contacts, local
interconnect and metal1 to metal5. A via3 on the MIM's top plate joins capm
to metal4 and not the metal3 bottom plate below it. Wells and substrate are
not conductors here. Pieces under 0.01 um^2 left by rounding of off-grid or
rotated shapes are not counted as devices.

Distances are taken by growing one region until it covers the other, each
edge moved out along its normal with square corners, to 1 nm. The 3.0 um
reach admits our ring, whose opening reaches 2.600 um from the n-well at
the bar between the wells (half of the 6.5 um deep n-well space, less the
0.4 um n-well overhang and half the 0.5 um ring), and rejects a ring that
leaves room for a device between itself and the well. Our rings carry a
contact every 0.34 um and reach 0.765 um (n-tap) and 0.715 um (p-tap) at
the corners, where the contact arrays stop short. The 2.0 um reach fails a
ring with a side or a long stretch uncontacted or strapped only through its
diffusion.

The output is one line a diode, ``pass`` with the measured figures or
``FAIL`` with every fault found, and a last line with the count. The exit
status is 0 when every diode passes, 1 on a ring fault, 2 when the GDS,
the cell, the kit's layer map or the diode list can't be read, and 3 on a
crash. ``./sartrim rings`` fails on any non-zero status. Each ring's probe
point and net go to ``build/rings/CELL.points``.

On ampdet
---------

``./sartrim rings ampdet`` on the present layout printed:

::

    D1 IN to OUTP at 123.47, -57.91 um: pass, n-tap contacts within 0.765 um; n-tap ring closed on VDD; p-tap ring within 2.600 um of the n-well; p-tap contacts within 0.715 um; p-tap ring closed on VSS
    D2 REF to OUTN at 141.97, -57.91 um: pass, n-tap contacts within 0.765 um; n-tap ring closed on VDD; p-tap ring within 2.600 um of the n-well; p-tap contacts within 0.715 um; p-tap ring closed on VSS
    rings ampdet: pass, 2 diodes

The nets were read a second time by Magic. It reads the GDS, selects the tap
under each probe point and names its node with ``getnode``
(``tests/cases/rings/nets.tcl``). Magic named VDD under both n-tap rings and
VSS under the substrate ring, as the check did (test rings-25). On the
planted case whose n-tap rings rise to VSS, Magic read VSS under both
(rings-26).

Planted layouts
---------------

``tests/cases/rings/draw.tcl`` draws each case in Magic with the shared
library and ampdet's own diode procedures (2 um diodes, rails above the
pair), and plants the fault on D1, so D2 shows that the check judges each
diode apart. ``tests/rings.test`` runs them:

.. list-table::
   :header-rows: 1

   * - case
     - drawn
     - D1 reads
   * - closed
     - ampdet's rings
     - pass
   * - gap_ntap
     - 0.2 um cut in the n-tap diffusion, wider than a 0.17 um contact, metal whole
     - n-tap ring open
   * - gap_ptap
     - the same cut in the substrate ring below D1
     - no closed p-tap ring
   * - no_metal
     - the n-tap ring as diffusion alone
     - no contacts, tied to no net
   * - wrong_net
     - both n-tap rings rise to the VSS rail
     - tied to VSS, not VDD (D2 too)
   * - missing_ntap
     - D1's n-tap ring left out
     - no n-tap ring
   * - block_rings
     - no diode rings, an n-well ring with n-taps and a substrate ring round the pair and a transistor
     - n-tap ring on another n-well, other devices in the opening, reach past 3.00 um (D2 too)
   * - block_and_own
     - the block's rings round ampdet's rings
     - pass
   * - another_well
     - D1's n-tap ring left out, an n-tap ring on an n-well of its own round the pair
     - n-tap ring on another n-well
   * - reach_inside, reach_past
     - deep n-well space of 7.2 and 7.4 um
     - pass at 2.950 um, fail at 3.050 um
   * - contacts_inside, contacts_past
     - 3.6 and 4.0 um of D1's n-tap ring without contacts
     - pass at 1.943 um, fail at 2.043 um

``own_wrong_block_right`` rises ampdet's substrate ring to VDD and draws the
block's rings round it on their own rails. It fails on the first enclosure,
tied to VDD, so a good outer ring does not hide a bad inner one. Two cases
put a second n-tap ring on D1's guard n-well tied to VSS, once inside and
once outside the VDD ring, and both fail.

A probe of the first version of the check with 35 further layouts found six
faults: a floating ring passed with a plain VDD text on it, contacts counted
where only the ring's diffusion joined them to the riser, a pfet on an
n-well merged into the guard n-well passed, a second n-tap ring on VSS
passed when drawn outside the first, a deep n-well short of its n-well
passed, and a substrate ring through another n-well passed. The rules above
close all six. The probe's layouts are kept as edits of the closed case
(``tests/cases/rings/edits.py``, 31 cases, ``rings-edit-*``) and four Magic
cases in ``draw.tcl``. Among them, rotated, mirrored, 45 degree, arrayed and
subcell placements, a 0.01 nm database unit, two fingers under one marker,
a split p-well and two p-wells on one deep n-well pass, and a shared p-well
with IN and REF taps, a missing marker, a VDD-VSS short and implant or
bridge defects in the ring fail.

The reach on the closed case equals the figure worked from the drawn
dimensions above (rings-3). The contact reach of the two contact
cases lies between half the uncontacted stretch and that plus one 0.34 um
contact pitch, as it must (rings-33). A missing, garbled or cut-off GDS, a GDS
without the cell, the made-up kit nokit, a garbled diode entry, a topology
without a pw2nd diode and one with two power ports are refused with a
message (rings-16 to rings-23).

Fault
-----

The guard_ring fault (``tests/faults/guard_ring.patch``) leaves the call that
draws the n-tap rings and the substrate ring out of ampdet's generator.
signoff plants it, rebuilds the layout and runs ``./sartrim rings ampdet``,
which must pass on the clean copy and print "no n-tap ring on the n-well"
on the planted one. On the planted layout the check printed, for both
diodes, "no n-tap ring on the n-well; no closed p-tap ring around the
n-well".
