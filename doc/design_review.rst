=========================
virbiq design review log
=========================

1 Findings on the plan
======================

The plan was read against the specification before design work, working
concrete cases through headroom, range, start-up, the logic's sequences and
the CPU time of the longest run. The table below keeps each finding that
could be shown, its severity, the fix, and the run or test that covers it.
The covering runs are benches of the sign-off configuration
``signoff/virbiq.toml``; a run marked "not built yet" does not exist in this
revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Test mode at tt, code 12: R_T is in series with the 1 kOhm next-stage
       input, so the pads read 3 kOhm x 8 uA, not 16 mV. Calibrating R_T with
       pd high saw the bypass switch closed.
     - serious
     - The bypass follows the level-shifted test_en. The tester (and the
       testmode bench) forces 10 uA with pd and test_en high, reads
       R_path = R_T + R_in, and divides the step by it.
     - Bench testmode, rows step_gain and step_f0, every corner. Bench
       calwrong, row cal_bypass_closed: the same calibration with test_en
       low reads about 0.53 of R_path.
   * - 2
     - fast_hot, code 0: the cascodes of the tuning branches carry only
       leakage and VCE of the HBT below reaches about 1.63 V.
     - serious
     - Tuning cascodes take their gate from a replica leg fed by a copy of
       I, pulled to vss in hold (pd or code 0). The sink-loop follower of
       INT1 and the I_LQ branch of QFB take the same gate, and the output
       cascode gate is pulled to vss in hold.
     - Bench vce, row vce_max in CI at codes 0, 1 and 31 and every
       corner: worst VCE of every npn13G2 through a supply ramp, a step to
       code 0 and back, and a pd pulse (section 4).
   * - 3
     - tt, 30 samples: the level shifts that carry the copies of I into
       INT1 are in the DC loop, so N = 12 junctions, not 8.
     - serious
     - N = 12 with n = 256 written-out instances on each loop junction.
     - Bench offset, row offset. The first cut has n = 1 and the row is
       pending.
   * - 4
     - testmode with 3,100 HBT instances and kit-cell logic risked CI time.
     - serious
     - clk_test is static in every bench but testmode; the divider is 64 at
       2 MHz; faults aim at short benches.
     - Run times in the sign-off logs.
   * - 5
     - f0 not centred: nF = 1.018 and about 1 pF of array and wiring
       capacitance per node.
     - serious
     - f0 = I/(2 pi nF VT C) with 32 pF per node, 31 pF of MIM.
     - Bench ac, row f3db_c12, every corner.
   * - 6
     - fast_hot, code 12: reading .noise across the 1 kOhm loads adds their
       noise; the band widens with bcs capacitors; QFB under X added noise.
     - serious
     - The noise bench senses the output currents through zero-volt sources
       and a controlled source; I_EQ, I_LQ = 9, 6.3 uA.
     - Bench noise, rows noise and sense_noise.
   * - 7
     - The pad pole was quoted at 32 MHz; it is 10.6 MHz and delays the step
       by about 15 ns.
     - minor
     - Figure corrected and carried in the step_f0 budget.
     - Row step_f0.
   * - 8
     - slow_cold, code 4: start-up slewed 35 pF by 1.15 V at 0.49 uA.
     - minor
     - State nodes precharged to a replica level in hold.
     - Bench startup, row startup, every corner.
   * - 9
     - Code 0 does not hold the output.
     - minor
     - Code 0 is no filter setting. Hold (pd or code 0) now also precharges
       the state nodes, so the output stays defined.
     - Bench vce steps to code 0 and back at codes 1 and 31 and prints
       VCE; row recovery_code0 prints the recovery time.

2 Cases of the second reading
=============================

