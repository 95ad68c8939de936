=====================
virbiq datasheet
=====================

1 Description
=============

virbiq is a fully differential class-A log-domain Butterworth low-pass
biquad on IHP SG13G2. It is the tunable anti-alias filter ahead of the ADC
of a wearable bio-impedance and PPG front end. The input and output are
differential currents. A 5-bit code sets the tuning current I in steps of
I_REF/48, and the corner follows f0 = I/(2 pi nF VT C) with C = 32 pF on
each state node, so f0 is proportional to the code. The reference current
is PTAT, which holds the corner flat with temperature. Mirror ratios set
the DC gain to 1 and Q to 0.7.

Each half (p and n) is a complete single-ended log-domain biquad built from
the state-variable prototype, and the halves share only their references.
Every junction that sets the DC gain is an array of written-out npn13G2
units (232 in the integrators, 288 in the input and output cells), because
the PDK draws an independent IS spread for each instance. The class-A bias
X is flat with temperature (5.44 uA at tt), while the tuning current is
PTAT. A test mode steps the input with a known current and brings the
output out on two pads, so that a tester reads the DC gain and f0 from the
step response.

The block diagram below shows one half.

::

    inp --> LOG --V_u--> INT1 --V_x--> INT2 --V_y--+--> OUT --> R_T --> outp
             ^            ^  sink from y   ^  sink k I  |                |
      X, I_T (test)       +-----------------------------+  QFB          tp
    iref --> BIAS (X, I_T, I_EQ, I_LQ, cascode gates, precharge, hold)
             DAC (I = code x iref/48)
    code, pd, test_en --> CTRL (level shifters)
    clk_test --> TESTCTL (divide by 8, test current enable)

2 Pins
======

The pins of the top cell virbiq are listed in the following table. Every
digital pin is 1.2 V CMOS in the vddd domain.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Analog supply and ground
   * - vddd
     - supply
     - Supply of the test logic and the digital pins
   * - iref
     - input
     - PTAT reference current, 10 uA at 27 C, sourced into the pin
   * - inp, inn
     - input
     - Signal currents, full scale 8 uA peak differential
   * - outp, outn
     - output
     - Output currents X +/- i/2 sunk from the next stage, compliance
       1.2 V to vdd - 0.6 V
   * - tp, tn
     - output
     - Test pads at the inner ends of R_T. In test mode
       V(tp) - V(tn) = -R_path (i_outp - i_outn), with R_path = R_T plus the
       input resistance of the next stage.
   * - code[4:0]
     - input
     - Tuning code. Code 0 stops the integrators and is no filter setting.
   * - pd
     - input
     - Power-down, active high
   * - test_en
     - input
     - Test mode, active high
   * - clk_test
     - input
     - Tester clock, 1 MHz to 4 MHz

3 Operating conditions
======================

The filter is specified over the ranges in the following table. The three
sign-off corners take the ends of these ranges together with the PDK's
process corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Condition
     - slow_cold
     - tt
     - fast_hot
   * - MOS process
     - ss
     - tt
     - ff
   * - Resistor, capacitor and HBT corners
     - wcs
     - typical
     - bcs
   * - vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C

The input path of every bench is a source of 5 MOhm and 2 pF, each output
drives 1 kOhm and 1 pF at vdd/2, each test pad is loaded by 5 pF and
100 MOhm, and iref comes from a PTAT source of 10 MOhm and 2 pF.

4 Electrical characteristics
============================

The figures of this section come from the clean-clone CI run of revision
752716a (``bash .ci/run``, exit 0, 25 minutes on 8 cores), the first with
the fast cascodes. Every bench
there simulates the whole filter with INT1 and INT2 extracted from their
drawn layout (capacitance only) and every other block as schematic with
junction areas and estimated wire loads, which the tables call "extracted
core". The model row compares the Python model, with its parameters fitted
to block benches at the same corner, against the whole filter's AC in the
same command. A blank cell is a row that the specification sets at the
typical corner alone.

