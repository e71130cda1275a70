Design review
=============

The receiver front end reads a 400 MHz burst with ampdet, the diode detector
of Fig. 1 of "A 1.5 V 2 GHz Low-Power Peak Detector", and decides on its
output Vo = V(OUTP) - V(OUTN) with a clocked slicer against the threshold
Vth = V(THP) - V(THN). The findings below were raised against that design,
its sizing and its benches. No limit was eased for any of them.

ampdet, ibias and the slicer are drawn, extracted and pass DRC, LVS and
LEF. The equation engine predicts the detector's and the slicer's figures,
the Monte Carlo trim holds a TD code for each die and a nominal TS code for
each corner, and the zero, burst, hold and transfer benches and the
slicer's decision bench run on the extracted cells. rxfe is not built yet,
so the rows that need it are open.

Each row gives the case, its severity, the fix or the reason for none, and
the test or run that covers it. The figures behind a row stand in the note
that the row names. The sizes are those of "ampdet, the amplitude detector",
section First sizes, and the predictions those of "Equation engine", section
Predicted figures.

Architecture (R1 to R6)
-----------------------

These findings were raised on the architecture before any cell was sized.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - R1, attack against droop
     - t90 times the droop over 1 us does not depend on C1, I1 or the diode area. The law puts it far above what the two limits allow ("Equation engine", section Attack against droop).
     - Blocks a binding row (attack).
     - Droop is met with margin and attack is carried as a study row. The D1, I1 and C1 search over the burst and hold benches is not built yet.
     - The burst and hold benches ("Detector transients and the transfer row", section Attack and droop) and the engine's checks ("Equation engine", section Checks against ngspice).
   * - R2, absolute threshold
     - OUTP at zero input moves by about a quarter of a volt over the corners ("Equation engine", section Predicted figures). A threshold on OUTP alone sets Q without a signal when hot, or misses a 500 mV burst when cold.
     - The receiver fails at the corners.
     - The slicer decides on the sign of (OUTP - OUTN) - (THP - THN) with two PMOS pairs and is signed off inside rxfe with the detector driving it. The detect row of the specification holds the decision at Vth = 8 mV.
     - Not built yet. The slicer_delay and detect rows will cover it, together with cases 3 and 4.
   * - R3, held trim code and m2_short_finger
     - The code corrects in proportion to T while the mirror's threshold term does not, so a code held from 27 C leaves a e + b m at a corner. A one-finger fault trips the 3 mV row only if the step is coarse enough.
     - A binding row (zero_input) and a fault.
     - The bank is sized from the held residual budget of each corner ("Trim", sections Held residual and Bank sizing). The fault trips at ff_hot only (T5).
     - engine-26, sizing-14 to sizing-18, trim-6, trim-8 and the zero_input row ("Trim", sections Spread, Held drift and Faults), and engine-33 for the mirror spread.
   * - R4, missing trim entries
     - A table keyed only by the 40 samples of each sign-off corner stops the runs without mismatch, ``make mc`` past sample 40 and any crossing.
     - A check cannot run.
     - The table is keyed by cell, process, passives and sample, with a nominal row for each corner, and the benches read the table named by ``$codes``. ``make mc`` trims its own samples into ``build/mc/``.
     - ``tests/trim.test``, bench-20, bench-28 and ``make mc`` ("Trim", sections Trim table and More samples). The zero bench at the crossing ff_hot_low_vdd read -0.60 mV. Crossings with a process and passives pair of their own wait for C2.
   * - R5, time step at 400 MHz
     - The kit diode's settled reading moves with the time step, so a coarse step reads the settled value low and t90 early.
     - A false pass, or a CI timeout.
     - The benches run h and h/2 and extrapolate at first order ("Detector transients and the transfer row", sections Integration and Order and extrapolation). The trim and zero benches are operating points and do not depend on the step.
     - ``tests/bench_step.test``, transfer-9, ``make transfer-check`` and ``tests/cases/step/settle_steps.tcl`` ("ampdet, the amplitude detector", section Simulator setting).
   * - R6, CI time
     - Mismatch runs cost model loads, and the kit's pw2nd_05v5 collapses the time step under the default settings.
     - Blocks the project.
     - The detector's decks set their own options, and the benches use shooting, NB held during the carrier and one bench each for attack and droop ("Detector transients and the transfer row").
     - ``tests/bench_setting.test``, ``tests/cases/speed/burst_1us.tcl`` ("ampdet, the amplitude detector", section Simulator setting), the stage times that ``.ci/run`` prints and the bench times of "Detector transients and the transfer row", section Cost.

Receiver cases (1 to 5)
-----------------------