The second reading of the plan raised two cases, each entered here with
what this revision does about it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - 10
     - Leaving code 0, or a supply ramp with pd low, can start the state
       nodes low while the cascode gates come up, so VCE approaches 2 V.
     - Hold is pd or code 0, and it precharges the state nodes and pulls the
       output cascode gate low. The INT1 follower and QFB cascodes share the
       tuning gate, which wakes with the DAC. The case held for the supply
       ramp with a valid code and pd low: the output transistors reach about
       1.65 V at slow_cold while the state nodes are still low. A power-on
       hold is needed and is not built yet; the case is listed as open.
     - Bench vce (``make vce``), section 4.
   * - 11
     - The offset row names no code; at code 1 the MOS copies of I carry
       1/31 of their code 31 current and match worse.
     - The offset is also judged at code 1 against the same limit.
     - Row offset_code1, 30 samples, pending.

3 Changes to the plan's circuit
===============================

Two blocks differ from the plan's description, and are recorded here so that
they get the same reading.

* The INT1 sink is a collector at the x node whose base sits at
  V(y) + VBE(I) - VBE(x). A follower carrying a copy of x, made by a readout
  transistor whose base is the x node, takes off VBE(x). The plan's
  exponential sink cannot discharge the node from its own emitter.
* Each level shift that lifts a state by VBE(I) injects I into the node below
  it, so the DAC sinks a copy of I at the input, x and y nodes.
* QFB is a four-junction loop VBE(I_EQ) + VBE(I) = VBE(I_LQ) + VBE(k I) whose
  output transistors sink k I from each y node.

4 VCE of every npn13G2
======================

The vce bench is the project row vce_max, run in CI at every corner and
at codes 0, 1 and 31 (codes 1 and 31 bound the tuning current, code 0 is
the hold). Each code runs three phases of 30 us: the supplies and code
pins ramp together in 10 us with pd low; from the operating point at the
code, a step to code 0 at 2 us and back at 12 us; and from the same
point, pd high from 2 us to 12 us. It reads VCE on every distinct
collector and emitter pair, so every instance of each array is covered.
The first cut's sweep (``make vce``), which read 1.62 V at tt and 1.65 V
at slow_cold on the output transistors during the supply ramp, is
superseded: the power-on hold of the bias block keeps hold asserted until
a detector at the precharge level sees every state node up, and a boost of
about 5 X into the precharge until ready brings the state nodes up in
about 3 us instead of 13 us. The runs reach their end since the test
logic no longer stalls KLU after the supply ramp (failure notes 45 and
46); copies of the deck at fast_hot and slow_cold read at most 1.27 V
(fast_hot, code 1, pd pulse), and the README gives the CI figure.

5 Findings on the first whole circuit
=====================================

The first whole circuit was read as netlists and benches and probed with
sensitivity runs at tt. The table below keeps each finding with its failing
case, the fix in this revision and the run that covers it. Figures quoted
as covering runs are those of the sign-off run named in the README's results
table unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, codes 1 and 12: a copy of I 1 % wide moves the differential
       output by 48 to 83 nA (INT1's two level-shift copies, INT2's
       injection into x and the DAC's sink there). Single 8 um by 4 um PMOS
       copies spread about 2.4 % at code 1.
     - serious
     - INT1's two level-shift copies of each half are binary arrays of PMOS
       unit sources on one gate line, switched by the code, each unit at
       I_LSB. INT2's level shift sits on a replica of x (a second readout of
       64 units, a PMOS mirror and a diode array of 64), so no copy of I
       meets the state node x.
     - Rows offset and offset_code1 (bench offset, 30 samples). The
       sensitivity run, ``make sens``, section 8.
   * - R2
     - tt: each of the eight DC-path junctions of a half weighs 181 to
       211 nA/mV, and with one instance each the offset was 7.0 uA at
       3 sigma.
     - serious
     - Arrays of 288 written-out units (nine units of 32, subcircuit
       virbiq_q32) on the LOG diode, INT1's six junctions and the OUT
       transistor of each half. Arrays of 64 on INT2's source and level
       shift, the x replica and QFB's sinks and I_EQ junction.
     - Rows offset and offset_code1.
   * - R3
     - tt and slow_cold, supply ramp with a valid code and pd low: output
       HBT VCE 1.62 V and 1.65 V.
     - serious
     - See section 6 and the power-on hold of the bias block.
     - Row vce_max (bench vce), every corner, codes 0, 1 and 31.
   * - R4
     - testmode: the AC fit was taken with test_en high and the counter
       unreset.
     - minor
     - The testmode bench takes its AC response with test_en low, so the
       logic is in reset, and raises test_en only in the transient.
     - Rows step_gain and step_f0.
   * - R5
     - Code 0 recovery had no printed figure.
     - minor
     - Bench recovery steps from code 0 to code 12 and prints the time to
       2 % of final.
     - Row recovery_code0.
   * - R6
     - virbiq_ctrl wrote the same eleven devices out for every signal.
     - minor
     - One level-shifter subcircuit, instanced per signal.
     - Reading of the netlist.

