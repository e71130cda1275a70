Design review
=============

The receiver front end reads a 400 MHz burst with ampdet, the diode detector
of Fig. 1 of "A 1.5 V 2 GHz Low-Power Peak Detector", and decides on its
output Vo = V(OUTP) - V(OUTN) with a StrongARM slicer against the threshold
Vth = V(THP) - V(THN). The plan had one review round before any design work,
with the six findings R1 to R6 below. A second set of five cases came later
from the issue tracker. No limit was eased for either set.

At the time of writing, the repository holds ampdet's sizes, schematic and
layout (step 1 of the plan's "Order of work"), the equation engine with its
kit fit (step 2), and ibias with the detector's zero-input and burst benches
and the nominal trim (part of step 3, brought forward from step 6 for
ibias), and the Monte Carlo trim with the zero_input row and the faults
m2_short_finger and d2_open (step 4). The transfer, burst and hold benches
now run on the transient method of "Detector transients and the transfer
row". The slicer does not exist yet, so some tests in the tables below are
still to come, and each names the step that brings it. The engine found three more cases, and a review of the
benches found more, both listed after the second set.

First sizes of ampdet
---------------------

The rows cite these figures, printed by ``make sizes`` and ``make engine``
(see "ampdet, the amplitude detector", section First sizes, and "Equation
engine"). The sizes changed with the engine, and the figures below are the
current ones.

.. list-table::
   :header-rows: 1

   * - item
     - first size or figure
   * - D1, D2
     - 4 um^2 pw2nd_05v5 (2 x 2 um)
   * - I1, I2
     - 50 nA at tt
   * - C1, C2
     - four equal MIM units each, 5.737 pF
   * - droop at ff_hot
     - 4 % (1.55 x the bias current and M1's output conductance, 83.4 nA, low passives, Vo = 411.6 mV)
   * - M1
     - 10 fingers of W = 2 um, L = 4 um, the fewest whose held residual budget is within half the zero-input limit
   * - M2 base and trim bank
     - 8 fingers of 2 um, bank of 1, 2 and 4 fingers of 1 um, mid code 4 gives I2 = I1 within one base finger by the fitted finger currents
   * - trim step
     - 1.46 mV at 27 C at the mid code, because a 1 um finger carries 0.434 of a 2 um finger
   * - m2_short_finger shift
     - -3.46 mV at 27 C with the code that the search would hold (5)

First set (R1 to R6)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - R1, attack against droop
     - Near its final value Vo settles with tau = C1 n VT / I1, and t90 is about 0.33 tau. Droop over 1 us is I1 x 1 us / (C1 Vo). The product of the two is 25 to 30 ns at 500 mV for any C1, I1 and diode, while the two limits together allow 100 ns x 5 % = 5 ns.
     - Blocks a binding row (attack).
     - The engine prints the bound. D1, I1 and C1 are chosen by a transient search over the attack and droop benches at the three corners. Droop is met with margin because c1_quarter needs a passing droop row, and the first sizes put it at 4 % at ff_hot. If no point meets attack at every corner, attack becomes a study row with three attempts and its best figure.
     - Partly. ``sartrim engine`` prints t90 times droop as 26.2 ns at tt, 12.3 ns at ss_cold and 42.9 ns at ff_hot against 5 ns. Its large-signal t90 is held against an ideal-diode deck (10.51 against 10.27 us, held to 10 %, ``tests/engine_cases.test``) and a step-by-step integration (engine-13, 1 %). Droop is held against the same deck (1.1417 % both) and against the schematic (2.332 against 2.337 %), and tau against the schematic (3.798 against 3.748 us, ``tests/engine_schematic.test``). The burst and hold benches now measure both rows on the extracted ampdet with ibias ("Detector transients and the transfer row", section Attack and droop): t90 is 1321, 1082 and 1287 ns and droop 2.08, 1.21 and 3.46 % at tt, ss_cold and ff_hot, so droop is met and attack is not. Still to come: the D1, I1 and C1 search over the two benches, including the 40 um^2 diode. Note that M1's finger count now comes from the held residual budget ("Trim", section Bank sizing) before C1 is sized, so a change of that budget would move M1's output conductance and C1 with it. It now gives 10 fingers (T1 below), C1 grew from 5.725 to 5.737 pF, and droop at ff_hot moved from 3.44 to 3.52 %.
   * - R2, absolute threshold
     - At zero input OUTP sits at 0.35, 0.49 and 0.63 V at -40, 27 and 85 C, and VCM adds 50 mV either way. A fixed threshold on OUTP sets Q without a signal at 85 C, or misses a 500 mV burst at -40 C.
     - The receiver fails at the corners.
     - The slicer decides on the sign of (OUTP - OUTN) - (THP - THN) with two PMOS pairs and is signed off inside rxfe with the detector driving it. The detect row was added (Vth = 8 mV, no decision without a burst, a decision within 20 cycles of a 50 mV burst).
     - Not yet. Step 5 brings slicer_delay with 40 samples at the three corners, and step 6 runs detect at the three corners in rxfe. Cases 1, 3 and 4 of the second set add to both benches.
   * - R3, held trim code and m2_short_finger
     - The code corrects with n_d VT ln(W2/W1), which scales with T, while the mirror term m = (n_d / n_m) dVt does not. A residual e at 27 C becomes 0.78 e + 0.22 m at -40 C and 1.19 e - 0.19 m at 85 C. A fault of one unit finger trips the 3 mV row only if the step exceeds about 2 mV.
     - A binding row (zero_input) and a fault.
     - The engine sizes the mirror area and step from 1.19 x LSB/2 + 0.22 abs(m)max <= 3 mV with margin. Base fingers are twice the bank's unit finger. With the fitted finger currents the step is 1.83 mV and the fault moves Vo by -4.36 mV at 27 C. The engine computes a and b of each corner from its temperature and the mirror's fitted slope factors (0.78 and +0.20 at ss_cold, 1.19 and -0.19 at ff_hot) and predicts a worst budget of 1.39 mV at ff_hot with abs(m)max = 1.61 mV.
     - Done for the budget and the held drift, while the fault trips at ff_hot only (T5). engine-26 (``tests/engine.test``) holds the budget at a case just past 3 mV, with the worst corner taken in both orders, and the mirror spread behind abs(m)max is held against a 100-copy Monte Carlo of the schematic (0.546 against 0.535 mV, engine-33). M1's finger count is now the fewest whose budget is within half the limit (sizing-14 to sizing-18), which gives 10 fingers and 1.29 mV. zero_input runs 40 samples at each corner on the extraction, worst -0.916 mV at ff_hot. The held output of all 40 samples follows a e + b m within 0.017 mV at ss_cold and ff_hot (``tests/cases/trim/held_drift.tcl``), trim-6 holds sample 30, whose swapped sign would miss by 0.30 to 0.38 mV, and trim-8 holds a alone to the code step's ratio within 4 %. m2_short_finger is a signoff fault and reads -2.87, -2.51 and -4.86 mV, so it trips at ff_hot only (T5). ("Trim", sections Spread, Held drift and Faults.)
   * - R4, missing trim entries
     - The trim table held 40 samples per sign-off corner and a missing entry is an error, so the rows without mismatch, ``make mc N=300`` past sample 40 and the crossings all stopped.
     - A check cannot run.
     - The table is keyed by process, passives and sample, with a nominal row for each corner. ``make mc`` and the crossings trim their own samples into a table under build/ by the same procedure.
     - Partly. ``make trim`` writes the nominal row and the 40 sample rows of each corner, each with the seed that its search drew (``tests/trim.test``), and zero_input_nominal and zero_input are met with the held codes. A missing row or a row of another seed stops the bench with its key (bench-20, bench-28). The benches take their table from ``$codes`` in the signoff configuration, so ``make mc`` trims its own samples into ``build/mc/`` and runs them past sample 40 ("Trim", section More samples). Still open: no crossing has been run, so step 8 runs a zero-input crossing at sf and -40 C.
   * - R5, time step at 400 MHz
     - One detector deck gave Vo of 399, 418 and 422 mV and t90 of 85, 148 and 166 ns at steps of 50, 10 and 2.5 ps, so a coarse step passes attack falsely. Fine steps from a cold start cost about 40 minutes per corner.
     - A false pass, or a CI timeout.
     - A step rule (at most 5 ps at 400 MHz, 2 ps at 1 GHz to begin with) confirmed by halving the step (Vo within 2 mV). Every burst starts from .ic at the engine's prediction, the six amplitudes are separate runs of the row, and the stretch transfer rows run at tt only.
     - Done by another rule. No single step holds for the kit diode, so the benches run h and h/2 and extrapolate at first order, and ``make transfer-check`` shows the order and the agreement with the finer pair (N2 below). ``tests/bench_step.test`` holds the bench's settled 500 mV value at tt to the finer pair's within 0.5 mV (422.56 against 422.55 mV). The earlier record: on one kit diode the settled OUTP read 904.18, 909.97 and 912.60 mV at 5, 2.5 and 1.25 ps, while a plain diode with the card's Is, n and junction capacitance moved by under 1 mV without series resistance and by 2.9 and 1.4 mV with the card's 0.245 nOhm (``tests/cases/step/settle_steps.tcl``). Our case 2 deck showed the same with a 593 um^2 D1 (234.7, 267.4 and 288.8 mV at 5, 2.5 and 1.25 ps), while case 1 (4 um^2, 50 mV) moved by 0.01 mV. The trim search, zero_input and zero_input_nominal are operating points with no time step, so the held codes and the zero-input figures do not depend on this finding.
   * - R6, CI time
     - 720 mismatch processes cost 35 minutes of model loads on two cores. The kit's pw2nd_05v5 collapses the time step under the default trapezoidal settings (0.15 us of a 50 mV burst took 5.7 M points and 141 s).
     - Blocks the project.
     - The remedy is a simulator setting in [spice], never a model edit, accepted only against a fine-step trapezoidal reference (0.1 mV on Vo, 1 ns on t90). ``method=gear maxord=2 trtol=20`` and ``reltol=1e-2`` are candidates. The other cuts are shooting for the transfer bench, both trims of a sample in one process, the zero_input_nominal row for the faults, one burst bench for attack and droop, and stretch transfer rows at tt only.
     - Partly. ``.ci/run`` prints the time of each stage. 1 us of the 500 mV burst on the extracted ampdet with ibias, default settings, one thread, took 108.8, 114.3 and 111.4 s at tt, ss_cold and ff_hot (``tests/cases/speed/burst_1us.tcl``). With 50 Ohm in series every run stopped within 1e-14 s, and so did both candidates and a dozen other options on a one-diode deck, so the benches drive IN and REF from ideal sources (B8 below). With ideal sources the default settings still stopped where D1 crosses 0.1 V forward (B1 below). The detector's own decks now set ``method=gear maxord=2 abstol=1e-3 reltol=1e-3``, which runs through (``tests/bench_setting.test``), and the fine-step reference is replaced by the extrapolation and the plain transient of N2. The detector's transient benches took 674 CPU-seconds in the sign-off of this change (N4).

Second set
----------

The five cases came from the issue tracker after the plan was written. The
figures of cases 1 and 2 come from the decks in ``tests/cases/review/``,
described in the next section. Cases 3 and 4 need the slicer, and case 5
needs ibias, so they were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - Case 1, detect at 50 MHz
     - A 50 mV burst settles at about 16 mV, and the detector approaches it slowly. At the clock's highest rate of 50 MHz, 20 cycles are 400 ns, and Vo is still far below Vth = 8 mV then. A bench clocked at 10 MHz passes the detect row while a receiver clocked at 50 MHz misses the burst.
     - Blocks a binding row (detect).
     - The detect bench clocks at 50 MHz, and the I1 and C1 search includes the detector's share of it (the one-period mean of Vo at 400 ns after a 50 mV burst must exceed 8 mV). If droop rules that out, detect is carried as an unmet study row beside attack.
     - ``tests/cases/review/case1_detect_50mhz.sp`` (tt, gear). At 400 ns Vo is 2.20 mV with 5.3 pF, 2.83 mV with 4 pF and 4.34 mV with 2.42 pF (droop at its 5 % limit at tt). The time to 8 mV is proportional to C1 within 1 % over these runs (0.37 us/pF at 50 nA). Extrapolated, 8 mV at 400 ns needs C1 near 1.1 pF, about 11 % droop at tt. **Still open** (listed). Detect and droop cannot both pass, so detect joins attack as a study row.
   * - Case 2, attack on carrier ripple
     - The transfer row defines Vo as a mean, but t90 has no such definition. With a large D1, feedthrough through its junction capacitance puts a large 400 MHz ripple on OUTP (83 mV peak in the case as filed), so raw Vo touches 90 % of the settled value long before its mean does.
     - A false pass of a binding row (attack).
     - The burst bench takes t90 and the settled value on Vo averaged over one carrier period (2.5 ns). The 61 ns figure of R1 (40 um^2 at -40 C) is repeated that way before it is used to choose D1.
     - ``tests/cases/review/case2_attack_mean.sp`` (tt, gear, three steps). Raw Vo reaches 90 % at 5.5 to 23 ns, the mean at 137 to 548 ns, so the raw figure passes the 100 ns limit at every step while the mean fails it at 2.5 and 1.25 ps. The figures move with the step (R5). Done for the rule: the burst bench takes t90 and the settled value on the mean over the period just past (transfer-15 and transfer-16 hold built waves with ripple to hand figures half a period after the wave's own crossing). Under the present transient method the deck did not converge; N5 below gives the mended deck.
   * - Case 3, threshold common mode
     - At 85 C, VDD = 1.71 V, a detector common mode of 0.68 V and a threshold common mode of 0.30 V, the threshold pair has about three times the gm of the detector pair, so Vth = 50 mV acts like about 145 mV. At Vth = 8 mV the 16 mV reading of a 50 mV burst would then never be detected.
     - A wrong decision in a binding row (detect).
     - Each input pair gets its own matched tail. The slicer bench runs Vth = 100 mV with threshold common modes of 0.3 and 0.7 V at every corner, with Vo 5 mV below Vth (Q must stay low) and 5 mV above it (Q must go high).
     - **Not built yet**. The slicer and its benches come at step 5, and the rule above goes with them.
   * - Case 4, false detect with mismatch
     - The detect row runs without mismatch. A 26 mV slicer offset nulled at 27 C leaves about 7 mV at ff_hot, so a die can pass every row and still report a burst that is not there.
     - A false pass of a binding row (detect).
     - Each sample of the 40-sample slicer_delay bench is also clocked at zero input with Vth = 8 mV (Q must stay low), then with Vth lowered by the 50 mV burst's reading (Q must go high). A wrong decision fails the sample. Note that the margin is 8 mV either way, so 7 mV of slicer residual plus the detector's held residual can use all of it.
     - **Not built yet**. The slicer_delay bench comes at step 5, and the rule above goes with it.
   * - Case 5, droop without ibias
     - Droop is I1 x 1 us / (C1 Vo). A fixed bias current reads it low at ff_hot, where the real ibias gives 1.55 x its tt current. With the plan's 4 pF the hand calculation gives 3.4 % with 50 nA and 5.3 % with 77.5 nA.
     - A false pass of a binding row (droop).
     - Every ampdet bench drives NB from the ibias netlist at the same corner. The first sizes already carry the 1.55 x factor (4.0 % at ff_hot). Because ibias comes at step 6, after the detector benches, the droop row is not met until its bench runs with ibias.
     - Done. ibias exists as a signed-off cell, and the trim, zero and burst benches drive NB from its extracted netlist at each corner. Its simulated I1 is 50.5, 33.8 and 72.6 nA at tt, ss_cold and ff_hot, and the burst bench reads droop 3.52 % at ff_hot, inside the hand calculation's range above.

Found by the engine
-------------------

The kit fit of step 2 showed three things that the first sizes did not
carry. The figures are from ``make engine`` and ``make test`` on the commit
that added the engine.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - E1, bank finger current
     - The bank counts its fingers in unit widths, but a 1 um finger carries 0.434 of a 2 um finger's current at tt and 27 C (0.41 to 0.46 over the corners), because of the kit's narrow-width effect. The mid code then reads -1.12 mV instead of zero, the step is 1.83 mV instead of 2.03 mV, and code 111 reads +4.07 mV instead of +5.75 mV.
     - A wrong prediction (zero_input, trim range).
     - The engine fits the two finger widths at each corner and at 27 C and predicts every code with the fitted share. The trim search finds the code by simulation anyway, so no size changed then. The bank sizing of step 4 now counts the mid code's fingers by the fitted share.
     - ``tests/engine_schematic.test``: code 111 on the schematic read 4.068 mV against 4.088 mV predicted with the first sizes, and reads 3.306 against 3.323 mV with the 10-finger bank (held to 0.5 mV, so half a finger's current would fail).
   * - E2, M1's output conductance during the hold
     - M1 at L = 4 um carries about 6 % more than I1 when OUTP sits 0.4 V above its zero-input level, which is where it works while Vo is held. The reference sets I1 with its drain at its gate. Droop sized with I1 alone reads 6 % low at every corner.
     - A false pass of a binding row (droop).
     - The engine takes M1's current at the lifted OUTP from a drain sweep of the kit fit, for droop, tau and the burst reading. C1 grew from 5.267 to 5.725 pF to keep 4 % at ff_hot (83.2 nA there), and to 5.737 pF with the 10-finger M1 (83.4 nA). Note that the larger C1 slows the detect case above further.
     - ``tests/engine_schematic.test``: droop over 1 us from 397 mV reads 2.337 % against 2.332 % predicted at M1's 53.15 nA (held to 5 %).
   * - E3, m2_short_finger margin
     - With the held codes the fault reads -3.66, -3.21 and -6.22 mV at tt, ss_cold and ff_hot. It trips the 3 mV row at every corner, but by only 0.21 mV at ss_cold and 0.66 mV at tt, so a nominal residual on the wrong side could hide it at one corner.
     - A fault may not trip.
     - None yet. A fault trips its row at any one corner, and ff_hot has 3.2 mV of margin. The design is not to be made weaker for the fault, so step 4 reports the fault's figure at each corner and lists a miss if it does not trip.
     - ``sartrim engine`` prints the held fault figure at each corner. The fault is now planted in signoff's faults check. With the first 8-finger bank it read -3.636, -3.196 and -6.182 mV on the extraction, and with the 10-finger bank that the corrected budget asks for it reads -2.865, -2.513 and -4.855 mV, so it trips at ff_hot only (T5, "Trim", section Faults).

Review of the detector benches
------------------------------

Before the bench figures were taken, one review of the change that brought
ibias and the trim, zero and burst benches read the plan, the first review,
the limits, the bench and sizing code and the bench tests, and ran about 45
short decks on copies of the bench runs, one thread each. It did not read
the layout code. Its figures refer to the first version of the burst
bench (Aitken start, secant aim, default options) unless a row says
otherwise. Each row below gives what was changed after it.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - B1, hold stops at 0.1 V
     - A tt settle run stopped with "timestep too small" 480 ns into its hold. One kit diode from 0.9005 V under IN at 1.0 V, 6 pF and 43 nA stops at 69.8 ns, exactly when D1's forward voltage crosses 0.100 V. There the card's junction charge steps from 5.8627e-16 to 6.7808e-16 C (the sidewall term turns linear at fc x php), while its capacitance stays continuous (review run of a charge sweep). Gear, a gated source, abstol up to 1e-5 and reltol=1e-4 alone stopped too. The c1_quarter fault's hold passes the same point.
     - A check cannot run (attack, droop).
     - ``abstol=1e-4 reltol=1e-4`` in [spice] options runs through, and every burst run since has finished at all three corners. It is not accepted by the R6 rule (R5 and B2).
     - ``tests/bench_setting.test`` runs ``tests/cases/step/hold_0p1v.spice``: plain settings stop, the setting finishes with OUTP where 43 nA over 1 us puts it. The burst bench in CI at three corners.
   * - B2, 5 ps is not converged
     - One kit diode settled at 904.18, 909.97, 912.60 and 914.18 mV at 5, 2.5, 1.25 and 0.625 ps (``tests/cases/step/settle_steps.tcl`` for the first three, a review run for the last), so one halving from 5 ps moves the reading 5.8 mV against a 2 mV rule, and the settled Vo reads several mV low. t90 moves by 40 to 60 ns per mV of settled value.
     - A check passes falsely (t90 reads early; the transfer row shares the rule).
     - None within CI's time: each halving doubles the burst bench's 8 minutes a corner, and the reading still moves 1.6 mV at 0.625 ps. The attack row fails by a factor of 7 or more at every step, and droop moves by about 1 % of its value per 4 mV (ampdet, section Benches). The transfer bench must take this on, since its limit is a few mV.
     - Superseded by N2: the benches extrapolate from h and h/2, and ``tests/bench_step.test`` holds the result to the finer pair. The earlier listed miss bench_step-2 (1.15 mV and 5.8 ns between 5 and 2.5 ps under the old setting) is answered by that test.
   * - B3, the aim does not converge
     - At 5 ps with default options a start of 402.1 mV drifted 2.82 mV/us and one of 406.5 mV 2.88 mV/us, so the secant's third start would have been near 206 mV.
     - A check cannot run.
     - The aim now solves the diode law on OUTP alone, with the fall rate measured in the hold (ln(1 + drift / fall) is straight in OUTP). With the [spice] setting the drift follows the start (tt: -2.07 mV/us from 0.9067 V, +0.16 mV/us from 0.8991 V), and every corner settled in its second run.
     - The shooting now extrapolates each start's drift in the step and solves the same law through two points (transfer-10 to transfer-13 in ``tests/transfer.test``, both orders and the refusals). Every sign-off run settled in two or three rounds.
   * - B4, residual drift
     - A drift of 0.5 mV/us leaves the settled value 1.7 to 2.8 mV below its end value, which moves t90 by up to about 100 ns.
     - Minor now.
     - None. The drift limit is the plan's, and the bench reports the settled mean it measured rather than an extrapolation. The attack row fails by far more.
     - The shooting now stops within 0.02 mV/us, about 0.06 mV of OUTP, and fails past 0.5 mV/us after three rounds (transfer-14, just past each bound in both senses).
   * - B5, attack window
     - With the step converged, the settled value rises and t90 could pass the end of the 2 us attack run (about 405 mV settled at ff_hot would already need 416.5 mV).
     - A check cannot run.
     - None yet. At 5 ps t90 is 1104 ns at the slowest corner. A t90 beyond the run stops the bench with a clear error rather than a figure.
     - The attack run now ends where Vo passes 90 % of the settled value, or at 4 us with the same error (transfer-17).
   * - B6, I1 below its target
     - MB's 10 um fingers carry more than five of M1's 2 um fingers, so the first ibias gave I1 of 43.8, 29.7 and 62.5 nA instead of 50 nA at tt.
     - Minor (droop read low).
     - MB's finger count now comes from the simulated current of one of M1's fingers at MB's gate voltage: 27 fingers and I1 of 49.2, 33.0 and 70.7 nA on the 8-finger M1, and 33 fingers and 50.5, 33.8 and 72.6 nA on the 10-finger M1. C1 keeps the plan's spread of 0.63 and 1.55, which covers the simulated 0.67 and 1.44.
     - ibias-1 (I1 within 2 % at tt), ibias-2 and ibias-3 (hand figures of the resistor and Iref).
   * - B7, c1_quarter
     - With droop at 2.1 % at tt and 3.4 % at ff_hot, a quarter of C1 gives roughly 8 and 14 %.
     - None needed.
     - The fault trips droop at tt and ff_hot. At ss_cold it reads 4.58 %, inside 5 %, and one failing corner is enough for signoff. Its hold passes 0.1 V, which the setting of B1 carries.
     - The c1_quarter fault in signoff's faults check ("Detector transients and the transfer row", section Attack and droop).
   * - B8, ideal sources
     - With 50 Ohm the first periods of the attack are slower (period means of 87 against 138 mV after one period, 254 against 262 mV after 16), about 9 ns. The settled value moves about 20 uV, and droop and zero input not at all. The 50 Ohm run then stopped at 64.9 ns.
     - Minor while t90 is far from 100 ns.
     - None needed. The transfer bench keeps ideal sources too, because 50 Ohm against the 16 fF of IN is a 0.8 ps time constant that attenuates 400 MHz by 2e-6 (N1).
     - Review run and the estimate in "Detector transients and the transfer row", section Sources. Not in the suite.
   * - B9, R4 still open
     - The table path is fixed and the trim covers the sign-off corners without mismatch only, so ``make mc`` and the crossings would stop with "no trim code".
     - A check cannot run (outside CI).
     - The benches read the table named by ``$codes`` and ``make trim`` takes a sample count, so ``make mc`` trims its own table under ``build/mc/``. A crossing needs its own corner in the configuration, which is not done.
     - ``make mc`` ("Trim", section More samples). No crossing was run.
   * - B10, stale table
     - Only signoff's rebuilt check, after ``make trim``, catches a table that no longer fits the design, and the pending list still said the zero bench was not built.
     - Minor.
     - ``make`` runs the trim before sign-off and CI rebuilds the table, so a stale table fails the rebuilt check. The pending list was updated.
     - signoff's rebuilt check of ``trim/rxfe_codes.csv``.
   * - B11, CI time
     - The first burst bench cost about 3.3 minutes of attack and up to three settle runs of 1 to 2.3 minutes a corner at 5 ps, and about four times that at 1.25 ps. The present benches cost 674 CPU-seconds in all (N4).
     - Blocks the project if the step is cut.
     - The CI time on two CPUs is measured with each stage's share and given in the issue's closing note.
     - ``.ci/run``.

Review of the Monte Carlo trim
------------------------------

A review of the change that brought the bank sizing rule, the 40-sample
trim table, the held-drift comparison and the two zero-input faults read the
plan's Trim, Corners and Budgets sections, the first review, this file and
the change, and ran copies of the trim, zero and fault runs on the extracted
cells (cores apart from CI, one thread a run). It did not run the burst bench
or a whole CI. Its figures refer to the first version of the rule, which
gave 8 M1 fingers, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - T1, budget step
     - The budget took the step at tt's mid code, 1.83 mV. At ff the nominal step at 27 C is 2.045 mV between codes 3 and 4, and bank-finger mismatch widens single steps further (2.064 mV at tt sample 40). With ff's own step the ff_hot budget was 1.52 mV, above the 1.5 mV share, and table residuals of 0.994 and -0.991 mV passed the 0.915 mV that the rule assumed.
     - Minor (the rule's decision changes; no row at risk).
     - The budget now takes, at each corner's process, the widest step at 27 C that an untrimmed output within 4 sigma can fall into. The rule then takes 10 fingers (budget 1.29 mV at ff_hot, LSB 1.71 mV), and the design moved from 8 to 10 M1 fingers and from 6 to 8 base fingers. The bank fingers' own mismatch on a step is not in the budget and is left to the other half of the limit.
     - sizing-14 (8 fingers at a share of 0.51, 10 at 0.50), sizing-17 (a hand budget at ff_hot from its widest step), sizing-18 (the worst corner in both orders).
   * - T2, a is not tested
     - After the nominal twin's drift is taken out, the held-drift comparison tests only a + b, which is n_room / n_corner. With a forced to 0.5 and a + b kept, sample 40 still passed at both corners, while a x LSB/2 is most of the budget.
     - A check passes falsely.
     - The drift decks also read the nominal twin at the neighbouring code, and the code step at the corner over the step at 27 C is held against a.
     - trim-8 (``tests/trim.test``): 0.796 against 0.777 at ss_cold and 1.177 against 1.193 at ff_hot, within 4 %, where a = 1 would miss by 19 to 28 %.
   * - T3, another draw
     - signoff keys a sample of a ``--seed N`` draw as N x 10000 + k, and ``signoff sim ... zero --seed 3`` stopped on "no trim code for ... sample 30001: run make trim", which no make target could mend.
     - A check cannot run (review draws, outside CI).
     - ``./sartrim trim CONFIG --seed N --table TABLE`` trims that draw into a table of its own, taking the samples as they come, and the benches read it with ``-D codes=TABLE``. The missing-row error names that route.
     - trim-9 (a table of samples 30001 and 30002, and a corner that lacks one). The route itself was run once from the command line with two samples ("Trim", section Other draws).
   * - T4, what the seed check sees
     - The table's sample and seed both come from signoff's one seed for the run, so under signoff the seed check trips only on a row edited outside sartrim. The draw also follows the order of the devices in the netlist: moving one M1 finger line moved ff_hot sample 1 from -0.6097 to -0.6593 mV at the same seed, and every seed still matched.
     - Minor.
     - None in the benches. A hash of the netlist would stop the faults, which must meet the stale table, so signoff's rebuilt check after ``make trim`` stays the guard against a table of another layout. The seed column records the draw and catches a row of another draw or a nominal row with mismatch on.
     - bench-28, bench-31 and the rebuilt check.
   * - T5, the fault at a finer bank
     - At 8 fingers m2_short_finger trips at every corner. At 10 fingers the review's rebuild read the fault at -2.866, -2.513 and -4.855 mV, so only ff_hot trips, by 1.86 mV.
     - Minor (a fault trips on one corner).
     - None. The finer bank is what the corrected budget asks for, the design is not made coarser for the fault, and signoff counts a fault as caught when any corner fails. The engine predicts the miss at tt and ss_cold.
     - signoff's faults check ("Trim", section Faults).
   * - T6, wording
     - The configuration and the trim note said the faults meet a stale table "as a die in production" would. A die is trimmed after it is made, and the fault's shift lies inside the bank's range. The share's reason also named the diode mismatch, which scales with T like the code and is trimmed out with e. The plan puts the short finger in the generator, the patch in the layout.
     - Minor.
     - The stale table now stands for a design change without a new trim, as the plan has it. The diode mismatch is named only for the range. The layout patch follows the issue, which asks for the finger to be drawn short, and "Trim" says so.
     - None needed.
   * - T7, shared .spiceinit
     - Found while the held-drift study ran twelve decks in one folder at once: one run of ss_cold sample 7 read 1.1126 mV at 27 C where the table and signoff's zero bench read -0.3458 mV, and the same deck alone read -0.3458 mV again. Each start copied the kit's spinit over the folder's .spiceinit, so a run could start on a file being rewritten.
     - A check passes falsely or fails at random.
     - ``sartrim::ngspice_start`` keeps an equal .spiceinit and renames a new one into place whole. The whole study was rerun afterwards, and every sample matched its table row.
     - ``tests/cases/trim/held_drift.tcl`` over 40 samples, trim-6.

Findings of the transient method
--------------------------------

The rows below come from the runs that built the transfer, burst and hold
benches: ``make transfer-check``, the sign-off of that change and the rerun
of case 2. No separate review of that change was held. The method itself is
described in "Detector transients and the transfer row".

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 28 28

   * - finding
     - case
     - severity
     - fix or reason for none
     - covering test or run
   * - N1, 50 Ohm source
     - Every setting tried stops within the first nanoseconds with 50 Ohm in series with IN (``tests/cases/speed/burst_1us.tcl`` and the one-diode runs of "ampdet, the amplitude detector", section Simulator setting).
     - A check cannot run (transfer).
     - The benches drive IN and REF from ideal sources. IN carries about 16 fF, so 50 Ohm adds 0.8 ps against a 2.5 ns period, 2e-6 of attenuation at 400 MHz and 20 uV of drop at the settled diode's peak current.
     - The estimate in "Detector transients and the transfer row", section Sources, and ``tests/cases/speed/burst_1us.tcl``.
   * - N2, the [spice] setting reads low
     - The first burst bench, with abstol=1e-4 reltol=1e-4 at 5 ps, read the settled 500 mV value at tt as 411.82 mV, 10.7 mV below the 422.56 mV that gear extrapolates to from 5 and 2.5 ps, and so t90 early. Gear alone at 5 ps reads 414.55 mV. Every setting tried converges at first order only.
     - A check passes falsely (attack).
     - The detector's decks set gear, abstol=1e-3 and reltol=1e-3 after the header, run h and h/2 and extrapolate at first order. The orders found are 1.01 at 50 mV and 0.82 to 0.95 at 500 mV. Attack now reads 1321, 1082 and 1287 ns instead of 1001, 679 and 1104 ns.
     - ``make transfer-check`` (orders, extrapolation pairs, plain transient), transfer-9 (the bench's order against the orders found) and ``tests/bench_step.test``.
   * - N3, relaxed tolerance in [spice]
     - An abstol of 1e-3 in [spice] would reach every simulation and leave the truncation error of the slicer's small currents unchecked.
     - A check passes falsely (slicer rows to come).
     - The options go into the detector's own decks only. [spice] keeps abstol=1e-4 reltol=1e-4 for the zero and trim operating points.
     - The shooting deck with and without the header's options gave equal waveforms (a run of this change). ``signoff/rxfe.toml``.
   * - N4, CI budget
     - Two steps double the cost of every carrier period, and the first burst bench already took about 15 CPU-minutes a corner.
     - Blocks the project.
     - Shooting over ten periods a run, NB held during the carrier (Vo moved by under 0.003 mV), the attack stopped at 90 %, a 1 ns step in the hold and a bench of its own for droop. The detector's transients took 674 CPU-seconds in the sign-off.
     - The CI time by stage and by bench in the closing note, and ``make transfer-check`` for the NB lever.
   * - N5, case 2 under the method
     - The 593 um^2 deck read 215.07, 240.08 and 263.77 mV at 5, 2.5 and 1.25 ps, moving by about n VT ln 2 each halving. abstol=1e-3 leaves the large diode's current unconverged, and its 1.65 pOhm series resistance is below the resolution of its node.
     - A false figure in a study deck. The 4 um^2 benches converge (N2).
     - The case deck holds the Newton strict and raises both diodes' series resistance a millionfold by ``altermod``. It then converges at first order to 332.662 mV at 8 us, still rising by 1.34 mV/us. A D1 of that size in the benches would need the same study first.
     - ``tests/cases/review/case2_attack_mean.sp`` (332.6734, 332.6677 and 332.6649 mV, ratio 2.04). No tcltest covers it.
   * - N6, extrapolation at ss_cold
     - At ss_cold and 500 mV the extrapolations from (h, h/2) and (h/2, h/4) differ by 0.58 mV, past the 0.5 mV of the check (order 0.82).
     - Minor (err_ratio 2.47 there).
     - None. The bench keeps first order, and the transfer figure carries about 0.5 mV of step error at that point. A finer pair would double the burst bench's cost.
     - ``make transfer-check``, listed as a miss of the check.
   * - N7, plain transient at h/4
     - The bench's 422.56 mV at tt is 2.22 mV above the plain transient from rest at 1.25 ps (420.35 mV), past the 1 mV of the check. The plain run carries its own first-order error of about 2 mV, and shooting at 1.25 ps reads 0.05 mV from it.
     - None for the benches.
     - None. A second simulation without the series resistance and with a strict Newton read 422.48 mV at 5 and 2.5 ps, 0.08 mV from the bench.
     - ``make transfer-check`` (listed as a miss of the check) and ``tests/cases/transfer/second_reading.tcl``.

Simulations
-----------

Both decks run the kit at tt and 27 C with one thread, after the kit's
``spinit`` is copied to ``.spiceinit`` in the run folder (``ngspice -b
deck``). D1 and D2 are ``sky130_fd_pr__diode_pw2nd_05v5`` instances, I1 and
I2 are ideal 50 nA sinks, and C1 and C2 are ideal capacitors, because these
are benches of the detector core and not of the layout. IN is an ideal source
without the 50 Ohm of the transfer row. Every burst starts at t = 0 from the
DC operating point with the burst off (OUTP = OUTN = 487.7 mV). The decks use
``.options method=gear maxord=2 trtol=20``, an unconfirmed candidate until
step 3 compares it with a fine-step trapezoidal reference. The one-period
mean is taken from the running integral of Vo on a uniform grid. The decks
are not yet run by any test.

Case 1 (``tests/cases/review/case1_detect_50mhz.sp``) drives IN with 1.0 V
plus a 50 mV, 400 MHz sine and holds REF at 1.0 V, with 4 um^2 diodes. The
ideal 5.3 pF stands for the first size of 5.27 pF. Halving the step from 5 to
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
   * - 4 pF (the plan)
     - 2.83 mV
     - 1.48 us
     - 74
   * - 2.42 pF (droop 5 % at tt, Vo = 413 mV)
     - 4.34 mV
     - 0.90 us
     - 45

The case as filed gave 2.7 mV at 400 ns and 1.5 us (78 cycles) for 4 pF,
close to these figures.

Case 2 (``tests/cases/review/case2_attack_mean.sp``) uses a 500 mV burst,
I1/C1 = 12.5 mV/us (50 nA, 4 pF) and D1 = D2 = 593 um^2 (perimeter 97.4 um).
The area was chosen so that the model's zero-bias cj at tt (1.35 fF/um^2)
gives 0.80 pF, 0.2 C1. At the zero-input bias the kit reports 1.08 pF, and the
ripple on Vo implies an effective 0.22 to 0.23 C1 during the burst. D2 was
made equal to D1 to keep the zero-input output at zero. The run is 8 us, and
the settled value is the one-period mean at its end.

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

The figures have not converged with the step, and steps of 0.625 ps and below
stopped with "timestep too small" under both gear and trapezoidal settings.
The case as filed gave a mean near 344 mV, 83 mV of ripple, a raw crossing at
about 0.1 us and a mean that needs over 1 us. Our finest run approaches those
figures, so the filed case is consistent with a finer step than ours. The
conclusion holds at every step, because raw Vo reaches 90 % 24 to 25 times
sooner than its mean.

Case 5 is a hand calculation at ff_hot with Vo = 413 mV and the MIM at 0.89 of
nominal.

.. list-table::
   :header-rows: 1

   * - C1 nominal (at ff_hot)
     - I1 = 50 nA fixed
     - I1 = 1.55 x 50 nA (ibias)
   * - 5.27 pF (4.69 pF), first size
     - 2.6 %
     - 4.0 %
   * - 4 pF (3.56 pF), the plan
     - 3.4 %
     - 5.3 %

Not run. The slicer, the detect bench, ibias and the bias-driven burst bench
do not exist yet, so cases 3 and 4 have no figure of ours, and case 5 has the
hand calculation only.