These cases concern the receiver as a whole. Cases 1 and 2 were simulated
with the decks of section Case decks below, and cases 3 and 4 need the
slicer.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - Case 1, detect at 50 MHz
     - A 50 mV burst settles slowly, so at 50 MHz, the clock's highest rate, 20 cycles end long before Vo reaches Vth = 8 mV. A bench clocked slower would pass the detect row falsely.
     - Blocks a binding row (detect).
     - The detect bench is to clock at 50 MHz, and the I1 and C1 search is to include it. Detect and droop cannot both pass with the present sizes, so detect is expected to join attack as a study row.
     - ``tests/cases/review/case1_detect_50mhz.sp`` (section Case decks). Open until the slicer and rxfe are built.
   * - Case 2, attack on carrier ripple
     - With a large D1 the feedthrough of its junction capacitance puts a large carrier ripple on OUTP. Raw Vo then reaches 90 % of the settled value long before its mean does.
     - A false pass of a binding row (attack).
     - The burst bench takes t90 and the settled value on the mean of Vo over one carrier period.
     - transfer-15 and transfer-16, and ``tests/cases/review/case2_attack_mean.sp`` (section Case decks).
   * - Case 3, threshold common mode
     - At 85 C and 1.71 V, with a detector common mode of 0.68 V and a threshold common mode of 0.30 V, the threshold pair has about three times the gm of the detector pair. Vth = 8 mV would then never detect the reading of a 50 mV burst.
     - A wrong decision in a binding row (detect).
     - Each input pair gets its own matched tail. The slicer bench runs Vth = 100 mV with threshold common modes of 0.3 and 0.7 V at every corner, with Vo 5 mV below and 5 mV above Vth.
     - The decision bench runs it at every corner, and the extracted slicer decides it right at its held code (SL1).
   * - Case 4, false detect with mismatch
     - The detect row runs without mismatch, and a 26 mV slicer offset nulled at 27 C leaves about 7 mV at ff_hot. A die could pass every row and still report a burst that is not there.
     - A false pass of a binding row (detect).
     - Each sample of the 40-sample slicer_delay bench is also clocked at zero input with Vth = 8 mV, then with Vth lowered by the reading of a 50 mV burst. A wrong decision fails the sample.
     - Not built yet. The slicer_delay bench will cover it.
   * - Case 5, droop without ibias
     - Droop is I1 x 1 us / (C1 Vo), so a fixed bias current reads it low at ff_hot, where ibias runs above its tt current.
     - A false pass of a binding row (droop).
     - Every ampdet bench drives NB from the extracted ibias at the same corner, and C1 is sized with the bias spread of the topology.
     - The hold bench ("Detector transients and the transfer row", section Attack and droop), with the currents of "ibias, the bias cell", section Sizes.

Equation engine (E1 to E3)
--------------------------

The kit fit showed three things that the first sizes did not carry.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - E1, bank finger current
     - A 1 um bank finger carries well under half of a 2 um finger's current because of the kit's narrow-width effect. A bank counted in unit widths then has the wrong step and a mid code off zero.
     - A wrong prediction (zero_input, trim range).
     - The engine fits both finger widths at each corner and at 27 C, and the bank sizing counts the mid code's fingers by the fitted share ("Equation engine", section Kit fit).
     - engine_schematic-1 holds code 111 on the schematic within 0.5 mV, which a half-current finger would miss ("Equation engine", section Checks against ngspice).
   * - E2, M1's output conductance during the hold
     - M1 at L = 4 um carries more than I1 while OUTP is held above its zero-input level. Droop sized with I1 alone reads low.
     - A false pass of a binding row (droop).
     - The engine takes M1's current at the lifted OUTP from a drain sweep of the kit fit for droop, tau and the burst reading, and C1 is sized with it ("Equation engine", section Kit fit).
     - engine-35 and engine_schematic-2 ("Equation engine", section Checks against ngspice).
   * - E3, m2_short_finger margin
     - The fault moves Vo by one base finger, and a nominal residual on the other side can keep the held output inside the 3 mV window at some corners.
     - A fault may not trip at every corner.
     - None, as for T5.
     - The engine's held fault figure ("Equation engine", section Predicted figures) and signoff's faults check ("Trim", section Faults).

Detector benches (B1 to B11)
----------------------------