6 Findings on the revised plan
==============================

The revised plan was read against the first whole circuit with
single-device runs and copies of the ac bench. Each finding follows with its
fix in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The arrays add about 2.6 pF at x and 1.9 pF at y and pull f0 about
       8 % low.
     - serious
     - The MIM of each state node is four units of 70 um by 70 um
       (29.4 pF). An AC probe of the state nodes at 20 to 40 MHz read
       32.7 pF at x and 31.7 pF at y (tt, schematic).
     - Row f3db_c12, schematic and extracted core.
   * - V2
     - The junctions that set the level of x weigh up to 23 nA/mV at code 1
       through the readout's base current.
     - serious
     - Arrays of at least 64 on INT2's source and level shift, the x
       replica and QFB's sinks.
     - Row offset_code1.
   * - V3
     - testmode: one square-wave period is 128 clock edges, so the run
       would take 16 to 23 minutes with the arrays. No bench saved
       selectively.
     - serious
     - The divider counts 8, and the tester's 1 MHz clock is held until
       the DAC has settled and again after the sixth clock sets sq, so the
       run clocks 12 edges (4 us half periods); the run starts in
       power-down. Each bench saves only what it measures. The testmode
       runs took 495, 542 and 487 s at tt, slow_cold and fast_hot in
       ``signoff sim`` (failure note 35). CI time is in README section 2.
     - Run times in the sign-off logs, README section 2.
   * - V4
     - The unit gate line of the DAC settles slowly at pd release.
     - serious
     - The testmode bench holds the tester's clock for 30 us after the
       release.
     - Rows startup and step_gain at slow_cold.
   * - V5
     - The arrays lower u and y to about 0.44 V at a full-scale trough at
       fast_hot, where a cascoded or 0.3 V overdrive sink no longer fits.
     - serious
     - The sinks at u, y and the x replica are single low-overdrive NMOS
       devices with no switch or cascode. The x node has no sink.
     - Rows function, gain_dc and thd at fast_hot.
   * - V6
     - The single-device precharge replica sat about 0.16 V above an array
       node.
     - minor
     - The precharge replica is built at the arrays' density.
     - Rows startup and vce_max.
   * - V7
     - The area figure left out the PMOS units.
     - minor
     - Area restated in the datasheet's layout section.
     - Reading.

7 Changes to the circuit in this revision
=========================================

The following changes to the plan's circuit were made while closing the
corners, and are recorded here for the same reading.

* The x replica first took the follower's collector current through a PMOS
  mirror. Its lag raised Q at code 31 to 3.4 dB of peaking (failure note
  12). It is now a second readout of 64 units on x with its own cascode on
  the output cascode gate (vco).
* The damping k = I_EQ/I_LQ was 1.62 instead of 1.43. The arrays' nodes each
  carry about 29 nA a unit and add a lag of a few tens of nanoseconds that
  does not scale with the code. A larger k took it up at code 12, but not
  at code 31 once the core was extracted (failure note 25).
* The second readout and the replica diode of x now hold 288 units a half
  instead of 64, so the replica chain carries x instead of x 64/288. Its
  three nodes were the lag behind the peaking at code 31 (failure note 30)
  and its noise currents the largest share of the noise at fast_hot
  (failure note 31). The readout's base current loads x, which costs about
  0.3 dB of DC gain at code 4; the readout's and the replica's matching
  only moves the level of x.
