==========================
virbiq design failure log
==========================

Each entry gives what failed, its cause and its fix, in the order met.

1 Kit MOS written as M devices
==============================

The first core netlists did not load in ngspice ("could not find a valid
modelname"). The kit's sg13_hv_nmos and sg13_hv_pmos are subcircuits, so an
instance named with M finds no model. Every MOS is now an X instance.

2 Tuning cascodes off in the first exploration run
==================================================

The first operating point of the core showed no output current and the
state nodes near ground. The replica leg that sets the tuning cascode gate
(vct) was not fed by its copy of I, so vct sat at 0 V and the source
transistors of INT1 and INT2 had no collector current. The replica leg is
fed from the DAC's irep output, joined to vct.

3 Bench figures lost between analyses
=====================================

The ratio and noise benches printed nothing for f3db_ratio and
in_noise_na. ngspice keeps a measure's result as a vector of the plot in
which it ran, so a later analysis no longer sees it by name. Each such
result is now carried to the next analysis in a control variable.

4 No input vector for the THD reading
=====================================

The tran bench wrote no data file, because the current of an independent
current source is not a vector in ngspice. The bench writes the known input
tone from the time vector instead.

5 Power-down operating point does not converge
==============================================

Benches that started with pd high stopped at the operating point, and the
transient fallback failed too. In power-down most nodes of the core float.
Every bench now starts powered and takes pd high later, and the harness
gives start values to the log nodes. Newton still missed the operating point
at code 31 until those start values were given, and a shunt of 1 TOhm on
every node (the rshunt option) was added for the same reason.

6 HBT self-heating stalls at zero current
=========================================

With pd asserted the transient stopped with a time step too small in the
INT1 source transistor. The self-heating network of npn13G2 misbehaves at
zero current. The core and bias HBTs run with selft=0; at a few microamperes
the rise is under 0.1 K.

7 VCE over 1.5 V after pd release
=================================

The vce bench read 1.75 V at tt: the INT1 follower and the I_LQ transistor of
QFB had a fixed cascode gate, which rose at once on release while their
emitters waited for the DAC to wake up. Both cascodes now take the tuning
gate vct, which follows the DAC's replica leg. The run then read 1.53 V on
the output transistors during the supply ramp at code 0, where the state
nodes were still below their precharge level and the output transistors
carried no current under a fully biased cascode. The output cascode gate is
now pulled to vss in hold as well as in pd. With the supply ramped at code 0
the worst VCE at tt was then 1.22 V; note 10 covers a ramp with a valid code.

8 Logic simulation stalls in the kit cells
==========================================

The testmode bench stopped with a time step too small on a node inside the
tie-high cell, then on inner nodes of flip-flops. The tie cell was removed by
feeding the synchroniser and test_on registers from live nets. The kit
cells' inner nodes hold less charge than ngspice's default charge tolerance,
so the testmode deck sets chgtol=1e-16; this also keeps the flip-flops from
capturing on the wrong edge. clk_test carries a 50 fF pin load.

9 Repeated time points in the tester's data
===========================================

The step reading refused the transient data because ngspice writes the same
time twice at breakpoints. The testmode bench linearizes the two vectors onto
the run's 20 ns step before writing them.

10 VCE over 1.5 V during a supply ramp with a valid code
========================================================

Once the vce bench ramped the supply with a valid code set and pd low, the
output transistors read 1.62 V at tt and 1.65 V at slow_cold just after the
ramp. The state nodes start near 0 V, so the output transistors carry almost
no current while their cascode gate is already up. Hold acts only for pd and
code 0, so nothing precharges the nodes during the ramp. The fix is a
power-on hold that holds the precharge until the supply and the state nodes
are up; it is not built yet, and the case is listed in signoff/pending.

11 VCE sweep runs stop at the hold steps
========================================

Several runs of the vce bench stop with a time step too small just after a
step into hold, on nodes that lose every current there (the QFB base node and
the bias replica stacks). Slower code edges and a finer time step each
moved the stop to other runs without clearing it, and a Newton iteration
limit of 100 (itl4, kept in the configuration) changed none of the failing
runs. Holding the replica stacks' inner nodes to vss in hold was also tried;
it made the fast_hot start-up run stop at the pd edge, so it was taken out.
The sweep is a make target until every run completes; it is not a CI row.

12 Peaking from the lag of the x replica
========================================

With the junction arrays in place and INT2's level shift moved onto a
replica of x, the ac bench at tt read 574 kHz at code 12 with 1.1 dB of
peaking, and 3.4 dB at code 31. The first replica took the follower's
collector current (a copy of x) through the follower cascode and a PMOS
mirror of 72 um2 devices into a diode array of 288. Every node of that chain
is an array at about 29 nA a unit, whose pole lies at a few MHz, and the
chain lagged V(x) by about 13 degrees at 1.2 MHz. The lag does not scale with
the code, so it raised Q most at code 31. A lighter mirror (w 6 um, l 2 um)
left 2.3 dB. The replica is now a second readout of 64 units with its own
cascode and a 4 um by 2 um PMOS mirror into a diode array of 64, and the
damping k = I_EQ/I_LQ was raised from 1.43 to 1.62 to take up the remaining
lag. The ac bench then read 490 kHz at code 12 with 0.08 dB of peaking and
0.51 dB at code 31 (tt, schematic).

13 Second readout without a cascode
===================================

The first form of the second readout had its collector on the PMOS mirror
diode, about 2.3 V above its grounded emitter. DC gain at code 4 rose to
+1.67 dB, because the device ran past its rated VCE and its base current
into x changed. An sg13_hv_nmos cascode on the output cascode gate (vco) now
holds its VCE like that of the output transistors.

14 Operating point of the arrays takes 90 s
===========================================

With about 5,600 npn13G2 instances each operating point took about 90 s.
The direct Newton solve never converges, because the level-shifter latches
are bistable, and ngspice spent 500 iterations on it before gmin stepping.
The start values now match a code 12 operating point of the arrays. The
option noopiter, which sends every run straight to gmin stepping, took
about 35 s at tt, but at fast_hot and code 31 gmin stepping alone did not
converge in 15 minutes of CPU, while the direct solve followed by gmin
stepping converged in 4 minutes. The option was taken out of the
configuration and kept only in the offset bench, whose samples all run at
tt.

15 Looser tolerance stops the testmode run
==========================================

A testmode run with reltol=1e-3 took half the time points of one with
reltol=1e-4, but stopped at 10.2 us with a time step too small in the
cascode bias stack of the bias block. The run keeps reltol=1e-4.

16 Copies of I off in the first DAC-only run
============================================

A bench of the DAC alone read every copy at 0.39 to 0.90 of its ideal value.
Its hold pin was wired to the name of a voltage source rather than a node,
so the hold gates floated and drew idref current. The bench now drives the
holdh node.

17 Sinks 7 % to 22 % over the diode
===================================

The first sinks at u were 80 um by 10 um and the others 40 um by 5 um, at
one W/L. The threshold voltage of sg13_hv_nmos depends on L, so the u sinks
carried 7 % to 22 % more than the diode. The diode and every sink are now
one 56 um by 7 um size, and agree within 1 %.

18 Time step too small at the power-on release
==============================================

The first vce runs with the power-on hold stopped at 15.7 us at tt, first in
the vct replica stack and then in the vco stack. Hold let go within a
nanosecond, so the stacks' currents stepped at once. The stacks now keep
their current in hold behind a switch, with 50 nA keep-alive currents on
the vct stack and on the QFB node qc (the latter in hold only), and holdh
and holdhb move over about 0.3 us.

19 Time step too small on a code edge at fast_hot
=================================================

The recovery run at fast_hot stopped 3 ns into the code edge, before any
hold, with the named device moving between the bias stacks from one fix to
the next. This is also where note 11's runs had stopped. The level
shifter's cross-coupled latch nodes had no wire load, so the latch flipped
faster than the time-step control could follow. Wire loads of 2 fF on both
latch nodes cleared it.

20 LVS refused the integrators' schematics
==========================================

The first LVS of the drawn core stopped because the schematics held the
kit's cparasitic wire loads, which LVS takes as ideal elements. The drawn
integrators' wire loads are removed from their netlists, because the
extraction now supplies the wiring.

21 Metal1 area at the MOS gate contacts
=======================================

DRC found M1.d (minimum Metal1 area, 0.09 um2) at the gate contacts of the
MOS devices in the core, where the poly contact left about 0.04 um2 of
Metal1. Each contact now gets a 0.6 um by 0.2 um Metal1 pad.

22 Recommended count of npn13G2 emitters
========================================

The kit's DRC deck counts npn13G2 emitters against a recommended limit of
4,000 a chip (npn13G2.bR). The kit cell draws its emitter window twice, and
the deck counted both, so the layout script merges the duplicate shape in
its copy of the cell, which leaves the geometry unchanged. With dummy rows
at the array edges the two integrators came to 4,384 devices, so the dummy
rows were left out and the core has 3,968. The whole filter has about
5,600 npn13G2, so the rule cannot hold once LOG, OUT and QFB are drawn.
This is entered in the review log and in signoff/pending.

23 LVS port mismatch after the replica change
=============================================

The core drawn from the first replica of x had ports fcp and fcn in INT1
and no vco in INT2, and LVS failed on ports once the second readout took
its place. The core was redrawn to the new netlists.

24 f0 from the step reads high against the AC fit
=================================================

The testmode bench at tt read step_f0 at +12.4 % (f0 from the step
428.6 kHz, from the AC fit 381.4 kHz) with step_gain met at -0.13 dB. The
AC response has about 25 degrees of excess phase at f0: the arrays' nodes at
about 29 nA a unit lag by tens of nanoseconds, and the part of that lag
outside the loop (the input node, INT1's u level shift and the output
cascode node) bends the phase of the AC response, which the fit of gain,
f0 and Q to magnitude and phase takes as a lower f0 and a higher Q
(1.04), while the step's overshoot gives Q = 0.78. A delay model of the
biquad reproduces the split: 70 ns outside the loop moves the two readings
8 to 11 % apart, while the same delay inside the loop leaves them within
0.1 %. Two design changes were run. Raising k from 1.43 to 1.62 (note 12)
took up the lag inside the loop and brought peaking under 1 dB, but does
not act on the lag outside it. A 0.57 pF feed-forward capacitor from u to x
in each half, to cancel the lag of INT1's u level shift, left a step run
with an ideal 8 uA input step (outside the bench, tt) at 6.13 % against
6.16 % without it, so it was not kept. The row stays open in
signoff/pending.

25 Peaking at code 31 with the extracted core
=============================================

With the drawn and extracted integrators and the power-on hold merged, the
ac bench read 2.07 dB of peaking at code 31 at tt, 2.00 dB at slow_cold and
2.30 dB at fast_hot, where the schematic of the same netlists had read
0.51 to 0.55 dB. Code 12 rose from 0.08 dB to 0.40 to 0.48 dB, and code 4
stayed under 0.07 dB. The growth with the code points at lag from poles
that do not scale with I, at nodes biased by x (the follower node k, the
replica of x and the cascode nodes), to which the extraction adds the
wiring of trunks that run the full width of each cell. The two changes
were merged together and their shares were not separated. A larger k
cannot take up a lag that grows with the code: k = 1.9 would bring code 31
under 1 dB but leave Q near 0.68 at code 12, whose f-3dB would then fall
about 17 %, below 384 kHz at slow_cold. The row stays open in
signoff/pending. Shorter trunks on the k, replica and cascode nodes and a
smaller share of array capacitance on them are the next changes to try.

26 Looser logic tolerances stop the testmode run
================================================

The testmode bench was first run with chgtol=1e-15 and trtol=20, which in a
bench of the logic alone took 3,687 time points for 36 clock edges against
8,445 at chgtol=1e-16. In the whole circuit the run then stopped with a time
step too small in the vco stack of the bias block (XQCO), at the test_en
edge (0.3 us) at slow_cold and at the first clock edges (37 us) at
fast_hot, and at tt the run passed the 30 minutes that a run may take. The
bench is back at chgtol=1e-16 with the default trtol. A run of it at
slow_cold outside CI passed the test_en and pd edges but stopped at
36.5 us, at the first clock edges, with a time step too small in the vct
stack of the bias block (XQT2), after 21 minutes on one core. The bias
replica stacks, which note 18 already found sensitive to fast edges, are
the next place to look. The testmode rows are listed in signoff/pending.

27 vce runs stop with a time step too small
===========================================

In the clean-clone CI run, 10 of the 12 vce runs stopped with a time step
too small: at tt and codes 1, 4 and 31 at 16.3 us in an extracted INT2
transistor, at fast_hot at 10.7 us in the bias replica stacks (XQT2 and the
precharge replica), and at slow_cold at 35.1 us or 60.1 us, on the code and
pd edges, in XQCO or XQT2. Only the two runs that start at code 0 finished,
at 0.73 V (tt) and 0.79 V (slow_cold). The worst VCE read before a stop was
1.32 V (slow_cold, code 31, INT1 follower). Two changes came into these
runs at once after the last vce run of the power-on hold: the extracted
core and a maximum step of 100 ns instead of 60 ns, which was set to bring
each run under 10 minutes. Their shares were not separated. The row
vce_max is listed in signoff/pending.

28 Every operating point took 90 s
==================================

Runs of about 5,600 npn13G2 spent about 90 s in each operating point: 500
iterations of a direct solve that never converged, then about 1,000 of gmin
stepping, at about 40 ms an iteration with Sparse 1.3. A run of the offset
bench outside CI took 86 s, of which the transient was 5 s. With KLU and
noopiter the same operating point took 486 iterations in 11 s at tt, and
670 to 960 iterations in 13 to 20 s at slow_cold and fast_hot at codes 4,
12 and 31 (the ac deck of the extracted core, outside CI), with the same
f-3dB and peaking to four digits. Note 14's hang of gmin stepping at
fast_hot and code 31 did not recur with KLU (897 iterations, 18 s). The
configuration now selects KLU and noopiter for every run. ngspice refuses a
noise analysis with KLU, so the noise bench selects Sparse itself and holds
a single analysis: a second analysis in the same run solves its operating
point again from the start (1,673 more iterations with noopiter turned off
between the two).

29 Code edges stop runs with a time step too small
==================================================

The recovery run at fast_hot still stopped 3 ns into the code edge with
KLU, with a time step of 1e-19 s in the vco stack of the bias block. The
stop did not move with ideal resistors in place of the rppd resistors of the
bias stacks and the output, with self-heating off in every extracted
npn13G2, with gmin at 1e-15 or abstol at 1e-10, or with a 100 ns code edge
(it then stopped at 1.033 us). With chgtol=1e-16, which the testmode bench
already carried for the kit's logic cells, the same run passed the edge and
read 9.67 us of recovery at fast_hot. chgtol=1e-16 is now in the
configuration for every run.

30 Peaking at code 31: the lag of the x replica, measured
=========================================================

The peaking at code 31 (note 25) was taken apart in the ac deck of the
extracted core at tt and code 31 (2.07 dB) by adding 0.2 pF to each half at
one node at a time: the replica mirror gate fc raised it by 0.79 dB, the
readout collector cr by 0.36 dB, the replica diode xr by 0.14 dB and the
follower node k by 0.01 dB. The lag is the second readout's chain of three
nodes at x 64/288, about 1.3 uA, and not the follower or the trunks. Two
changes were run, outside CI unless named.

- Second attempt, k tracking the code: the DAC's sink at qa returns 0.64 I
  instead of I, and I_EQ falls from 9 to 8 uA, so k = (8 uA + 0.36 I)/I_LQ
  rises from 1.49 at code 4 to 1.86 at code 31, as the phase of a fixed
  lag grows with f0. Peaking read 0.24 to 0.66 dB at codes 4, 12 and 31 at
  all three corners, f3db_c12 445 to 545 kHz.
- Third attempt, the replica at the current of x: the second readout and
  the replica diode hold 288 units a half, so the chain carries x and its
  poles move up. With k tracking by 0.36 I, code 31 then read 0.001 dB and
  990 kHz, too damped, so the sink at qa returns 0.75 I (k from 1.48 to
  1.73). The ac bench (signoff sim, tt) read 0.14, 0.27 and 0.32 dB at codes
  4, 12 and 31, f3db_c12 469.1 kHz, with MIM units trimmed to 69 um on x and
  71 um on y for the readout's load on x. The readout's base current also
  loads x, which moved gain_dc at slow_cold and code 4 from -0.47 to
  -0.80 dB.

31 Noise at fast_hot from the x replica
=======================================

A noise run at fast_hot and code 12 with a summary for each device (outside
CI) put the second readout's shot noise (about 6 nA a half), the replica
mirror's channel noise (3.5 nA a device) and the DAC copies and sinks that
carry the level-shift current into and out of xr (3.5 to 5.1 nA a device)
ahead of every junction array. Each is a noise current at a node of about
1.3 uA, where it moves the level of xr and so INT2's source current. With
the readout and the replica diode at 288 units a half (note 30) the same
run read 8.79 nA against 11.38 nA.

32 The core exceeds the kit's recommended npn13G2 count
=======================================================

With 288 units on the second readout and the replica diode, the integrators
hold 4,864 npn13G2 emitters, and the core's DRC reports the kit's recommended
limit of 4,000 emitters a chip (npn13G2.bR) on virbiq_int1; the placement
reported is the chip extent, since the rule counts all emitters of the
layout it checks. The spec rows noise and peaking need the current in the
replica chain, so the count stays, and the rule is listed in signoff/pending
(review log, finding D1).

33 vce runs cannot finish within the bench budget
=================================================

A vce run at tt and code 1 outside CI (the first revision's netlists, KLU)
reached 14 us in 1,459 s: 66,527 Newton iterations for 2,560 time points,
about 26 an accepted point, against 888 iterations for the first 3 us and
2,376 for the first 6 us. The costly stretch is the power-on precharge
after the supply ramp, in which vpre and the four state nodes charge from X
at about 45 mV/us. Ideal resistors in place of the rppd resistors (15,653
against 16,156 iterations to 9 us), reltol=1e-3 (14,747) and Sparse in
place of KLU (the same count, slower) did not change it. The bench now
stops each run after 600 time points, about ten minutes on one core, and
prints no figure unless the run reached its end; a run at tt and code 0
under the earlier budget of 1,500 points stopped at 12.4 us after 25
minutes. The row vce_max stays in signoff/pending.

34 One offset sample found no operating point with KLU
======================================================

In a sim of the offset bench at tt (30 samples each of codes 12 and 1,
KLU), sample 17 of code 12 found no operating point: dynamic and true gmin
stepping and source stepping failed with a singular matrix at xr, then the
transient operating point. KLU has no absolute pivot tolerance. The same
sample with Sparse read 193.4 nA; with rshunt=1e10 and KLU it read
148.8 nA, so a stronger shunt was not taken. The offset bench selects
Sparse. With that sample the 30 samples of code 12 read -12.5 nA mean and
151.9 nA sigma, -468.4 nA at 3 sigma; code 1 read -346.3 nA.

The clean-clone CI run of revision 5c2bc2b then showed two more runs that
KLU cannot serve: the planted output-array fault's ac run at fast_hot and
code 31 found no operating point (gain_dc had no figure there, so the fault
was not counted as caught), and the new sense bench's noise analysis, which
ngspice refuses with KLU. The same fault run with Sparse and noopiter,
outside CI, read -1.13 dB. The ac and sense benches now select Sparse.

35 The testmode run passed too many clock edges
===============================================

The testmode run at tt took 8,083 time points to 44 us and stopped there,
at a clock edge 1.2 us before its end, with a time step too small in the
vco stack of the bias block (XQCO), after 22 minutes on one core. A copy of
its deck run to 36 us, before the first clock edge, took 2,669 points in
6.5 minutes, 0.11 s a point with rejected points counted: 856 in the first
microsecond (the test_en and pd edges) and 963 in the microsecond after
the pd release, 20 a microsecond elsewhere. A bench of the synthesised
logic and its two level shifters alone took 6,898 points for 38 clock edges
with 5 ns edges, about 170 points an edge, most within the nanosecond in
which the flip-flops switch; 20 ns and 50 ns edges took 7,257 and 7,607.
The clock phase of 36 edges was therefore about 15 minutes of the run.

Fix: the divider counts 8, so sq changes every fourth clock and a 1 MHz
tester clock gives the same 4 us half period as 16 at 2 MHz. The tester
gives six clocks, the sixth of which sets sq, and then holds its clock; the
step reading takes the tester's half period (4 us) in place of a second
edge. The transient starts in power-down with test_en high, so the run no
longer passes the test_en and pd edges at its start; the AC run still takes
the normal-mode operating point from the sources' DC values.

36 The vce run crawls after the power-on hold
=============================================

Third attempt at the vce runs' cost, a design change. The state nodes
(about 33 pF each) charged from X alone, about 45 mV/us, so the power-on
hold lasted to about 16 us into the run. The precharge now gets a boost
of about 5 X until ready (XPFB through XSFB, gate on ready), and the four
precharge switches are 4 um wide, since at 1 um the boost dropped about
140 mV across them and ready would have risen with the state nodes still
that far below vpre. In a copy of the vce deck at tt and code 12 (all
nodes of the bias block saved), ready rose at 6.6 us with xp at 0.546 V
against vpre at 0.569 V, where the unboosted run had vpre at 0.21 V at
8.5 us. The run still did not finish: it reached 9.1 us in 412 s (1,100
points, 16,492 Newton iterations) and 14.9 us in 32 minutes. After the
release the DAC's unit gate line slews from vdd (it is pulled there in
hold), so the tuning copies and the cascode gate vct rise at about
85 mV/us, and while the cascodes are part-way up Newton takes about 15
iterations a point at steps near 8 ns. The same slew follows the code 0
step and the pd pulse, so most of the 105 us run is spent in it. The
recovery (code 0 to 12) and startup benches with the boost read 11.4 us
and 21.6 us at tt. A faster drive of the gate line, or a gate line kept
biased in hold with the units dumped, is the next change to try. The row
vce_max stays in signoff/pending.

37 Step f0 against the AC fit, read at every corner
===================================================

With the testmode runs finishing (note 35), ``signoff sim`` of the testmode
bench at code 12 read step_gain at -0.18 dB (tt), -0.27 dB (slow_cold) and
-0.12 dB (fast_hot), met, and step_f0 at +11.0 %, +10.6 % and +11.2 %,
missed. At tt the step read f0 381.7 kHz and Q 0.82, the AC fit 343.8 kHz
and Q 1.16, while the same AC response has f-3dB 469.0 kHz and 0.27 dB of
peaking, which a second-order response without delay cannot give: the fit
leaves an rms log error of 0.26. With a pure delay added to the fitted
form (a scan outside the measurement, on the same ac.dat), the error falls
to 0.025 at 150 ns, where f0 is 405.8 kHz and Q 0.83. The response carries
about 150 ns of excess delay, about 38 degrees at f-3dB, which bends the
fit's f0 more than the step's time to peak. Note 24 traced it to the
arrays' nodes at about 20 nA a unit; the two design changes run against it
(note 24) did not close the row. It stays in signoff/pending.

38 Two corner crossings open
============================

The ac bench at the three crossings outside CI (review log, section 10)
read gain_dc -1.10 dB at code 4 at passive_fast (MOS ss, HBT wcs, res and
cap bcs), 0.1 dB past its limit. The cause is the second readout's base
current on x, which costs most at the lowest tuning current and the lowest
beta. At fast_hot_low (ff, bcs, 3.0 V, 85 C) the code 12 run found no
operating point within 30 minutes: ngspice reported a NaN in the
temperature limiting of an HBT and Sparse's gmin stepping did not end. The
extracted npn13G2 instances lose the instance setting selft=0, so their
self-heating is on. No fix was run; both cases are listed in
signoff/pending.

39 The ac run at tt and code 31 found no operating point with Sparse
====================================================================

In the clean-clone CI run of revision 1be3b36 the ac run at tt and code 31
did not end within the command's 30 minutes: after ngspice reported a NaN
in the temperature limiting of an HBT, Sparse's dynamic gmin stepping did
not finish, so gain_dc and peaking had no figure, the planted output-array
fault, which gain_dc must catch, could not be counted as caught, and the
run ended in SIGNOFF FAIL after 78 minutes. The extracted npn13G2 instances
of INT1 and INT2 carry only nx (the extraction drops selft=0 of the
schematic), so their self-heating is on. Copies of that run's deck outside
CI: with KLU it ended in about 3 minutes and read gain_dc -0.14 dB and
peaking 0.32 dB; with Sparse and gminsteps=0, or with Sparse and without
noopiter, the same NaN came and the run did not end. An option sparse given
in the control block did not change the solver. The ac bench selected
Sparse because with KLU the planted output-array fault's run at fast_hot
and code 31 found no operating point (note 34), so neither solver serves
all of its runs yet. No fix was run; the next changes to try are an
extraction that keeps selft=0 on the integrators' HBTs, or start values for
the fault's operating point so that the ac bench can return to KLU.

40 The ac bench back on KLU
===========================

With the precharge boost and the x replica in place, KLU now finds the
operating point of every ac run. ``signoff sim`` of the ac bench with KLU
(codes 4, 12 and 31 at tt, slow_cold and fast_hot) ended all nine runs in
22 to 37 s each and read gain_dc from -0.80 dB (slow_cold, code 4) to
-0.10 dB and peaking at most 0.37 dB, the same figures as the Sparse runs
of the 1be3b36 CI. A copy with the planted output-array fault applied
ended all nine runs too and read gain_dc from -1.82 dB to -1.13 dB, so
the row catches it at every corner and code. The NaN in the temperature
limiting of an extracted HBT is still reported, but KLU's gmin stepping
completes after it. The ac bench no longer selects Sparse. The offset
bench keeps Sparse: with KLU, sample 19 of code 12 at tt found no
operating point (the eight other samples whose run time was read took
28 to 60 s each). At the
corner crossings outside CI, KLU ended the fast_hot_low run at code 12,
which Sparse could not, but found no operating point at passive_fast and
code 4 (review log, section 10).

41 The DAC gate line kept biased in hold
========================================

Fourth attempt at the vce runs' cost, a design change run outside CI and
not kept. In hold the DAC kept its reference and gate line running, with
every unit switched to its dump (the code bits gated by holdhb in the
control block), and only power-down stopped them, so that the gate line
would not slew after code 0 or the power-on hold. A detector (one unit on
ug against a sink of 0.75 I_LSB) kept the hold until the line had come
down after pd release. With that detector in the hold logic, the recovery
bench's operating point at tt and code 12 failed with KLU (gmin and source
stepping both failed), and a copy of the vce deck at tt and code 12 took
time steps of a few nanoseconds in a repeating pattern from 7 us on, which
points at the hold toggling with the detector; with a latch on the
detector's output, gmin and source stepping failed at that operating point
too. Without the detector the operating point was found, but the vce copy
at tt and code 12 reached only 8.6 us in 7 minutes, no further than
before (note 36), so the gate line's slew is not what costs the time after
the power-on hold; what does was not found. The change was set aside;
vce_max stays in signoff/pending.