These findings concern the first versions of the trim, zero and burst
benches with ibias in place. Each row gives what the benches do now.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - B1, hold stops at 0.1 V
     - Under the default options a hold stopped with "timestep too small" where D1's forward voltage crosses 0.1 V, because the card's junction charge steps there ("ampdet, the amplitude detector", section Simulator setting).
     - A check cannot run (attack, droop).
     - The detector's decks set their own options after the sign-off header ("Detector transients and the transfer row", section Integration).
     - ``tests/bench_setting.test`` runs ``tests/cases/step/hold_0p1v.spice`` with plain settings, which stop, and with the detector's options, which finish.
   * - B2, 5 ps is not converged
     - One kit diode's settled reading moved by several mV per halving of the step from 5 ps, so the settled Vo read low and t90 early.
     - A check passes falsely (attack, transfer).
     - The benches extrapolate from h and h/2 (R5).
     - ``tests/bench_step.test`` and ``tests/cases/step/settle_steps.tcl`` ("ampdet, the amplitude detector", section Simulator setting).
   * - B3, the aim does not converge
     - The first burst bench aimed its next start by a secant on the drift, which did not converge at 5 ps under the default options.
     - A check cannot run.
     - The shooting extrapolates each start's drift in the step and solves the diode law on OUTP through two points ("Detector transients and the transfer row", section Shooting).
     - transfer-10 to transfer-13, both orders and the refusals.
   * - B4, residual drift
     - A drift left at the end of the shooting puts the settled value below its end value and moves t90.
     - Minor.
     - The shooting has a bound to stop at and a bound to fail past ("Detector transients and the transfer row", section Shooting).
     - transfer-14, just past each bound in both senses.
   * - B5, attack window
     - With the step converged the settled value rises, and t90 could pass the end of a fixed attack run.
     - A check cannot run.
     - The attack run ends where Vo passes 90 % of the settled value, or at 4 us with an error, so a t90 beyond the run is never reported as a figure.
     - transfer-17.
   * - B6, I1 below its target
     - MB's 10 um fingers carry more than five of M1's 2 um fingers, so a count from the width ratio gives I1 well below 50 nA.
     - Minor (droop read low).
     - MB's finger count comes from the simulated current of one M1 finger at MB's gate voltage ("ibias, the bias cell", section Sizes).
     - ibias-1 (I1 within 2 % at tt), ibias-2, ibias-3 and ibias-10.
   * - B7, c1_quarter
     - A quarter of C1 must trip the droop row at some corner for the fault to be caught.
     - None.
     - None needed. The fault trips droop at tt and ff_hot, and its hold passes 0.1 V under the options of B1.
     - signoff's faults check ("Detector transients and the transfer row", section Attack and droop).
   * - B8, ideal sources
     - With 50 Ohm in series with IN the first periods of the attack are a little slower, and the run stopped within the first nanoseconds.
     - Minor while t90 is far from 100 ns.
     - None needed. The benches drive IN and REF from ideal sources (N1).
     - The estimate in "Detector transients and the transfer row", section Sources.
   * - B9, crossings and make mc
     - With a fixed table path and a trim of the sign-off corners only, ``make mc`` and the crossings would stop with "no trim code".
     - A check cannot run (outside CI).
     - ``make mc`` trims its own table (R4). ``signoff/crossings.toml`` names the crossings, and a bench there computes its own kit fit. A crossing trim is still missing (C2).
     - ``make mc`` ("Trim", section More samples), and the burst at ff_hot_low_vdd ("Equation engine", section Kit fit).
   * - B10, stale table
     - Only signoff's rebuilt check, after ``make trim``, catches a table that no longer fits the design.
     - Minor.
     - ``make`` runs the trim before sign-off and CI rebuilds the table, so a stale committed table fails the rebuilt check.
     - signoff's rebuilt check of ``trim/rxfe_codes.csv``.
   * - B11, CI time
     - The burst bench at a fine step costs minutes a corner, and each halving doubles it.
     - Blocks the project if the step is cut.
     - The benches stop at h/2 and extrapolate, and ``.ci/run`` prints the time of each stage.
     - ``.ci/run`` and "Detector transients and the transfer row", section Cost.

Monte Carlo trim (T1 to T7)
---------------------------