* k tracks the code: the DAC's sink at qa returns 0.75 I, so I_EQ is 8 uA
  plus I/4 and k rises from 1.48 at code 4 to 1.73 at code 31, against the
  phase of the lag that remains, which grows with f0.
* The MIM units are 69 um on x and 71 um on y (from 71 um and 72 um), so
  both state nodes keep about 33.5 pF with the readout's load on x.
* Every bench runs with KLU, noopiter and chgtol=1e-16 (failure notes 28
  and 29); the noise bench runs Sparse, in one analysis, and the sense check
  has a deck of its own.
* The precharge gets a boost of about 5 X (XPFB, XSFB) until ready, and
  its four switches are 4 um wide instead of 1 um, so that the state nodes
  sit within about 20 mV of vpre while the boost flows. The state nodes
  reach their level about 3 us into the supply ramp instead of 13 us
  (failure note 36).
* The test logic divides by 8 instead of 16; at a 1 MHz tester clock the
  half period stays 4 us (failure note 35).

8 Offset sensitivity
====================

The following table gives the change of the differential output for one
perturbation at a time on the p half, from ``make sens`` (schematic, tt,
mismatch off, run on the revision that merged the unit-source DAC, before
the power-on hold). Junction rows put 1 mV in series with the base of the
whole array; copy rows make one copy of I 1 % wider.

.. list-table::
   :header-rows: 1

   * - Perturbation
     - Code 1 (nA)
     - Code 12 (nA)
   * - copy lsup, 1 % wider
     - 50.0
     - 80.6
   * - copy lsyp, 1 % wider
     - -36.9
     - -54.8
   * - copy lsxp, 1 % wider
     - 12.7
     - 2.2
   * - sink snup, 1 % wider
     - -1.7
     - -24.2
   * - sink snyp, 1 % wider
     - -7.0
     - -0.7
   * - sink snxp, 1 % wider
     - -1.2
     - -1.3
   * - LOG diode, 1 mV
     - -180.4
     - -212.6
   * - INT1 u level shift, 1 mV
     - -180.6
     - -212.8
   * - INT1 source, 1 mV
     - 186.3
     - 220.9
   * - INT1 y level shift, 1 mV
     - 154.2
     - 217.9
   * - INT1 follower, 1 mV
     - -152.8
     - -210.4
   * - INT1 readout, 1 mV
     - 141.8
     - 217.0
   * - INT1 sink, 1 mV
     - -152.9
     - -210.4
   * - OUT transistor, 1 mV
     - 202.8
     - 222.4
   * - INT2 x readout, 1 mV
     - 39.6
     - 3.5
   * - INT2 x replica, 1 mV
     - -46.7
     - -4.3
   * - INT2 level shift, 1 mV
     - -46.7
     - -4.3
   * - INT2 source, 1 mV
     - 44.3
     - not run

The copies qfbs, irep and qfbk are shared by both halves and moved the
output by less than 0.1 nA. The QFB junction rows were not run in the time
available. With the unit sigmas of the DAC (0.2 % for a copy unit, about
1 % for a sink at code 1) the copies give about 100 nA at 3 sigma at
code 12 and about 65 nA at code 1.

9 Findings while drawing the core
=================================

Drawing the integrators raised one case that reaches beyond the core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The kit's DRC deck recommends at most 4,000 npn13G2 emitters a chip
       (npn13G2.bR). The two integrators held 3,968 without dummies and
       4,384 with a dummy row at each array edge. With the replica of x at
       288 units a half (section 7) they hold 4,864 without dummies, and
       the whole filter about 6,500.
     - serious
     - The dummy rows are left out. The count follows from the offset row,
       which needs 288 units on each of the sixteen DC-path junctions, and
       from the noise and peaking rows, which need the replica of x to carry
       all of x. The rule is a recommendation of the kit for a whole chip;
       the core's DRC reports it, and it stays open in signoff/pending.
     - DRC of signoff/virbiq_core.toml; signoff/pending.