The main characteristics at the three sign-off corners are given in the
following table. Every row in it is met at every corner but the project's
own row at code 1, which is not met because the readouts' base current at
x does not scale with the tuning current (section 5).

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 14

   * - Parameter
     - Limit
     - slow_cold
     - tt
     - fast_hot
   * - Full-scale 20 kHz gain
     - -1 to 1 dB
     - -0.26 dB
     - -0.19 dB
     - -0.12 dB
   * - f-3dB at code 12
     - 384 to 576 kHz
     - 445.7 kHz
     - 490.7 kHz
     - 544.6 kHz
   * - f-3dB at code 31 over code 4
     - at least 6.5
     - 7.31
     - 7.30
     - 7.28
   * - DC gain, worst of codes 4, 12 and 31
     - -1 to 1 dB
     - -0.66 dB
     - -0.48 dB
     - -0.32 dB
   * - DC gain at code 1 (the project's own row, not met)
     - -1 to 1 dB
     - -2.45 dB
     - -1.80 dB
     - -1.21 dB
   * - Passband peaking, worst of codes 4, 12 and 31
     - at most 1 dB
     - 0.19 dB
     - 0.23 dB
     - 0.34 dB
   * - Input-referred noise, code 12, 1 kHz to 1 MHz
     - at most 10 nA
     - 7.38 nA
     - 7.62 nA
     - 7.85 nA
   * - Supply current, code 31, 3.3 V
     - at most 250 uA
     -
     - 196.1 uA
     -
   * - THD, 8 uA peak, 20 kHz, code 12 (stretch)
     - at most -50 dBc
     -
     - -56.6 dBc
     -
   * - Ringing 10 us to 20 us after a step, code 31
     - at most 40 nA
     - 0.002 nA
     - 0.003 nA
     - 0.003 nA
   * - Model f-3dB less transistor f-3dB, worst of codes 4, 12 and 31
     - -3 to 3 %
     - -0.29 %
     - -0.18 %
     - +0.64 %

The model row comes from ``signoff sim signoff/virbiq.toml model`` at the
three corners on revision bcf819a, after that CI, whose model bench still
stood in for the vco cascodes at their old size (failure log, note 70).
Its worst case is code 12 at slow_cold and tt and code 31 at fast_hot
(section 5). The DC gain's worst case is code 4 at every corner,
and the peaking's is code 12 at slow_cold and tt and code 31 at
fast_hot.

The class-A bias X is flat with temperature: a PTAT part from iref and a
part from VBE over a kit rppd resistor. Its spread over the resistor and
HBT corners is given in the following table, read at the operating point
of the whole filter at code 12 with MOS at tt (``make xbias``, outside CI,
on the circuit of revision 404116b, extracted core). Each half's source
reads within 0.02 % of the master. At -20 C with MOS at ss and 3.0 V, the
least X of the bias cell alone, the filter reads 5.078 uA, against the
5.06 uA that the PTAT X gave at -20 C, the floor that the flat bias is set
to keep.

.. list-table::
   :header-rows: 1

   * - Resistor, HBT corner
     - -20 C
     - 27 C
     - 85 C
   * - typ, typ
     - 5.457 uA
     - 5.438 uA
     - 5.400 uA
   * - wcs, wcs
     - 5.144 uA
     -
     -
   * - wcs, typ
     - 5.111 uA
     -
     -
   * - wcs, bcs
     - 5.087 uA
     -
     - 5.084 uA
   * - typ, wcs
     - 5.492 uA
     -
     -
   * - typ, bcs
     - 5.430 uA
     -
     -
   * - bcs, wcs
     - 5.918 uA
     -
     - 5.800 uA
   * - bcs, typ
     - 5.879 uA
     -
     -
   * - bcs, bcs
     - 5.849 uA
     -
     -

The AC response at the typical corner is shown in the figure below.

.. figure:: virbiq_ac.png

   AC response at tt, codes 1, 4, 12 and 31, extracted core, from the ac
   runs at tt of the clean-clone CI of revision 752716a, drawn by
   plots.figures.

5 Tuning law
============

The corner is proportional to the code, with I = code x I_REF/48. The
following table gives the ac bench at tt on revision f825fd2 (command as in
section 4, extracted core) beside the model's sweep at tt (``make
model-sweep``, runs made on revision 8d02e6c, whose model and circuit are
those of 6d81df8). Both predate the 232-unit arrays and the flat X and were
not run again; the figures of this revision at codes 4, 12 and 31 are in
section 4, and at code 1 the DC gain now reads -1.82 dB at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Code
     - f-3dB
     - DC gain
     - Peaking
     - Model f-3dB
     - Source
   * - 1
     - 38.15 kHz
     - -2.42 dB
     - 0 dB
     - 38.3 kHz
     - extracted core and model
   * - 4
     - 156.5 kHz
     - -0.66 dB
     - 0.14 dB
     - 156.8 kHz
     - extracted core and model
   * - 12
     - 469.1 kHz
     - -0.26 dB
     - 0.27 dB
     - 468.6 kHz
     - extracted core and model
   * - 31
     - 1138.3 kHz
     - -0.14 dB
     - 0.32 dB
     - 1145.4 kHz
     - extracted core and model