These findings concern the bank sizing rule, the 40-sample trim table, the
held-drift comparison and the two zero-input faults. The first version of
the rule gave 8 M1 fingers.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - T1, budget step
     - A budget that took the step at tt's mid code for every corner understated the ff process, whose widest step is larger, and so chose too few M1 fingers.
     - Minor. The rule's decision changes, and no row is at risk.
     - The budget takes at each corner's process the widest step at 27 C that an untrimmed output within 4 sigma can fall into, which gives 10 M1 fingers ("Trim", section Bank sizing).
     - sizing-14 (on both sides of the 8-finger decision), sizing-17 and sizing-18.
   * - T2, a is not tested
     - With the nominal twin's drift taken out, the held-drift comparison tests only a + b, so a wrong a with the right sum passes.
     - A check passes falsely.
     - The drift decks also read the nominal twin at the next code, and the code step at the corner over the step at 27 C is held against a.
     - trim-8 ("Trim", section Held drift).
   * - T3, another draw
     - ``--seed N`` draws samples that the committed table does not hold, so such a run stopped on "no trim code".
     - A check cannot run (outside CI).
     - ``./sartrim trim CONFIG --seed N --table TABLE`` trims that draw into a table of its own, which the benches read with ``-D codes=TABLE``. The missing-row error names that route.
     - trim-9, and the run of "Trim", section Other draws.
   * - T4, what the seed check sees
     - The table's sample and seed both come from signoff's one seed, so the seed check trips only on a row written outside sartrim. The draw also follows the order of the devices in the netlist.
     - Minor.
     - None in the benches, because the faults must meet the stale table. signoff's rebuilt check after ``make trim`` guards against a table of another layout.
     - bench-28, bench-31 and the rebuilt check.
   * - T5, the fault at a finer bank
     - m2_short_finger moves Vo by one base finger, which the 10-finger bank leaves inside the 3 mV window at tt and ss_cold.
     - Minor (a fault trips at one corner).
     - None. signoff counts a fault as caught when any corner fails, and the design is not made coarser for the fault.
     - signoff's faults check ("Trim", section Faults).
   * - T6, wording
     - The notes said that the faults meet a stale table as a die in production would, but a die is trimmed after it is made. They also gave the diode mismatch as a reason for the budget's share, though the code trims it out with e.
     - Minor.
     - The stale table stands for a design change without a new trim, and the diode mismatch is named only for the trim range ("Trim", sections Bank sizing and Faults).
     - None needed.
   * - T7, shared .spiceinit
     - Decks started at once in one folder each copied the kit's spinit over the folder's .spiceinit, so a run could start on a half-written file and read a wrong Vo.
     - A check passes falsely or fails at random.
     - ``sartrim::ngspice_start`` keeps an equal .spiceinit and renames a new one into place whole.
     - ``tests/cases/trim/held_drift.tcl`` over 40 samples, and trim-6.

Transient method (N1 to N7)
---------------------------

These findings come from the runs that built the transfer, burst and hold
benches: ``make transfer-check``, the sign-off and the rerun of case 2. The
method is described in "Detector transients and the transfer row".

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - N1, 50 Ohm source
     - Every integration setting tried stops within the first nanoseconds with 50 Ohm in series with IN.
     - A check cannot run (transfer).
     - The benches drive IN and REF from ideal sources, and the error that this leaves is estimated in "Detector transients and the transfer row", section Sources.
     - ``tests/cases/speed/burst_1us.tcl`` and the one-diode runs of "ampdet, the amplitude detector", section Simulator setting.
   * - N2, the [spice] setting reads low
     - The first burst bench, with the [spice] options at 5 ps, read the settled 500 mV value at tt about 10 mV low, and so t90 early.
     - A check passes falsely (attack).
     - The detector's decks run h and h/2 with their own options and extrapolate at first order ("Detector transients and the transfer row", sections Integration and Order and extrapolation).
     - ``make transfer-check``, transfer-9 and ``tests/bench_step.test``.
   * - N3, relaxed tolerance in [spice]
     - An abstol of 1e-3 in [spice] would reach every simulation and leave the truncation error of the slicer's small currents unchecked.
     - A check passes falsely (slicer rows to come).
     - The relaxed options go into the detector's own decks only, and [spice] keeps its tighter options for the zero and trim operating points.
     - ``signoff/rxfe.toml``. The shooting deck gave equal waveforms with and without the header's options.
   * - N4, CI budget
     - Two steps double the cost of every carrier period.
     - Blocks the project.
     - Shooting over ten periods a run, NB held during the carrier, the attack stopped at 90 %, a 1 ns step in the hold and a bench of its own for droop ("Detector transients and the transfer row").
     - The bench times of "Detector transients and the transfer row", section Cost, and ``make transfer-check`` for the NB lever.
   * - N5, case 2 under the method
     - The 593 um^2 deck of case 2 did not converge with the step under the detector's options, because the large diode's series resistance lies below the resolution of its node.
     - A false figure in a study deck. The 4 um^2 benches converge (N2).
     - The case deck holds the Newton strict and raises both diodes' series resistance a millionfold by ``altermod``. A D1 of that size in the benches would need the same study first.
     - ``tests/cases/review/case2_attack_mean.sp`` (section Case decks). No tcltest covers it.
   * - N6, extrapolation at ss_cold
     - At ss_cold and 500 mV the extrapolations from (h, h/2) and (h/2, h/4) differ by more than the check's 0.5 mV.
     - Minor (err_ratio far from 1 there).
     - None. The bench keeps first order, because a finer pair would double the burst bench's cost.
     - ``make transfer-check``, listed as a miss ("Detector transients and the transfer row", section Order and extrapolation).
   * - N7, plain transient at h/4
     - The bench's value at tt lies more than the check's 1 mV above the plain transient from rest at 1.25 ps.
     - None for the benches.
     - None. The plain run carries its own first-order error, and a second simulation without the series resistance agrees with the bench ("Detector transients and the transfer row", section Reference runs).
     - ``make transfer-check``, listed as a miss, and ``tests/cases/transfer/second_reading.tcl``.