42 The offset bench on KLU with a larger gmin
=============================================

To cut the offset bench's share of CI (7,848 s of the 48-minute CI of
revision 36bc42a, all Sparse), KLU was tried again with gmin raised from
ngspice's 1e-12 S to 1e-11 S, which is 7 pA across a junction at 0.7 V
against 20 nA a unit. Copies of two samples' decks ended in 35 s and 50 s
and read 26.76 nA and -83.20 nA, against 26.76 nA and -83.74 nA with
Sparse; sample 19 had found no operating point with KLU at 1e-12 S.
``signoff sim`` of the whole bench at tt with that setting (30 samples
each of codes 12 and 1) then found no operating point in four samples
(samples 4, 11 and 14 of code 12 and sample 9 of code 1), so the offset
bench keeps Sparse, and its run time stays in signoff/pending (bench_cpu).

43 Self-heating on in the extracted integrators
===============================================

Magic writes each npn13G2 of INT1 and INT2 as ``npn13g2 nx=1`` and drops
the schematic's selft=0, so the kit's self-heating network came back on all
4,864 extracted units. That is behind the NaN in the temperature limiting
(notes 38 to 40), Sparse's long gmin stepping in the offset bench and
KLU's missed operating points there (notes 34 and 42). At 20 nA a unit
the heating is far below a millikelvin, so the schematic's setting holds
for the drawn devices too. ``make pex`` now runs ``signoff extract`` on the
two integrators and sets selft=0 on each npn13G2 of Magic's netlist
(layout/pex_selft.py), and the whole filter's configuration simulates those
netlists (its cells' ``extracted`` key), which the command checks against
the schematic and against Magic's capacitance. Copies of the CI decks of
revision 2720f28 with that change alone: the offset samples that had
failed with KLU (4, 11, 14 and 19 of code 12, 9 of code 1) and the
slowest with Sparse (17 of code 12, 981 s) ended in 35 s to 46 s with
KLU and read the Sparse figures to four digits. ``signoff sim`` of the
offset bench at tt (60 runs, KLU) then took 2,459 s in all, at most 61 s
a run, and read offset -444.1 nA and offset_code1 -359.0 nA, as in CI. The
offset bench no longer selects Sparse.

44 Newton iterations, not steps, cost the vce runs
==================================================

Fifth attempt at the vce runs' cost, run on copies of the CI deck at tt and
code 31 outside CI. Self-heating off in the extracted HBTs (note 43) alone:
8.25 us in 306 s, against 8.5 us in 396 s before, so about the same rate.
A looser relative tolerance (1e-3): 9.4 us in 7.5 minutes, most of it
after the power-on release near 6.5 us. A design
change to the DAC, a boost on its gate line (a small replica of the units
sets the level, a sense device on ug against a 1.25 x mirror raises a gate
k, and a 25 uA sink pulls ug down while k is high, off in hold): k rose at
7.5 us and vdd - ug grew from 0.30 V to 0.60 V between 8 and 9 us, but the
run to 9 us still took 380 s, with 779 time points (223 rejected) and
14,689 Newton iterations, 19 a point; loading the devices of the 62,277
equations took 304 s of it. With an iteration limit of 10 or 25 a point
the counts were the same; with a charge tolerance of 1e-14 the run took
496 points and 14,928 iterations in the same time. The same deck with the
boost reached 14.4 us in 35 minutes. So what costs the time after the
release is Newton's iterations at each point, whatever the step and the
gate line do, and which devices need them was not found. The boost and the
tolerance changes were not kept; vce_max stays in signoff/pending.

45 KLU stalls on the test logic's reset synchroniser after a vddd ramp
======================================================================

The vce runs' cost after the power-on release (notes 33, 36, 41 and 44)
came from the test logic. A copy of the vce deck at tt and code 31 with the
test logic replaced by two 0 V sources on sq and test_on reached 9 us in
48 s with 1,989 Newton iterations, against 380 s and 14,689 iterations
with it; with the logic's outputs left unloaded it was as slow as with the
logic. The logic alone, with vddd ramped from 0 to 1.2 V in 10 us and
12 us simulated, took 31,575 iterations for 894 time points with KLU, 559
for 195 with Sparse, 254 with vddd held at 1.2 V and 289 with the ramp
starting at 0.4 V; the first synchroniser flop's slave node then rang by
about 3 mV from point to point. A larger gmin, a 1 nS shunt on every node,
100 MOhm on every inner node of the kit cells, trapezoidal integration
and other iteration or charge limits left it as slow. The nor2b and the
two synchroniser flops alone reproduce it (33,949 iterations); without the
first flop they take 413, and with sync[0] fed to the second flop through
an and2 with test_en, or through two inverters, 362 and 376. The second
stage of the synchroniser now loads sync[0] & test_en, which is the same
value whenever the reset is released, so the logic's function is
unchanged. The logic alone then took 425 iterations for 156 points, and
copies of the old vce deck with the new netlist ran at about 10 us a
minute after the release, where they had run at 0.2 to 0.4 us a minute.

46 The vce bench split into three runs
======================================

With the logic fixed (note 45), copies of the 105 us vce deck with a
3,000-point budget still stopped at 60 to 75 us after 400 to 474 s (tt
code 31, slow_cold code 1, fast_hot code 4): each event (the supply ramp
and release, the step into code 0 and out of it, pd high and low) cost
about 500 points at about 3 iterations a point. The bench is now three
runs of 30 us each (phase 1: supply ramp; phase 2: code 0 from 2 us to
12 us; phase 3: pd high from 2 us to 12 us, both from the operating
point at the code), with the same 3,000-point budget, and the row runs
codes 0, 1 and 31, which bound the tuning current and the hold, in place
of 0, 1, 4 and 31. A looser relative tolerance (1e-3) was tried and
stopped the run with a time step too small at the code step.

47 The excess delay of step_f0, measured by node
================================================

To pick the next change against step_f0 (notes 24 and 37), a copy of the
ac deck of revision 2720f28 at tt and code 12 (extracted core, self-heating
off) saved the internal nodes, and the delay of each stage was read from
its phase at 10 to 40 kHz. Outside the loop: the input node 23.4 ns
(about 5.4 pF on the input diodes at X, 2 pF of it the source), INT1's
u level shift 16.5 ns, and the output stage 26.2 ns, of which 16.7 ns is
the output arrays' collector node (about 3 pF if the output cascode runs
at X in weak inversion) and about 8 ns the test pad node; 66 ns in all,
which
the delay model of note 24 puts at 8 to 11 % between the two readings.
Inside the loop the x replica lags x by 34.6 ns. No single stage carries
enough to close the row; the largest that a change can reach is the
collector node, where a regulated output cascode would take most of its
16.7 ns. That change was not run; it touches the output's hold and VCE,
and step_f0 stays in signoff/pending with two design changes run. This
budget left out the forward path from x into INT2's source; the node table
of note 68 replaces it.