10 Corner crossings
===================

The shortest bench of the whole filter, ac, was run outside CI at three
corners beyond the three of the sign-off, with the extracted integrator
core. slow_cold itself (ss, wcs, 3.0 V, -20 C) is a corner of every CI run.
The first run (``make crossings``, revision 1be3b36) used Sparse; the
second (``signoff sim crossings/virbiq_crossings.toml ac --at
code=4,12,31``, revision b21230c) used KLU (failure log, note 40). A
third run repeated passive_fast with KLU once the extracted HBTs ran with
self-heating off (failure log, note 43). The table below gives the three
rows of the bench, each the worst of codes 4, 12 and 31, from the second
run, and from the third for passive_fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - f-3dB, code 12
     - Worst DC gain
     - Worst peaking
   * - fast_hot_low (ff, bcs, 3.0 V, 85 C)
     - 517.4 kHz
     - -0.49 dB (code 4)
     - 0.41 dB (code 31)
   * - passive_slow (MOS ff, HBT bcs, res and cap wcs, 3.3 V, 27 C)
     - 431.7 kHz
     - -0.38 dB (code 4)
     - 0.16 dB (code 12)
   * - passive_fast (MOS ss, HBT wcs, res and cap bcs, 3.3 V, 27 C)
     - 511.1 kHz
     - -1.10 dB (code 4), missed
     - 0.61 dB (code 31)

Peaking holds at the three crossings (the earliest run of this section
read 1.36 to 3.08 dB at code 31, before the x replica carried x). With KLU
the fast_hot_low run at code 12, which found no operating point with
Sparse, ended and met its rows. One case is open and listed in
signoff/pending. At passive_fast and code 4 the Sparse run read a DC gain
0.1 dB past its limit: the wcs HBTs have the lowest beta, and the second
readout's base current loads x most at the lowest current (review log
section 7). The second run's KLU run of that case found no operating
point in 12 minutes; the third ended all three codes in 23 s to 35 s each
and read the same -1.10 dB at code 4, f-3dB 511.1 kHz at code 12 and
peaking 0.61 dB at code 31. The other benches were not run at the
crossings.

With the 232-unit core and the flat X, ``signoff sim
crossings/virbiq_crossings.toml ac --corner passive_fast`` on revision
3c24d06 read gain_dc -0.89 dB at code 4, f-3dB 523.6 kHz at code 12 and
peaking 0.59 dB at code 31, so that case now holds and has left
signoff/pending. The project's row at code 1 read -3.17 dB there, which
its pending row records.

11 Findings on the drawn core and its repairs
=============================================