Cell files and the trim table (C1 to C8)
----------------------------------------

These findings were raised on the change that gave each cell one file, one
model header builder, a trim table keyed by cell and benches at any corner
that signoff names. The reviewer had no part in the change and worked each
case on the working tree by reading the code and short tclsh calls.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - C1, tt's passives
     - signoff sends SIGNOFF_RES and SIGNOFF_CAP as ``typ`` at tt, which the first version took for a corner outside the specification and the header builder refused.
     - Blocks a binding row (attack, droop and transfer at tt).
     - The run environment and the header builder map ``typ``, ``typical`` and ``nominal`` to one word.
     - cells-8 and cells-12, and a local ``signoff run`` whose 161 figures equal those before the change.
   * - C2, trim at a crossing
     - The trim runs only at the three sign-off corners, so a crossing with a process and passives pair of its own (sf, fs, ss with low passives) finds no trim row.
     - A check cannot run (crossings).
     - None yet. A crossing trim must run once for each process and passives pair of the crossing configuration, and comes with the crossing study.
     - The burst at ff_hot_low_vdd, which shares ff_hot's row ("Equation engine", section Kit fit).
   * - C3, the slicer's trim
     - The slicer's TS search needs ampdet's TD code of the same sample, and the table is written only after every cell's search.
     - A check cannot run (slicer trim).
     - None yet. One trim bench on rxfe must find TD and then TS in one process and write a row for each cell.
     - To come with the slicer, a trim test with two rows from one run.
   * - C4, the netlist of a draw
     - The draw follows the device order of the netlist (T4), so an rxfe bench could hold a TD row drawn on ampdet and ibias under the same seed.
     - A check passes falsely (slicer and detect rows).
     - None yet. Rows must also carry the circuit of their draw once rxfe benches look them up.
     - To come with rxfe, a lookup that refuses a row of another circuit.
   * - C5, a stale kit fit
     - A bench at a sign-off corner whose fit under ``build/kit`` was out of date refitted it there, where parallel runs share the folder.
     - Minor (a random failure).
     - A bench reads ``build/kit`` only when the deck there is current and otherwise fits in its own run folder.
     - cells-13.
   * - C6, two sources of I1
     - I1 at a sign-off corner is the topology's 50 nA times its bias spread, and elsewhere the simulated ibias, so the same values give 77.5 nA and 72.6 nA.
     - Minor (no bench reads I1 yet).
     - None in this change, because ibias's I1 at the sign-off corners would move the engine's figures and C1's size. "Equation engine", section Kit fit, states the two rules.
     - cells-11.
   * - C7, a second seed
     - A seed given both as ``-seed`` and inside ``-options`` made a header that names two draws.
     - Minor.
     - The header builder refuses it.
     - cells-8.
   * - C8, a topology without its cell file
     - One topology committed before its cell file stopped every bench of every cell.
     - Minor.
     - Benches dispatch on the loaded cell files, and the registry alone names the missing file.
     - cells-14.

Slicer (SL0 to SL12, L1 to L3)
------------------------------