The ratio of code 31 to code 4 is 7.27 at tt, against 7.75 for an ideal
law. The DC gain falls at low codes because the readouts of INT1 and the
output cell draw base currents from the state nodes that do not scale with
I. At code 1 this gives -2.42 dB at tt, outside the 1 dB that the rows at
codes 4, 12 and 31 hold, and code 1 is therefore the least accurate valid
setting. The project's row gain_dc_code1 holds code 1 to the same 1 dB and
is not met (section 4). A first return of the readouts' base current into
x met the DC gain but rolled off within the passband at code 1, so it was
not taken.

The model treats each half as the log-domain state-variable biquad in its
linear currents, with finite beta (the readouts' base current into x), the
Early conductance of the state-node collectors, the spread between the two
state capacitors, the lags of the array nodes outside the loop, the two
delays inside it, and the shot and flicker noise of every branch (the
virbiq filter model, sections 1 and 2). Its parameters are fitted at each
corner and code to four block benches. The loop bench drives each state
node of the extracted integrators in turn and gives the state time
constants, the losses and the two delays, and the flicker bench gives the
1/f corner of the DAC's copy of I (about 4, 11 and 30 kHz at codes 4, 12
and 31 at tt). The model agrees with the transistors within -0.29 % to
+0.64 % on f-3dB at codes 4, 12 and 31 at every corner on revision
bcf819a (-0.27 % to +1.07 % in the CI of revision 3c24d06, before the
fast cascodes, and -0.14 % to +0.79 %, with its Q at 0.77 to 0.82, in
the CI of revision a8ba363). In the sweep of revision 8d02e6c, made before the
232-unit arrays and the flat X, it read f-3dB at code 1 0.3 % above the
transistors and its DC gain 0.5 to 0.6 dB below theirs.

The tuning law of the model at every corner is shown against the
transistors in the figure below.

.. figure:: virbiq_tuning.png

   f-3dB against code, model sweep of codes 1 to 31 at every corner
   (``make model-sweep``, runs on revision 8d02e6c) against the ac bench
   at tt, codes 1, 4, 12 and 31, extracted core (``make plots`` on
   revision f64d461).

6 Noise
=======