48 The gate netlist reads X in Icarus 12
========================================

The logic testbench on the synthesised gate netlist reported 186 failures
and 224 unknown outputs with /usr/bin/iverilog (Icarus 12), with and without
-gspecify. The kit's flip-flop models take D, CLK and RESET_B through the
delayed nets of their $setuphold checks, which Icarus 12 leaves undriven.
Icarus 13 drives them, and the bench script now refuses any version older
than 13.

49 The Verilog netlist reordered the SPICE netlist
==================================================

Writing the Verilog gate netlist straight after synthesis changed the
instance order of the SPICE netlist that the analog benches simulate,
because write_verilog sorts the design's cells. The synthesis script now
saves the design before the power pins are added and writes the Verilog
netlist last from that copy, and the SPICE netlist is byte for byte as
before.

50 The flow's power grid did not fit a 50 um core
=================================================

The first flow run of the test logic stopped in the power grid with
PDN-0185 (insufficient width for the TopMetal1 straps) on a 50 um core.
The core is now 100 um in a 140 um die, which the kit's stock grid fits.

51 The model's f-3dB falls short at high codes
==============================================

The first cut of the model (log-domain biquad with finite beta, Early
voltage, capacitor spread, node lags and shot noise, parameters from the
tuning and units block benches and the netlists' node capacitance) was
run against the whole filter's ac bench at tt (`signoff sim
signoff/virbiq.toml model --corner tt --at code=4,12,31` on revision
54799d0). It read f-3dB -0.74 % off at code 4, -4.68 % at code 12 and
-5.66 % at code 31, against the specification's 3 %. The model's Q is
0.62 at code 12 and 0.56 at code 31, while the transistors peak by 0.27
and 0.32 dB, which needs Q near 0.8. The lags inside the loop (the x
replica chain, the y level shift and INT1's follower) raise Q as f0
grows, and the model counts too little of them. Not yet mended; the next
step is to take those lags from a block bench of the replica chain at the
code rather than from the summed node capacitance (note 52).

52 The model's loop taken from its admittances
==============================================

A block bench of the loop was added to the model. It holds the core with
the extracted INT1 and INT2 and the schematic bias, DAC, QFB, log and
output blocks, drives each state node in turn while the other node and u
are held at AC ground, and sweeps from 1 kHz to 10 MHz. At tt and code 12
it read 35.1 pF at x and 34.8 pF at y, against 34.3 and 32.6 pF summed
from the netlists. The path from x into INT2's source lags by 70.6 ns and
the path from y into INT1's sink by 42.6 ns near f0, against poles of 34.9
and 24.8 ns from the node capacitance, and both keep their gain, so they
are delays. The conductance at x falls from 2.0 uS at DC to 0.8 uS at
400 kHz.

Attempt 2 took only the two delays, as all-pass terms, and read f-3dB
+4.8 % to +8.5 % off at every corner and code, because the state
capacitances summed from the netlists were still too small. Attempt 3
also took the state time constants, the losses and the fall of the
conductance at x from the loop bench, and read -0.14 % to +0.79 % at
every corner and code, worst +0.79 % at fast_hot and code 31, with the
model's Q 0.77 to 0.82 (`signoff sim signoff/virbiq.toml model --corner C
--at code=N`, revision 810362e, one corner and code a call). Row
model_f3db is met. The loop bench costs about 50 s of CPU a run, since
each of its two AC sweeps solves its own operating point.

53 The vce runs ended before the peak at code 1
===============================================

The three 30 us phases of the vce bench ended 18 us after each release,
and at code 1 the loop takes about 35 us to settle after hold. At tt,
vce_rdrn read 1.282 V at the last point of the code 0 phase and was
still rising. A 72 us copy of the pd phase peaked at 1.294 V, 21 us after
the release, where the 30 us run had read 1.141 V. Most of the time
points sit in about 20 ns after each code or pd edge, where the level
shifters switch, and few in the steady stretches between them. The bench
is now two 70 us runs a corner (power-up at code 31, then code 0 and
code 1; a pd pulse at code 1), each going on for 40 us after its last
release. They read 1.301 V at tt, 1.319 V at slow_cold and 1.272 V at
fast_hot (`signoff sim signoff/virbiq.toml vce --corner C` on revision
fba2590) in about 1,760 s of CPU, against 4,982 s for the 27 runs.

54 The testmode run's time sits at the clock edges
==================================================

The testmode bench was changed to take R_path from two DC points and to
start the step from the settled operating point in normal mode, which
leaves out 34 us of its 43.2 us transient. The run at tt still took
508 s against 539 s in CI before (`signoff sim signoff/virbiq.toml
testmode --corner tt` on revision fc42c9f, figures within 0.03 % of the
old deck's). A copy of its transient that wrote the raw time points
showed about 290 of them after each clock edge pair of the test logic
and 8 in each 400 ns between pulses, and a copy with 95 ns clock pulses
in place of 495 ns took the same number. The six clocks that the logic
needs set the run time, so the bench keeps 1 MHz clocks of 50 % duty. A
copy run at a relative tolerance of 1e-3 halved the time points but read
the step gain 6 dB low, so the tolerance stays.

55 Newton from the settled voltages failed at fast_hot
======================================================

The transient benches start Newton from tables of settled node voltages
(`make nodeset`). At fast_hot, Newton from the settled voltages did not
converge within 60 or 500 iterations, and the gmin stepping that followed
took 141 s, where a whole run from the harness nodeset took 30 s. The
tables are written for tt and slow_cold only, and each table switches
Newton on itself, so a run with no matching table is solved as before.

56 The step's edge was read 21 ns late
======================================

The testmode bench wrote its record linearized to 50 ns, so the sq edge,
which the level shifter drives within a nanosecond, was placed midway
between two samples. On the raw record of the tt run of revision f5a989e
the 50 ns record reads the step's f0 at 383.5 kHz against 378.5 kHz from
the true edge at 10.0035 us. The deck now writes the raw time points, the
reader keeps the later row of a repeated breakpoint time, and the step
reading refuses an edge whose neighbouring samples lie more than 0.2 % of
the time to peak apart. In the runs they lie 9 to 17 ps apart.

57 The AC fit took the excess lag as a lower f0
===============================================

The fit of gain, f0 and Q read f0 343.8 kHz and Q 1.16 at tt with an rms
log error of 0.26, because the arrays' lag bends the phase. The fit is
now a biquad with one real pole and a delay over the band up to three
times f-3dB. On the same record it reads 418.5 kHz, Q 0.83, 82.3 ns and
74.8 ns with an rms log error of 0.0016, and f0 moves 0.41 % from the band
up to 2 to the band up to 4 times f-3dB. A fit whose f0 moves more than
0.5 % between those bands, or whose rms log error passes 0.01, is refused.

58 The step's levels were still moving
======================================

The sq edge came three clocks after the inn step, when the output still
drifted by about 1 % of the step, and the 4 us window ended while the step
still rang. On the tt run of revision f5a989e a 4 us window reads the
step's f0 at 376.4 kHz against 378.5 kHz with 8 us (342.5 against
346.3 kHz at slow_cold). The sixth clock now comes at 10 us, 6 us after
the inn step, and the reading takes 8 us after the edge. The drift in the
0.5 us before the edge is 1.7 uV at tt. The quiet time adds about 140
time points, and the runs took 450 to 523 s.

59 Third attempt on step_f0: the output collector node
======================================================

With the step read from its true edge against the fit with a pole and a
delay (notes 56 to 58), step_f0 reads -9.3 % to -10.0 %, and the fit puts
157 ns of excess lag in the response at tt (82.3 ns pole, 74.8 ns delay).
The largest single cut that note 47 names is the output arrays' collector
node, which a regulated output cascode would hold still. Its bound was
run first, on a copy of the testmode run of revision f5a989e at tt
(outside CI): each output cascode's gate was driven by an ideal amplifier
of gain 30 that held its collector node at its operating level. The lag
fell by 12.6 ns to 142.8 ns (79.7 ns pole, 63.1 ns delay, f0 429.3 kHz,
Q 0.81), peaking fell from 0.27 to 0.19 dB, and step_f0 read -8.58 %
against -9.57 % (the fit's f0 moved 0.56 % between its 2x and 4x bands,
so the row's reading refuses that record, and the figure was read from
the 3x band by hand). A transistor booster would add a bias branch, a
power-down path and a loop of its own at the output's VCE for at most one
point of the ten that the row needs, so it was not built. Halving the
lag needs fewer DC-path junctions, since the lag is the arrays' junction
capacitance at their currents (review log, finding E3), and step_f0 stays
in signoff/pending with its three attempts (notes 24, 37 and this one).

60 First attempt on gain_dc_code1: a slow base-current return
=============================================================

The DC gain falls as 1/code because the two readouts draw about 30 nA
of base current from each x whatever the code (review log, findings C3
and E4). The first attempt, run on a branch outside the product, added a
block beside the core for each half: 32 units on the replica xr carried
a copy of x at the readouts' density, a PMOS mirror fed that copy into a
second 32-unit array whose base an NMOS follower drove, and a 1:12 PMOS
mirror returned the follower's current, the array's base current, into x.
The ratio was 12 rather than 18 because the follower of INT1's sink
already returns y/beta through gy. `signoff sim` of the ac bench with the
extracted core read the DC gain at code 1 at -0.19 dB (tt), -0.29 dB
(slow_cold) and -0.18 dB (fast_hot), against -2.42 dB and -2.91 dB before,
with 128 npn13G2 more. Two faults kept it out. The follower carries only
the base current, about 2 nA, into the base capacitance of its array, so
the return rolls off within the passband at code 1: its gain fell by
about 16 % between 5 and 100 kHz, and f-3dB at code 1 read 31.3 kHz at tt
against 39.1 kHz, so the error moved from DC into the passband rather
than going. A first cut with 1 pF across the follower read +1.49 dB and
f-3dB 11.7 kHz. The vce run at slow_cold, part 1, also stopped at its
3,000-point limit at 48.7 us and printed no figure. A return that follows
the signal needs the follower biased well above the base current with
that bias taken out again, or readouts that draw less from x, and the
next attempt starts there. gain_dc_code1 stays in signoff/pending with
this attempt recorded.

61 A looser charge tolerance stops the testmode run at slow_cold
=================================================================

The vce, startup and recovery runs spend nearly all their time points at a
few code, pd and supply edges (about 260 of the 2,335 points of vce part 1
at tt fall within 20 ns of the code 0 edge). A copy of each vce part at tt
with chgtol=1e-15 in place of 1e-16 read the same vce_max within 0.03 mV in
1,749 and 1,544 accepted points against 2,335 and 2,011, and 195 s of
analysis against 329 and 288 s. trtol=14 on top of it stopped at the pd
edge with a time step too small in XQCO. The three decks now carry
chgtol=1e-15, and ``signoff sim`` of startup and recovery at slow_cold read
25.11 us and 13.45 us, as the CI of a8ba363 had. The testmode deck with the
same setting read at fast_hot in 334 s but stopped at slow_cold at 3.5 us,
on the first clock edges, with a time step too small in XQT2, as note 26
had found with trtol=20 as well. It keeps the configuration's 1e-16.

62 Second attempt on gain_dc_code1: a full-density return
==========================================================

The second attempt took a copy of x from INT2's replica with 288 units a
half, fed its emitter current into a 288-unit sensor at the readouts'
density, and returned the sensor's base current through a PMOS mirror of
8:15:8 (3 um2 units) into x and into gy, with 1.9 pF of MIM at x for the
readouts' base charge that the return cancels. It added 1,152 npn13G2.
``signoff sim`` of the ac bench with the extracted core (288-unit arrays,
PTAT X) read the DC gain at code 1 at -0.24, -0.32 and -0.22 dB and its
f-3dB at 36.2, 32.5 and 40.5 kHz at tt, slow_cold and fast_hot, with
f3db_c12 at 445.3, 405.2 and 493.3 kHz. The MIM cost about 5 % of
f3db_c12 because the return fades above about 300 kHz, and the next
attempt did the same with a third of the emitters, so this one was not
carried to offset, noise or vce. A cut at 2:1 into x, with the sensor's
collector 0.1 V below its base, fell into a second operating point at
fast_hot (-6.49 dB, 93.6 uA in the sensor): at a return of two readouts'
base current or more, INT1's DC balance has a second solution at large x.

Runs on copies of the tt ac deck showed why note 60's return lost f-3dB.
An ideal return into x alone read 0.00 dB and 31.7 kHz, because INT1's
follower also draws x/beta from gy, about 8 % of I at code 1; an ideal
return into x and gy read +0.07 dB and 37.3 kHz, 1/12 of the code 12
figure. A return must serve both nodes.

63 Third attempt on gain_dc_code1: mirror mismatch in the return
================================================================

The third attempt used 96-unit copy and sensor arrays (x/3 at the
readouts' density), a mirror of 3:17:9 in 1.5 um/2 um units and no MIM.
The ac bench read -0.20, -0.28 and -0.19 dB at code 1 (38.0, 34.2 and
42.2 kHz) at tt, slow_cold and fast_hot, but the 30 samples of the offset
bench at tt read offset_code1 at 505.7 nA (3 sigma 473.5, mean +32). The
return's mirror works in weak inversion: a 1 % wider x output moved the
output by 11.2 nA at code 1, the diode by -7.1 nA and 1 mV on the copy
array by 27.4 nA, and the samples implied about 72 nA sigma a half. The
mirror units went to 1.5 um/6 um, three times the area, which read
offset_code1 475.8 nA and the DC gain at code 1 at -0.23, -0.31 and
-0.21 dB (288-unit arrays, PTAT X). That return was taken.

64 The return after the 232-unit arrays
=======================================

The return's copy array sits beside INT2's replica of x, so when the
replica went from 288 to 232 units a 96-unit copy would have carried
0.41 x instead of x/3, a return of 2.3 readouts' base current, past the
second operating point of note 62. The copy and the sensor went to
80 units each (0.345 x at the readouts' density) and the x output of the
mirror to 16 units, 1.84 readouts. With the flat X of note 65 and the
232-unit core, ``signoff sim`` on revision 6887596 read the DC gain at
code 1 at -0.27 dB (tt), -0.40 dB (slow_cold) and -0.19 dB (fast_hot), and
the 30 offset samples at tt read 401.1 nA (code 12) and 391.8 nA (code 1).

65 Flat class-A bias: three faults on the way
=============================================

X is now a PTAT part from iref (about 2 uA at tt) plus VBE of QX over
200 kOhm of rppd (about 3.45 uA at tt), on a gate line of its own. Three
faults were met. An NMOS pull-down on rdy, driven by the X comparator,
stopped the operating point at tt in gmin stepping, source stepping and
the transient operating point alike; a series PMOS switch in the ready
detector's mirror converges by gmin stepping in about 32 s. Ready then
rose at 3.0 us with X at 74 % of its value, because the gate line slews on
X itself; 1 pF on the comparator's output holds ready until X is within
0.04 % at tt, and startup grew from 22.6 to 25.2 us at tt and from 25.9
to 29.0 us at slow_cold. QX without a cascode sat at 1.65 V of VCE; a
cascode gated at co2 holds it at 0.31 to 0.37 V. rppd was chosen over
rhigh for its spread (10 % against 25 %) and drift (+170 against
-2300 ppm/K). The bias cell alone, at DC, gives X at 5.46 uA at tt and at
5.10 to 5.94 uA over the MOS, resistor and HBT corners at -20 C, the least
at MOS ss, HBT bcs and resistor wcs; in the whole filter X reads about
0.35 % lower (5.44 uA at tt, 5.14 uA at slow_cold), so that worst corner
sits at about 5.08 uA, 0.4 % above the 5.06 uA it must keep, with no
mismatch included.

66 The core at 232 units a junction
===================================

Every 288-unit array of INT1 and INT2 is now seven 32-unit and one 8-unit
array, 232 units, which brings the drawn core from 4,864 to 3,968 npn13G2
emitters, under the kit's 4,000 (npn13G2.bR). Each 232-unit junction is
drawn as 8 rows of 29 a half, p and n interleaved about one centroid.
With PTAT X, ``signoff sim`` on revision 8b652a0 read offset 452.5 nA and
offset_code1 364.7 nA from the 30 samples at tt (437.9 and 380.5 nA from
100 samples), a rise of about 8.6 % where the arrays alone would give
11.4 %, because the copies of I also contribute. x lost about 0.5 pF of
junction capacitance, so f3db_c12 rose by about 2 % (478.0 kHz at tt).
The fitted pole of the testmode run at tt fell from 82.3 to 70.2 ns and
step_f0 read -9.01 % against -9.57 %, far from the 5 % of its row. make
pex took 197 s against about 255 s, most of it signoff's match of INT1.
Dummy rows are not drawn: one at the top and bottom of each array would
add 58 emitters an array, 696 on INT1 alone, against 32 to spare.

67 The base-current return breaks the testmode reading
======================================================

The clean-clone CI of revision 1d83188, with the return of note 64 in the
filter, met gain_dc_code1 at every corner but stopped two of the three
testmode readings: the AC fit's f0 moved -0.60 % (tt) and -0.80 %
(slow_cold) between the bands up to 2 and 4 times f-3dB, past the 0.5 % at
which the reading refuses the fit (fast_hot read -0.34 %, against -0.41 %
at tt before). The return carries a few nA through a PMOS mirror in weak
inversion, so it fades far below f-3dB at code 12 and leaves a doublet of
about 0.2 dB in the passband, which the biquad with a pole and a delay
cannot follow. A return fast enough to stay flat to several times f0 needs
its mirror biased far above the base current with that bias taken out
again, whose mismatch lands on x (note 62). The return was taken out of
the filter and is kept as attempts/virbiq_bcomp_a4.spice; gain_dc_code1
stands in signoff/pending with four recorded attempts.

The same CI stopped vce part 1 at tt at the code 0 edge (20.0 us) with a
time step too small in QX, the flat bias's new transistor, at the charge
tolerance of 1e-15 of note 61. The vce deck went back to the
configuration's 1e-16, and the CI of revision 1d93e84 stopped the same run
at 7.45 us, during the supply ramp, again in QX. QX's collector and base
carried no wire load at all; with 20 fF on each, as on the other bias
nodes, a copy of that run's deck read vce_max 1.303 V at tt. startup and
recovery passed at every corner at 1e-15 and keep it.

68 The lag, node by node
========================

Findings L1 and L4 of the review log asked where the excess lag of the
step sits: the review's arithmetic put the forward path from x into INT2's
source at 30 to 35 ns, the model's loop bench at 70.6 ns (note 52). The
node-phase deck (benches/nodephase.sp, ``make nodephase``, outside CI)
drives the whole filter as the ac bench does, at tt and code 12 with the
extracted core, and reads the lag of each stage as the phase of its node
against the node before it over 2 pi f, averaged from 10 to 40 kHz. It was
run on revision f32bba8 (the slow cascodes) and on the fast cascodes of
note 69 (revision 404116b). The table below, in ns, replaces the budget of
note 47.

.. list-table::
   :header-rows: 1

   * - Stage
     - Read against
     - f32bba8
     - 404116b
   * - Input node, inp
     - input current
     - 24.5
     - 24.5
   * - INT1's u level shift, gu
     - inp
     - 14.1
     - 14.1
   * - Second readout's collector, crp
     - x
     - 19.2
     - 9.5
   * - Replica mirror's diode, fcp
     - crp
     - 9.5
     - 10.3
   * - Replica, xr
     - fcp
     - 8.9
     - 8.9
   * - INT2's level shift, gx
     - xr
     - 5.9
     - 5.9
   * - Forward path, x to gx
     - x
     - 43.6
     - 34.6
   * - INT1's y level shift, gy (in the loop)
     - y
     - 41.6
     - 41.5
   * - Output collector, cop
     - y
     - 18.1
     - 9.8
   * - Test pad, tp, bypass closed
     - cop
     - 8.6
     - 8.7
   * - Test pad, tp, bypass open
     - cop
     - 15.4
     - 15.5
   * - Output current, bypass closed
     - y
     - 27.1
     - 18.9

Near f0 (316 to 447 kHz) the same run on 404116b reads 28.1 ns at the
input node, 21.0 ns at gu and 36.9 ns from x to gx; the other stages move
by under 1.6 ns. Outside the loop the step sees 24.5 + 14.1 ns before x
and 9.8 + 15.5 ns after y, 63.9 ns, and the AC fit 57.5 ns to the output
current, against 72.1 and 65.7 ns on f32bba8.

The two figures for the forward path measure different things. A copy of
the model bench's loop deck at tt and code 12 on 404116b, with 0 V probes
added on the emitters of INT2's source arrays and of INT1's gy level shift
(run outside CI and not kept), read the admittance from x into y at
59.1 ns: 42.6 ns from x to gx; -1.2 ns in the source arrays, whose
emitter current leads gx; and 17.7 ns from INT1's follower, whose 232
units' base charge follows x and is drawn out of y through the gy level
shift (the current left over after the source and gy arrays is under 4 %
of it). The 8 ns between 42.6 ns there and 34.6 ns in the whole filter was
not traced; with y held at AC ground the source's base charge is no
longer shared with y, which is the likely cause. The review's 30 to
35 ns was low: the whole filter read 43.6 ns to gx with the slow
cascodes, 19.2 ns of it at crp where the review took 14 to 17. The loop
bench's figure is right for the loop, which the model needs, but is not
the lag of the forward path alone.

69 Fourth attempt on step_f0: the fast cascodes
===============================================

Finding L3 of the review log: the output cascodes (xmcop, xmcon) and the
second readout's cascodes (xmcrp, xmcrn) ran in strong inversion at W/L
2 um/1 um and about 6 uA, so the collector nodes behind them lagged by
about 18 ns each (note 68). A single-device run at tt (0.83 pF at the
source, 6 uA, gate at 2.11 V, outside CI) read that node's time constant
at 14.2 ns for 2 um/1 um, 8.2 ns at 10 um, 6.7 ns at 20 um and 5.7 ns at
40 um, and 5.1 ns at 20 um/0.45 um. All four cascodes are now 20 um/1 um
in four fingers of 5 um: 40 um would give 1 ns more for twice the drain
capacitance on fcp and tp, and 1 um keeps the gate contact of the drawn
device clear of its strips, as on the tuning cascodes. The vco replica
(XNCO) takes the same size, so that vco falls with the cascodes' VGS and
the arrays' VCE holds.

``signoff sim`` on the circuit of revision 404116b read, against the CI of
f32bba8:

.. list-table::
   :header-rows: 1

   * - Row or figure
     - f32bba8 (CI)
     - 404116b
   * - step_f0 at tt, slow_cold, fast_hot
     - -9.29, -8.71, -10.10 %
     - -8.39, -7.94, -9.16 %
   * - Fitted pole and delay at tt
     - 73.5 and 77.2 ns
     - 73.4 and 62.3 ns
   * - Fitted f0 and Q at tt
     - 428.1 kHz, 0.825
     - 442.5 kHz, 0.815
   * - f3db_c12 at slow_cold, tt, fast_hot
     - 434.2, 479.4, 533.1 kHz
     - 445.7, 490.7, 544.6 kHz
   * - peaking, worst (fast_hot, code 31)
     - 0.51 dB
     - 0.34 dB
   * - noise at fast_hot
     - 7.81 nA
     - 7.85 nA
   * - thd at tt (slow_cold, outside the row)
     - -56.5 (-54.5) dBc
     - -56.6 (-54.6) dBc
   * - vce_max, worst
     - 1.337 V
     - 1.253 V

The node-phase run took 9.7 ns off crp and 8.3 ns off cop, 18 ns in all,
within the 17 to 24 ns that the review expected, and the fitted delay fell
by 15 ns. step_gain, function, startup and recovery_code0 stay met at the
three corners, and model_f3db at tt (-0.55 % at code 31, the only corner
run before CI).

The test pad (finding L4) lags by 15.5 ns with the bypass open, in the
step, and by 8.7 ns with it closed, in the AC fit. A copy with R_T at
0.5 kOhm (rppd 1.8 um long; R_path 1,532 Ohm against 2,997 Ohm, run
outside CI) read step_f0 -7.99 % at tt against -8.39 %: 0.4 points, for
half the tester's signal, on a row that needs about 3.4 more. R_T stays at
2 kOhm.

step_f0 stays in signoff/pending with four recorded attempts (notes 24,
59 and this one; note 24 holds two). What is left outside the loop is the
input node and INT1's u level shift (38.6 ns, array capacitance at X and I
with the source's 2 pF) and the test pad, none of which a cascode sets.

70 Stand-ins left at the old cascode size
=========================================

The CI of revision 752716a ran with two benches that still stood in for
the vco cascodes at 2 um/1 um: core_ac's vco replica and output cascodes,
and the model's unit bench, whose MOS probe gives the model the
conductance and capacitance at the output and second readout's collector
nodes. The model then read f-3dB -0.74 % to -0.03 % off the transistors,
its output lag taken from the slow cascode. Both now hold the 20 um/1 um
four-finger device. ``signoff sim signoff/virbiq.toml model`` at the three
corners then read -0.29 % to +0.64 %, worst at fast_hot and code 31
(revision bcf819a). With the new stand-ins core_ac's operating point at tt
failed in gmin stepping, in signoff's run and in a copy with vco alone
set (5 minutes 22 seconds); it now starts from the
whole filter's settled node voltages at tt and code 12, and a copy of that
run then read 489.9 kHz.