The drawn core and the repairs that followed it were read against the
clean-clone runs of the sign-off and against copies of their decks. The
table below keeps each finding with its failing case, the fix in this
revision and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - virbiq_core at every corner: its row f3db_c12 sat on the whole
       filter's ac bench, which holds seven blocks with no layout, and a
       configuration of kind analog judges only benches of drawn cells.
     - serious
     - The row reads the bench core_ac: INT1 and INT2 alone, extracted,
       with PTAT sources and kit devices at the blocks' densities standing
       in for the input cell, the DAC's copies and sinks, the cascode-gate
       replicas, QFB's damping sinks and OUT. It reads f-3dB of v(y) over
       v(u). ``signoff sim`` of core_ac read 427.7, 468.3 and 517.1 kHz at
       slow_cold, tt and fast_hot on revision 0f8cfd6, against 426.9, 469.1
       and 519.0 kHz from the whole filter.
     - Row f3db_c12 of signoff/virbiq_core.toml at every corner.
   * - C2
     - Code 12: the AC fit of gain, f0 and Q took about 150 ns of excess
       lag as a lower f0 (343.8 kHz at tt, rms log error 0.26), so
       step_f0 read +11 %.
     - serious
     - The fit takes gain, f0, Q, one real pole and a delay, and refuses a
       poor fit (E2).
     - Row step_f0; fit tests of measure.lagfit.
   * - C3
     - tt, ac bench: DC gain -2.42 dB at code 1, -1.26 dB at 2 and -0.66 dB
       at 4; -2.91 dB at code 1 at slow_cold. The readouts draw about
       30 nA from each x whatever the code.
     - serious
     - Open. A return of the base current of a sensor array fed by a copy
       of x at the readouts' density, into x and into gy, met the row at
       every corner, but its slow mirror left a doublet in the passband
       that the testmode reading refused, so it was taken out (failure
       log, notes 60 and 62 to 64, 67).
     - Project row gain_dc_code1, listed in signoff/pending.
   * - C6
     - tt: the output drifted 0.22 mV in the 0.5 us before the sq edge and
       still rang at the end of the 4 us window.
     - minor
     - The sixth clock comes 6 us after the inn step and the reading takes
       8 us after the edge. The drift is 1.7 uV at tt.
     - Row step_f0, every corner (failure log, note 58).
   * - E1
     - The record linearized to 50 ns placed the sq edge 21 ns late, so the
       step's f0 read 1.3 % high.
     - serious
     - The deck writes the raw time points, and the reading refuses an
       edge that it cannot resolve.
     - Row step_f0; step tests with an edge 3.5 ns off a 50 ns grid.
   * - E2
     - A fit with a delay alone moved f0 with its band, from 407.6 to
       387.8 kHz between the 2x and 5x bands at tt.
     - serious
     - A biquad with one real pole and a delay over the band up to 3 times
       f-3dB. A fit whose f0 moves more than 0.5 % between the 2x and 4x
       bands is refused. step_f0 read -9.57 % (tt), -9.32 % (slow_cold)
       and -9.99 % (fast_hot) in ``signoff sim`` of revision f5a989e, its
       true figure.
     - Row step_f0; fit tests with known pole and delay, with neither,
       with drifts both ways and with a poor fit refused.
   * - E3
     - The design review's reading of the repairs (Review of the repairs,
       E3) puts the step at -5.4 % with half the excess lag and -3 % with a
       quarter. The largest single cut, the
       output collector node, took 12.6 of the 157 ns with an ideal
       regulated cascode and read -8.58 % at tt.
     - serious
     - None in this revision. The lag is the arrays' junction capacitance
       at their currents, set by the 288 units on each DC-path junction
       that the offset row needs, so 5 % needs fewer DC-path junctions.
       The row stays open with three recorded attempts (failure log,
       notes 24, 37 and 59).
     - Row step_f0, listed in signoff/pending.
   * - E4
     - Code 1: injecting a fixed 29.8 nA into each x moves the DC gain from
       -2.42 to -1.21 dB (tt) only, because the base current grows with x.
     - serious
     - Open with C3. A return must serve gy as well as x, because a return
       into x alone restores the DC gain but takes f-3dB at code 1 to
       31.7 kHz (note 62), and it must stay flat to several times f0.
     - Project row gain_dc_code1, listed in signoff/pending.

12 Emitter count
================

The kit recommends at most 4,000 npn13G2 emitters a chip (npn13G2.bR). The
following table gives every junction array of this revision, counted from
the schematics, with the offset sensitivity of section 8 (1 mV on the base
of the whole array, tt, code 12, with PTAT X at 6 uA; the flat X of 5.44 uA
scales each figure by about 0.91) and the 3-sigma share that the array's
units buy at the kit's unit spread of 2.6 mV of VBE.

.. list-table::
   :header-rows: 1

   * - Array
     - Units a half
     - Emitters
     - DC path
     - Sensitivity (nA/mV)
     - 3-sigma share (nA)
   * - LOG diode
     - 288
     - 576
     - yes
     - 213
     - 98
   * - INT1 u and y level shifts, source, readout, follower, sink (six)
     - 232 each
     - 2,784
     - yes
     - 210 to 221
     - 108 to 113 each
   * - OUT transistor
     - 288
     - 576
     - yes
     - 222
     - 102
   * - INT2 x readout and x replica
     - 232 each
     - 928
     - no
     - 3.5 to 4.3
     - 2
   * - INT2 level shift and source
     - 64 each
     - 256
     - no
     - 4.3
     - 4
   * - QFB diode and sinks
     - 64 and 64 (diode shared)
     - 192
     - no
     - not run
     - not run
   * - Precharge replica and ready detector
     - 232 and 32 (shared)
     - 264
     - no
     - none, off the signal path
     - none
   * - Single devices (QX, bias stacks, QFB tuning pair)
     - 1
     - 6
     - no
     - shared by both halves
     - none