SL1 to SL7 were raised on the first sizes of the slicer (pairs 10 fingers
of 8/0.5, tails 24 of 8/4, DAC unit 1.2/4, IU 122.5 nA) with its schematic
netlist, before its layout. SL1 was mended by a second stage, and SL8 to
SL11 were raised on that change with its schematic netlist, with drain
junctions and 60 to 120 fF on X and Y standing in for the extraction. L1 to
L3 came from the extractions.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - SL0, headroom of a pfet_01v8 pair
     - At ss, -40 C, a pfet_01v8 of 10/1 carries 78 nA at VSG = 1.0 V, and a common mode of 0.68 V at 1.71 V leaves 1.03 V for the pair and its tail. The plan's 0.2 V of VDD - VCM - abs(VTP) does not hold for that device.
     - The slicer cannot decide at the cold corner.
     - The pairs, tails, DAC units and latch pfets are pfet_01v8_lvt. With them the tail stays saturated at 0.68 V, and the current and gm of a pair move 2 % from 0.30 to 0.68 V.
     - The decision bench's 0.68 V decisions ("slicer, the two-stage decision", section Benches).
   * - SL1, drain headroom of the low pair
     - At ff_hot a pair at 0.30 V has its source at 0.68 V, while X and Y rise to 0.55 to 0.67 V before the latch fires, so that pair is in triode when the decision is taken. With the detector pair at 0.68 V and Vth = 100 mV, the first sizes flip at Vo = 91.6 mV, so Vo = Vth - 5 mV sets Q.
     - A wrong decision (case 3).
     - A second stage on X and Y fires at the threshold of its nfet_01v8_lvt inputs MIA and MIB, with X at 0.44 to 0.68 V over the corners, while the pairs are still saturated. A and B drive the set-reset latch through equal inverters, because a NAND latch on A and B loaded them by its state and put -3.5 to -7 mV of offset on the schematic at code 8. On the schematic the flips of case 3 lie within 3.3 mV of Vth at every corner, and the extracted cell decides case 3 right at every corner at its held code.
     - The decision bench's case 3 at every corner ("slicer, the two-stage decision", section Benches).
   * - SL2, offset sigma
     - 100 Monte Carlo samples gave 4.94 mV at tt against 3.44 mV predicted from the pairs alone. The latch pfets (2/0.35 lvt) add 4.1 mV, because the pairs' gain up to the latch's trip is only about 4.5.
     - A wrong prediction, and the cause of SL3.
     - The second stage replaces the latch pfets. Its inputs add 2.4 mV at tt, and the engine predicts 4.01 mV against 3.79 mV over 100 schematic copies.
     - slicer_engine-1 (100 copies, within 35 %).
   * - SL3, DAC range
     - With a 1.1 mV step the DAC spans about 1.7 sigma, and 10 of 100 samples at tt fall outside it.
     - The issue's 4 sigma range fails.
     - IU is raised to 300 nA with the unit at 2.4/2, which makes the step 2.14 to 2.59 mV on the extraction, and the second stage brings sigma to 3.9 to 4.2 mV. The range covers 4 sigma at every process, with 1.7 mV to spare at ff (engine) and none at ss_cold's upper end on the extraction at -40 C.
     - ``make engine`` (dac_range, slicer_engine-6); the decision bench's codes 0 and 15.
   * - SL4, k of the DAC step
     - The tails mirror IU with the DAC units, so the step IU/gm moves only with gm/I: k is 0.97 and 1.04, not 0.75 and 1.27.
     - A wrong prediction, which would reject a working step in case 4.
     - The engine takes k from the fit at each corner and 27 C.
     - ``make engine`` (k, case4_sum), slicer_engine-7 to -9.
   * - SL5, supply current
     - The tails run continuously, and the narrow unit made them carry 113 IU instead of 160. The first sizes drew 31 to 37 uA at tt against the plan's 20 uA.
     - A budget is exceeded. The supply row (120 uA) holds.
     - Kept, because a clocked tail starts each evaluation with its tail node discharged and slowed the decision in the exploration. The engine predicts 43 uA at tt and 60 uA at ff_hot, and the schematic draws 54 uA at tt.
     - slicer_engine-4.
   * - SL6, set-reset latch at the operating point
     - The operating point solves the NOR latch at its metastable point, with Q mid-rail and up to 239 uA of crossover current at ff_hot.
     - A bench trap: Q or a current read before the first decision is false.
     - Every slicer deck reads decisions only after a first cycle has set Q, and the Monte Carlo starts with Q low.
     - slicer-1, slicer-5, slicer_engine-1.
   * - SL7, kickback
     - One decision lifts OUTP and OUTN by 2 to 15 mV in common mode, not the 1 mV that the earlier review found sound, and the settled common mode at the sampling edge moves by up to -3 mV. Vo moves by under 0.1 mV near threshold.
     - A wrong statement; no row fails.
     - The engine predicts the common-mode lift, its settled shift and the zero differential part.
     - slicer_engine-5 (ampdet, ibias and the slicer at 50 MHz).
   * - SL8, case 3 on trimmed dice
     - At Vth = 100 mV the pairs are steered, and a DAC step moves the flip by 4.7 to 4.8 mV against 2.6 mV at zero (1.84 times). The trim at zero nulls the pairs' offset with DAC current, so that share comes back at 100 mV, and tail mismatch adds 2.2 to 3.9 mV a millivolt of tail threshold. Trimmed and held, 6 of 12 schematic samples at ss_cold flip outside 100 +- 5 mV (109.86 mV for one, 91.70 mV for another), and 2 of 16 at tt.
     - A wrong decision at the top of the threshold range on a real die. No bench runs case 3 with mismatch.
     - Not mended. The pairs work in weak inversion for their gm/I, which sets the DAC step and the second stage's share of the offset. Pairs with more overdrive, a narrower threshold range or a trim at the threshold in use are the options, to be chosen with rxfe, where the threshold's range is set. The detect row's Vth of 8 mV keeps the pairs linear.
     - Not covered: case 3 on trimmed samples has no bench yet; scope:cell:slicer in ``signoff/pending``.
   * - SL9, tail headroom at ss_cold
     - With the detector pair at 0.30 V and the threshold pair at 0.70 V, MT1 has 0.68 V and MT2 0.35 V across it at ss_cold, so the detector pair carries 2.9 % more current and 4.2 % more gm. The nominal flip at 100 mV is 96.1 mV, and with the detector pair at 0.73 V and 60 fF on X and Y it is 105.7 mV.
     - Case 3 keeps 0.8 to 1.8 mV of its 5 mV margin within the detector's common-mode range, and fails at 0.73 V.
     - Not mended. Cascoded tails, or a threshold common mode that follows the detector's, would remove it; rxfe sets the threshold's common mode.
     - The decision bench's case 3 at ss_cold on the extraction (detector at 0.36 V), which decides right; the 0.73 V case is in no bench.
   * - SL10, decision time with extracted capacitance
     - At ss_cold the schematic decides in 2.5 ns, with drain junctions in 5.1 ns, and with 60 fF more on X and Y in 8.1 ns. With 120 fF the slicer does not decide within the 10 ns evaluation.
     - slicer_delay (10 ns) is at risk from wiring on X and Y.
     - X and Y are kept on their own tracks with 68 fF of wiring and coupling each, and the extracted decision takes 7.90 ns at ss_cold. Any wiring added to X or Y in rxfe comes out of the 2.1 ns that remain.
     - The decision bench at ss_cold; slicer_delay with rxfe.
   * - SL11, where the second stage fires
     - B switches with X at 0.64 to 0.67 V at tt, 0.71 to 0.74 V at ss_cold and 0.57 to 0.60 V at ff_hot, while MIA's threshold is 0.53, 0.66 and 0.41 V. SA starts at 1.20 V and must fall to about 0.87 V before A moves.
     - A wrong statement in the topology note. At ff_hot the 0.30 V pair keeps 0.15 to 0.18 V of VSD, so SL1 stays mended.
     - The note says that the stage fires about 0.1 V past the input's threshold. The engine predicts the X where A reaches half the supply (stage_fire, 0.60 to 0.74 V).
     - ``make engine`` (stage_fire); slicer_engine-3 (B at half the supply, within 35 %).
   * - SL12, Q at power-up
     - IU rises with VDD and holds the tails off, so Q can read high without a burst.
     - False detects outside any limit.
     - The note gives Q's valid time.
     - The power-up run of "slicer, the two-stage decision".
   * - L1, wiring of X and Y
     - The first layout put 110 fF of wiring on X and on Y against about 27 fF of devices, and the decision at tt took over 10 ns. Pair rows in one diffusion, own tracks for X and Y and shorter DAC units brought it to 57 fF, and the extracted decision at 10 mV still took 7.6 to 9.0 ns at tt, and did not settle at ss_cold.
     - The slicer is too slow after extraction; a binding row (slicer_delay) later.
     - The second stage needs X and Y only up to its trip. With 68 fF of wiring and coupling and 35 um2 of drain junction on each, the extracted decision at 10 mV takes 3.3 ns at ff_hot, 5.0 ns at tt and 7.9 ns at ss_cold, 2.1 ns inside the 10 ns of slicer_delay.
     - The decision bench at every corner.
   * - L2, latch core beside the clock line
     - A reset fet of A next to the CLKB column put 2.2 fF on A against 0.7 fF on B, an extracted offset of -11 mV at code 8.
     - The trim range is spent on the layout.
     - The latch core, and now the second stage, is drawn mirrored about the A and B columns, with source and drain exchanged on the B side.
     - The decision bench's offset at the held code.
   * - L3, X and Y tracks
     - X was the inner track of two of the three rows that carry both. The extracted Y carried 69.5 fF of wiring and coupling against 66.7 fF on X, an offset of +3.65 mV at code 8 at tt, which took the DAC's upper end below 4 sigma.
     - The trim range is spent on the layout.
     - X is the inner track in the pair rows and Y in the DAC row. The extracted X and Y carry 68.0 fF each, and the offset at code 8 is 0.4 to 0.6 mV.
     - The decision bench's offset at the held code and at codes 0 and 15.

