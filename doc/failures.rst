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
========================================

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
The start values now match a code 12 operating point of the arrays, and the
option noopiter sends every run straight to gmin stepping, which takes about
35 s.

15 Looser tolerance stops the testmode run
==========================================

A testmode run with reltol=1e-3 took half the time points of one with
reltol=1e-4, but stopped at 10.2 us with a time step too small in the
cascode bias stack of the bias block. The run keeps reltol=1e-4.