The drawn core (INT1 and INT2) holds 3,968 emitters and the whole filter
5,582. With equal sensitivities s on J DC-path junctions, a unit spread
sigma_u and a 3-sigma target T, the least total on the DC path is
N = 9 (J s sigma_u)^2 / T^2. With J = 16, s = 195 nA/mV (flat X),
sigma_u = 2.6 mV and T = 408 nA (the 420 nA design point less about
100 nA of the copies of I), N is 3,560, and with all 500 nA given to the
HBTs 2,370. The DC path holds 3,936 today.

The changes that bring the count down follow, each with its cost. Only
the first is built.

.. list-table::
   :header-rows: 1

   * - Change
     - Core
     - Whole filter
     - Cost
   * - Every core array at 232 units (built, with flat X)
     - 3,968
     - 5,582
     - Offset 389.0 and 306.7 nA at 3 sigma (codes 12 and 1, 30 samples,
       flat X, CI of revision 3c24d06), 452.5 and 364.7 nA with PTAT X;
       step_f0 -9.29 % at tt against -9.57 %; f3db_c12 up about 2 %;
       noise at fast_hot 7.81 nA against 9.16 nA with the flat X.
   * - INT2's x readout and replica at 64 units a half
     - 3,296
     - 4,910
     - Peaking at code 31 and noise at fast_hot rose when this was last
       tried with a slow cascode (failure log, note 30); not run again
       with the fast cascodes of finding L3 (failure log, note 69).
   * - LOG and OUT at 232 units
     - 3,968
     - 5,470
     - About 3 % more offset.
   * - Precharge replica at 64 units with X scaled to its density
     - 3,968
     - 5,414
     - The precharge level then depends on a 3.6:1 current ratio.
   * - Eleven DC-path junctions or fewer (a four-junction INT1)
     - about 2,000 less
     - under 4,000
     - Not buildable as planned: its mirrors cannot be both matched and
       fast (findings F1 to F3).

The whole filter therefore stays over 4,000 with sixteen DC-path junctions
(signoff/pending, npn_count), while the drawn core passes with 32 to
spare, too few for dummy rows (58 emitters an array; core_dummies).

13 Findings on CI time, the emitter count, the step lag and the flat bias
========================================================================