The noise bench runs .noise on the whole filter and senses the output
currents through noiseless elements, so the next stage's input resistance
adds nothing. The output spectrum is integrated from 1 kHz to 1 MHz and
divided by the DC gain. The worst corner is fast_hot, where the figure is
7.85 nA rms against the specification's 10 nA in the CI of revision
752716a, the run of the figure below (7.81 nA before the fast cascodes in
the CI of revision 3c24d06, with X flat at 5.71 uA there, and 9.16 nA with
PTAT X in the CI of revision a8ba363). The output sensing itself adds
0.016 nA at fast_hot in the CI of 752716a.

.. figure:: virbiq_noise.png

   Output noise density at fast_hot, code 12, extracted core, from the
   noise run at fast_hot of the clean-clone CI of revision 752716a, drawn
   by plots.figures.

7 Offset
========

The differential output offset is untrimmed. It is judged on 30 fixed-seed
mismatch samples at tt, as 3 sigma about the mean. The figures of the CI of
revision 752716a are given in the following table. Each sample averages the
output from 2 us to 4 us of a transient that starts from its own operating
point.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Parameter
     - Limit
     - 3 sigma
     - Source
   * - Offset, code 12
     - -500 to 500 nA
     - 339.4 nA
     - extracted core
   * - Offset, code 1
     - -500 to 500 nA
     - 309.3 nA
     - extracted core

With PTAT X and the same 232-unit arrays (revision 8b652a0), 30 samples
read 452.5 nA and 364.7 nA, and 100 samples 437.9 nA and 380.5 nA. With the flat X, 100 samples
(``make offset100`` on revision 3c24d06) read 413.1 nA and 337.2 nA, and
with the fast cascodes (on the circuit of revision 404116b) 406.1 nA and
340.3 nA. The 30 samples at code 12 read 389.0 nA in the CI of 3c24d06,
before the fast cascodes.

8 Test mode
===========

With test_en high the bypass switches of R_T open and the test logic divides
clk_test by 8 into the square wave sq. The test current I_T steps the input
by 8 uA at 300 K, steered into inp while sq is high and into inn while it is
low. The tester first forces 10 uA into tp and out of tn with pd and test_en
high to read R_path, then divides the step at the pads by R_path and by the
step current. The bench reads R_path from two DC points and starts the step
from the settled operating point in normal mode, with test_en raised at
t = 0. f0 follows from the time to peak and the overshoot, and the
settled step gives the DC gain. The tester's clock stops after the sq edge,
and the reading takes the 8 us that follow it. The edge is read from the
raw time points of the run. The AC response that step_f0 compares against
is fitted with a biquad, one real pole and a delay over the band up to 3
times f-3dB, and a fit whose f0 moves more than 0.5 % between the bands up
to 2 and 4 times f-3dB is refused.

The results at code 12 are given in the following table. The step_f0 row is
not met, and it stays open with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Parameter
     - Limit
     - Worst
     - Where
     - Status
   * - Step gain less AC DC gain
     - -0.5 to 0.5 dB
     - -0.25 dB
     - slow_cold
     - met
   * - Step f0 less AC-fitted f0
     - -5 to 5 %
     - -9.16 %
     - fast_hot
     - not met
   * - R_path read with the bypass closed, ratio
     - at most 0.8
     - 0.54
     - fast_hot
     - met

These figures come from the CI of revision 752716a on the extracted core.
step_f0 read -8.39 % at tt, -7.94 % at slow_cold and -9.16 % at fast_hot,
which is its true figure, and the locked row records it as out of reach.
At tt the AC fit puts 73.4 ns in its pole and 62.3 ns in its delay, f0 at
442.5 kHz and Q at 0.815. The fast cascodes, the row's fourth recorded
attempt, took 15 ns off the delay and about one point off the row at
every corner; the lag of each stage, with the test path's bypass closed
and open, is tabled in the failure log (notes 68 and 69, and notes 24, 37
and 59 for the earlier attempts). The run of the figure below read R_path
2996.8 Ohm, a time to peak of 1576 ns and an overshoot of 8.2 %.