Case decks
----------

The decks of cases 1 and 2 (``tests/cases/review/``) run the detector core
at tt and 27 C with one thread (``ngspice -b deck``, after the kit's
``spinit`` is copied to ``.spiceinit`` in the run folder). D1 and D2 are
``sky130_fd_pr__diode_pw2nd_05v5`` instances, I1 and I2 are ideal 50 nA
sinks, and C1 and C2 are ideal capacitors, because these decks test the
detector core and not the layout. IN is an ideal source and REF is held at
1.0 V. Every burst starts at t = 0 from the DC operating point with the
burst off (OUTP = OUTN = 487.7 mV), and the one-period mean is taken from
the running integral of Vo on a uniform grid. No tcltest runs these decks.

Case 1 (``case1_detect_50mhz.sp``) drives IN with 1.0 V plus a 50 mV,
400 MHz sine, with 4 um^2 diodes and ``.options method=gear maxord=2
trtol=20``. The ideal 5.3 pF stands for C1 as first sized (5.27 pF), before
M1's output conductance entered the sizing. Halving the step from 5 to
2.5 ps moved every figure by at most 0.01 mV and 6 ns.

.. list-table::
   :header-rows: 1

   * - C1 = C2
     - one-period mean at 400 ns
     - one-period mean reaches 8 mV
     - cycles of 50 MHz
   * - 5.3 pF (first size)
     - 2.20 mV
     - 1.96 us
     - 98
   * - 4 pF
     - 2.83 mV
     - 1.48 us
     - 74
   * - 2.42 pF (droop 5 % at tt, Vo = 413 mV)
     - 4.34 mV
     - 0.90 us
     - 45