The findings of the last three readings of the design follow, each with
its failing case, the fix in this revision (or the reason for none) and
the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C4
     - The drawn core held 4,864 npn13G2 emitters and the filter about
       6,500, against the kit's 4,000 a chip (npn13G2.bR).
     - serious
     - Every core array at 232 units (3,968 emitters), with flat X to hold
       the offset margin (L5, F4). The count of every array and the
       changes that would lower it further are in section 12.
     - DRC of signoff/virbiq_core.toml; offset rows.
   * - C5
     - CI took 37 minutes on 8 cores in the last clean-clone run, against
       30.
     - serious
     - Fewer emitters (the match of INT1 falls with the square of its
       count), the two integrators extracted side by side with the
       project tests, vce, startup and recovery at a charge tolerance of
       1e-15 (failure log, notes 61 and 67), one clock edge less in
       testmode, and the output-array fault aimed at function_typ, one
       transient run at tt, in place of gain_dc's nine AC runs (caught at
       -1.22 dB, extracted core, by ``signoff run --only faults`` on
       revision 9123d26 and in the CI of 332f80f). The clean-clone CI of
       revision 332f80f took 21 minutes (1,284 s), the longest run 397 s,
       and that of revision 752716a, with the fast cascodes of L3,
       25 minutes (1,477 s), the longest run 447 s.
     - The README's CI split.
   * - C7
     - virbiq_dac wrote the same fifteen devices out for each of its nine
       copies of I.
     - minor
     - virbiq_dacsw holds one copy's units, switches and dumps and is
       instanced per copy. A script compared the flattened device list
       with the old one (135 devices, equal), and the 30 samples of the
       offset bench at tt read 432.09 and 361.71 nA as before.
     - Offset rows.
   * - E5
     - CI's budget and the emitter budget did not add up.
     - serious
     - CI as C5. The emitter section (section 12) counts every array and
       states the whole-filter target, which sixteen DC-path junctions
       cannot meet.
     - The README's CI split; section 12.
   * - L1
     - The lag budget of the failure log leaves out the forward path from
       x into INT2's source.
     - serious
     - The node-phase run (``make nodephase``, tt, code 12, extracted
       core) puts the path from x to gx at 43.6 ns with the slow cascodes
       and 34.6 ns with the fast ones; the loop bench's 59.1 ns also holds
       17.7 ns of INT1's follower drawn through the gy level shift, so both
       readings stand for their own quantity (failure log, note 68, whose
       table replaces the budget of note 47).
     - step_f0, listed in signoff/pending; the node table.
   * - L2
     - Halving the lag outside the loop does not reach 5 %.
     - serious
     - None within the offset row; the row is out of reach with three
       records in the lock and a fourth, the fast cascodes of L3, in the
       failure log (note 69).
     - step_f0, listed in signoff/pending.
   * - L3
     - The output cascodes and the second readout's cascodes run in
       strong inversion, about 17 ns of lag each.
     - serious
     - The four cascodes at vco and their replica at 20 um/1 um in four
       fingers, in weak inversion: crp's lag from 19.2 to 9.5 ns, cop's
       from 18.1 to 9.8 ns, step_f0 -8.39 % at tt against -9.29 %, peaking
       at fast_hot and code 31 0.34 dB against 0.51 dB, vce_max 1.253 V
       (failure log, note 69, the row's fourth record).
     - step_f0, peaking, vce_max.
   * - L4
     - The test pad's lag differs between the step (R_T in series) and the
       AC fit (bypass closed).
     - minor
     - R_T stays at 2 kOhm: the pad lags 15.5 ns with the bypass open and
       8.7 ns closed; at 0.5 kOhm step_f0 read -7.99 % at tt against
       -8.39 %, 0.4 points for half the tester's signal (failure log,
       note 69).
     - step_f0.
   * - L5
     - The drawn core can pass 4,000 emitters at 232 units a junction.
     - serious
     - Taken with flat X (failure log, note 66). The fitted pole at tt fell
       from 82.3 to 70.2 ns and step_f0 read -9.0 % at tt.
     - DRC of the core; offset rows.
   * - F1 to F3
     - The four-junction INT1's mirrors cannot be both matched and fast,
       its noise reads 10.9 to 12.6 nA at fast_hot, and its new transistor
       sees 2.2 to 2.4 V of VCE.
     - fatal for that change
     - Not built, for these three reasons.
     - The plan's section on the flat bias.
   * - F4
     - The flat bias must give about 5.4 uA at tt to keep 5.06 uA at
       -20 C at every resistor and HBT corner.
     - serious
     - X is a PTAT part plus VBE over 200 kOhm of rppd: 5.44 uA at tt in
       the filter, 5.10 uA at -20 C at the worst corner of the bias cell
       alone (failure log, note 65), and 5.078 uA at that corner in the
       whole filter (``make xbias`` on the circuit of revision 404116b;
       the spread over the resistor and HBT corners is in the datasheet,
       section 4).
     - function at slow_cold; noise at fast_hot; offset rows.
   * - F5
     - A VBE over R reference has a zero-current state, and ready watched
       only the state nodes.
     - serious
     - QX runs from a copy of iref, and ready waits for X/8 to pass
       0.5 uA PTAT, held 1 pF longer; X is within 0.04 % of its value at
       ready at tt and 0.13 % at fast_hot.
     - startup and vce_max at every corner.