.. figure:: virbiq_step.png

   Test-mode step at tt, code 12, extracted core, from the testmode run at
   tt of the clean-clone CI of revision 752716a, read by the measurement
   of the testmode bench and drawn by plots.figures.

The test logic, virbiq_testctl, is synthesised onto sg13g2_stdcell (12
cells, 353.8 um2) and simulated in every bench as its kit-cell netlist at
vddd. Its own checks in the CI of revision 3c24d06 are given in the
following table; the CI of revision 752716a read the same five figures. The testbench and the reset test run in Icarus on the RTL
and on the gate netlist, against a reference model of the divider, the
asynchronous reset from test_en low or pd high and the two-stage
synchronised release. The flow takes the RTL through the PDK's stock
OpenROAD flow with a 50 ns clock on clk_test and a 5 % derate, and times
the slow and fast corners apart.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Check
     - Limit
     - Result
     - Where
   * - Testbench failures, RTL and gates
     - at most 0
     - 0
     - Icarus
   * - Unknown outputs after reset, from power-up and each reset source
     - at most 0
     - 0
     - Icarus
   * - Routing violations
     - at most 0
     - 0
     - routed block
   * - Worst setup slack
     - at least 0 ns
     - 39.32 ns
     - slow corner
   * - Worst hold slack
     - at least 0 ns
     - 0.167 ns
     - fast corner

In that run the routed block has a design area of 430 um2 in a 100 um
core, and its slacks were 39.32 ns setup and 0.396 ns hold at the slow
corner, 39.71 ns setup and 0.167 ns hold at the fast corner.

9 Power-down and start-up
=========================

With pd high every bias current stops, the test logic is reset and each
state node is precharged to a replica of its operating level, built at the
arrays' density. After pd falls the filter settles instead of slewing the
state capacitors. Code 0 removes the tuning current, so the output is not
specified until a valid code returns. The supply current in power-down is
not measured by any bench.

The figures of the CI of revision 752716a are given in the following table.
X is held off until it is within 0.04 % of its value at tt, since ready
waits for it as well as for the state nodes.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - pd release to both outputs within 2 %, code 4
     - at most 100 us
     - 28.6 us
     - slow_cold
     - extracted core
   * - Code 0 to code 12, both outputs within 2 %
     - at most 100 us
     - 13.2 us
     - slow_cold
     - extracted core
   * - Worst VCE of every npn13G2, power-up at code 31, code 0 and back
       to code 1, pd pulse at code 1
     - at most 1.5 V
     - 1.25 V
     - tt, pd pulse
     - extracted core

10 Layout
=========

The drawn core is INT1 and INT2 with their cap_cmim capacitors and junction
arrays, drawn by a klayout.db script with common-centroid HBT arrays. Magic
extracts capacitance only. The figures of the core's own configuration in
the CI of revision 752716a are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - virbiq_int1
     - virbiq_int2
   * - Area
     - 0.290 mm2
     - 0.197 mm2
   * - LVS
     - match
     - match

DRC is clean. The two integrators hold 3,968 npn13G2 emitters, each
junction array 232 units drawn as 8 rows of 29 a half about one centroid,
against the PDK's recommended limit of 4,000 a chip (rule npn13G2.bR); the
whole filter holds 5,582, and no dummy rows are drawn, since they would
add 58 emitters an array. The core's own row reads f-3dB at code 12 from
the bench core_ac, which holds INT1 and INT2 alone, extracted, with PTAT
sources and kit devices at the blocks' densities standing in for the input
cell, the DAC, the bias block, QFB and OUT at their ports. With those
stand-ins at the new cascode size (``signoff run
signoff/virbiq_core.toml`` on revision bcf819a; failure log, note 70) it
read 447.4 kHz at slow_cold, 489.9 kHz at tt and 541.7 kHz at fast_hot,
within 0.6 % of the whole filter at each corner (384 to 576 kHz).

.. figure:: virbiq_core.png

   The drawn integrator core, INT1 and INT2, from ``make core-png``.