The time to 8 mV is proportional to C1 within 1 % over these runs, 0.37 us
per pF at 50 nA. Extrapolated, 8 mV at 400 ns needs C1 near 1.1 pF, about
11 % droop at tt, so detect and droop cannot both pass.

Case 2 (``case2_attack_mean.sp``) uses a 500 mV burst, I1/C1 = 12.5 mV/us
(50 nA, 4 pF) and D1 = D2 = 593 um^2 (perimeter 97.4 um). The area was
chosen so that the model's zero-bias cj at tt (1.35 fF/um^2) gives 0.80 pF,
0.2 C1. At the zero-input bias the kit reports 1.08 pF, and the ripple on Vo
implies an effective 0.22 to 0.23 C1 during the burst. D2 is equal to D1 to
keep the zero-input output at zero. The run is 8 us, and the settled value
is the one-period mean at its end.

The first version of the deck ran with the options of case 1 and the card's
own series resistance:

.. list-table::
   :header-rows: 1

   * - maximum step
     - 5 ps
     - 2.5 ps
     - 1.25 ps
   * - settled one-period mean
     - 234.7 mV
     - 267.4 mV
     - 288.8 mV
   * - drift over the last 1 us
     - 0.13 mV/us
     - below 0.01 mV/us
     - below 0.01 mV/us
   * - ripple on Vo, peak
     - 92.8 mV
     - 91.0 mV
     - 89.8 mV
   * - raw Vo first at 90 %
     - 5.5 ns
     - 13.1 ns
     - 23.1 ns
   * - one-period mean at that time
     - 102 mV
     - 134 mV
     - 155 mV
   * - one-period mean at 90 %
     - 137 ns
     - 326 ns
     - 548 ns

Those figures had not converged with the step, and steps of 0.625 ps and
below stopped with "timestep too small" under both gear and trapezoidal
settings. The conclusion holds at every step, because raw Vo reaches 90 %
24 to 25 times sooner than its mean.

Under the detector's transient options the deck read 215.07, 240.08 and 263.77
mV at 5, 2.5 and 1.25 ps, moving by about n VT ln 2 at each halving. An abstol
of 1e-3 leaves the large diode's current unconverged, and its 1.65 pOhm series
resistance is below the resolution of its node. The present deck holds the
Newton strict and raises both diodes' series resistance a millionfold by
``altermod``. It then reads 332.6734, 332.6677 and 332.6649 mV at the three
steps, a ratio of successive differences of 2.04, and converges at first order
to 332.662 mV at 8 us, still rising by 1.34 mV/us.

Case 5 is a hand calculation at ff_hot with Vo = 413 mV and the MIM at 0.89
of nominal:

.. list-table::
   :header-rows: 1

   * - C1 nominal (at ff_hot)
     - I1 = 50 nA fixed
     - I1 = 1.55 x 50 nA
   * - 5.27 pF (4.69 pF), first size
     - 2.6 %
     - 4.0 %
   * - 4 pF (3.56 pF)
     - 3.4 %
     - 5.3 %

The hold bench with ibias in place now measures droop at every corner
("Detector transients and the transfer row", section Attack and droop).
Cases 3 and 4 need the slicer and have no simulated figure yet.
