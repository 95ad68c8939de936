# virbiq

virbiq is a fully differential class-A log-domain Butterworth low-pass
biquad on IHP SG13G2. It is the tunable anti-alias filter ahead of the ADC of
a wearable bio-impedance and PPG front end. A 5-bit code sets the corner
through the tuning current I, in steps of I_REF/48, so f0 is proportional to
the code (section 2 gives the figures), and a PTAT reference current keeps
the corner flat with temperature. A test mode steps the input with a known
current and brings the output out on two pads, so that a tester reads the DC
gain and f0 from the step response. Every junction that sets the DC gain is
an array of written-out npn13G2 units (232 in the integrators, 288 in the
input and output cells), because the kit draws an independent IS for each
instance. The integrators INT1 and INT2 with their capacitors are drawn by
a klayout.db script and extracted.

## 1 Block diagram

Each half (p and n) is a complete single-ended log-domain biquad. The halves
share only their references.

    inp --> LOG --V_u--> INT1 --V_x--> INT2 --V_y--+--> OUT --> R_T --> outp --> next stage
             ^            ^  sink from y   ^  sink k I  |                |
      X, I_T (test)       +-----------------------------+  QFB          tp (test pad)
    iref --> BIAS (X, I_T, I_EQ, I_LQ, cascode gates, precharge, power-on hold)
             DAC (I = code x iref/48, a switched unit array per copy of I)
    code, pd, test_en --> CTRL (level shifters)    clk_test --> TESTCTL (divide by 8)

The blocks are one subcircuit each, in `spice/`; the test logic is
SystemVerilog in `logic/`, synthesised onto sg13g2_stdcell by `make logic`.

| Block | Function |
|---|---|
| virbiq_log | input diodes, the log node of each half |
| virbiq_int1 | lossless integrator INT1, C dV/dt = I u/x - I y/x (drawn) |
| virbiq_int2 | damped integrator INT2, C dV/dt = I x/y - k I, level shift on a replica of x (drawn) |
| virbiq_qfb | translinear cell that sinks k I = (I_EQ/I_LQ) I from each y node |
| virbiq_out | output transistors, cascodes, R_T and bypass switches |
| virbiq_dac | binary current-steering DAC, each copy of I its own switched array of PMOS units |
| virbiq_bias | reference mirrors, flat X (PTAT part plus VBE over rppd) and I_T, cascode gates, precharge at the arrays' density, power-on hold that waits for X |
| virbiq_ctrl | level shifters from vddd to vdd, hold = pd or code 0 or not ready |
| virbiq_dacsw | one switched copy of I (binary PMOS units, switches and dumps), instanced per copy |
| virbiq_levelshift | one level shifter, instanced per signal |
| virbiq_q32 | unit array of 32 written-out npn13G2 |
| virbiq_q8 | unit array of 8 written-out npn13G2, which tops seven of 32 up to 232 |
| virbiq_testctl | test logic, clk_test / 8 and test current enable |

Beside the circuit, `model/` holds the Python model of the filter (the
virbiq filter model gives its equations and parameters), whose command
bench `model` fits it to block benches at each corner. `logic/bench/`
holds the test logic's self-checking testbench and reset test in Icarus,
and `flow/` its script through the PDK's OpenROAD flow. The datasheet is
`doc/datasheet.rst`.

## 2 Results

The following table gives the figures of the run `bash .ci/run` in a fresh
clone of revision 752716a with an empty HOME (started at 13:28 UTC on 8
cores, 25 minutes in all, exit 0, 214 tests passed), the first with the
fast cascodes (failure log, note 69). Each figure is the worst over
the corners that its row names. Every bench simulates the whole filter with
INT1 and INT2 extracted from their drawn layout (capacitance only) and
every other block as schematic, with junction areas and estimated wire
loads; the Source column says so as "extracted core". The extracted
netlists are Magic's, with selft=0 set again on each npn13G2 by `make pex`
as in the schematic (failure log, note 43). The model row compares the
Python model, with its parameters from block benches at the same corner,
against the whole filter's AC in the same command. The whole filter's configuration ended
SIGNOFF OPEN, with every item that failed listed in `signoff/pending`, and
the core's SIGNOFF PASS.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Full-scale 20 kHz gain, typical (function_typ) | -1 to 1 dB | -0.19 dB | tt | extracted core | met |
| Full-scale 20 kHz gain (function) | -1 to 1 dB | -0.26 dB | slow_cold | extracted core | met |
| f-3dB at code 12 (f3db_c12) | 384 to 576 kHz | 544.6 kHz (445.7 at slow_cold, 490.7 at tt) | fast_hot | extracted core | met |
| f-3dB code 31 over code 4 (tuning_ratio) | at least 6.5 | 7.28 | fast_hot | extracted core | met |
| DC gain, codes 4, 12, 31 (gain_dc) | -1 to 1 dB | -0.66 dB | slow_cold, code 4 | extracted core | met |
| DC gain at code 1 (gain_dc_code1, the project's own row) | -1 to 1 dB | -2.45 dB (-1.80 at tt, -1.21 at fast_hot) | slow_cold | extracted core | missed, pending, four attempts |
| Passband peaking, codes 4, 12, 31 (peaking) | at most 1 dB | 0.34 dB | fast_hot, code 31 | extracted core | met |
| Input-referred noise, code 12 (noise) | at most 10 nA | 7.85 nA | fast_hot | extracted core | met |
| Offset, 3 sigma of 30 samples (offset) | -500 to 500 nA | 339.4 nA | tt | extracted core | met |
| Offset at code 1 (offset_code1) | -500 to 500 nA | 309.3 nA | tt | extracted core | met |
| Supply current, code 31, 3.3 V (supply) | at most 250 uA | 196.1 uA | tt | extracted core | met |
| THD, 8 uA peak, 20 kHz (thd, stretch) | at most -50 dBc | -56.6 dBc | tt | extracted core | met |
| Step gain less AC DC gain (step_gain) | -0.5 to 0.5 dB | -0.25 dB | slow_cold | extracted core | met |
| Step f0 less AC-fitted f0 (step_f0) | -5 to 5 % | -9.16 % (-8.39 % at tt, -7.94 % at slow_cold) | fast_hot | extracted core | missed, pending, out of reach, four attempts |
| Ringing 10 to 20 us after a step, code 31 (stability) | at most 40 nA | 0.003 nA | tt | extracted core | met |
| pd release to 2 %, code 4 (startup) | at most 100 us | 28.6 us | slow_cold | extracted core | met |
| R_path read with the bypass closed, ratio (cal_bypass_closed) | at most 0.8 | 0.54 | fast_hot | extracted core | met |
| Noise added by the output sensing (sense_noise) | at most 0.5 nA | 0.016 nA | fast_hot | no circuit (sensing only) | met |
| Worst VCE of every npn13G2, power-up at code 31, code 0 and back to 1, pd at code 1 (vce_max) | at most 1.5 V | 1.25 V (1.24 at fast_hot, 1.25 at slow_cold) | tt, pd pulse (part 2) | extracted core | met |
| Code 0 to code 12 recovery (recovery_code0) | at most 100 us | 13.2 us | slow_cold | extracted core | met |
| Model f-3dB less transistor f-3dB, codes 4, 12, 31 (model_f3db) | -3 to 3 % | +0.64 % (-0.18 to +0.03 % at tt) | fast_hot, code 31 | model against extracted core | met |
| Logic testbench failures, RTL and gates (logic_bench) | at most 0 | 0 | no corner | RTL and gate netlist in Icarus | met |
| Unknown outputs after reset (logic_reset) | at most 0 | 0 | no corner | RTL and gate netlist in Icarus | met |
| Routing violations of the test logic (flow_route) | at most 0 | 0 | slow and fast | routed test logic, OpenROAD | met |
| Worst setup slack, 5 % derate (flow_setup) | at least 0 ns | 39.32 ns | slow | routed test logic, OpenROAD | met |
| Worst hold slack, 5 % derate (flow_hold) | at least 0 ns | 0.167 ns | fast | routed test logic, OpenROAD | met |

The integrators' junction arrays hold 232 units each (3,968 npn13G2
emitters in the drawn core, 5,582 in the whole filter), and X, the
class-A bias, is flat with temperature: a PTAT part from iref plus VBE over
200 kOhm of rppd, 5.44 uA at tt in the filter and 5.078 uA at its least
corner at -20 C (`make xbias`; datasheet, section 4; failure log, notes 65
and 66; review log, section 12). The four cascodes at vco, which hold the
output arrays' and the second readout's collectors, run in weak inversion
at W/L 20 um/1 um (failure log, note 69).

The testmode bench reads the step's edge from the raw time points of its
run against an AC fit of a biquad, one real pole and a delay
(measure.lagfit). step_f0 at about -9 % is the row's true figure; the
locked row records it as out of reach with three attempts, the cut of the
arrays to 232 units moved it from -9.57 % to -9.29 % at tt, and the fast
cascodes, its fourth recorded attempt, to -8.39 % (failure log, notes 68
and 69, with the lag of each stage). The locked
row names its three records as prose, where signoff reads each as the
path of a record file, so signoff reports the row as an error that the
pending list carries (signoff/pending). The DC gain at code 1 misses the
project's row gain_dc_code1 because the readouts draw base current from
each x whatever the code. A return of that base current met the row at
every corner (-0.40 dB at worst on revision 6887596) but left a slow
doublet in the passband that made the testmode reading refuse its AC fit
in the CI of revision 1d83188, so it was taken out (failure log, notes 60
and 62 to 64, 67).

The model row of the table and the core's row below come from runs after
that CI, once the model's unit bench and core_ac stood in for the vco
cascodes at their new size (failure log, note 70): `signoff sim
signoff/virbiq.toml model` at the three corners and `signoff run
signoff/virbiq_core.toml` on revision bcf819a. The model reads f-3dB
within -0.29 % to +0.64 % of the transistors at codes 4, 12 and 31 at
every corner (-0.74 % to -0.03 % in the CI of 752716a, with the stand-ins
at the old size). The sweep of every code at every
corner, `make model-sweep`, is recorded in `doc/model_sweep.md` from runs
of revision 8d02e6c, before the 232-unit arrays and the flat X, and was
not run again in this revision.

The offset rows were run once outside CI with 100 mismatch samples each at
tt on the extracted core with PTAT X and the 232-unit arrays (revision
8b652a0, `signoff sim ... offset --corner tt --samples 100`): 437.9 nA at
code 12 and 380.5 nA at code 1, against 452.5 and 364.7 nA from its own
30 samples. With the flat X, `make offset100` on revision 3c24d06 (200 runs, 6 minutes 41
seconds on 8 cores) read 413.1 nA at code 12 and 337.2 nA at code 1.
With the fast cascodes, `make offset100` on the circuit of revision
404116b read 406.1 nA at code 12 and 340.3 nA at code 1, against 339.4 nA
and 309.3 nA from the 30 samples of the CI of 752716a. Those 30 samples
at code 12 read 339.4 nA against 389.0 nA on revision f32bba8, each within
about 75 nA of its draw there (the first eight compared), while the 100
samples moved by 2 %; what moves each sample with the new cascodes was
not traced.

Three planted faults were caught in the CI of revision 752716a. The output-array fault
moved the full-scale passband gain at tt (function_typ, one transient run)
to -1.21 dB (extracted core), the QFB mirror fault (I_LQ about 15 % low, which
raises k, a parameter that the model takes from its tuning bench) moved
f3db_c12 to 361.9 kHz at slow_cold, and the logic fault (the divider released from the
first synchroniser stage) failed logic_bench. The fourth, in the layout, is
in the core's configuration.

The drawn core has its own configuration, `signoff/virbiq_core.toml`. In
the same run it ended SIGNOFF PASS: DRC clean with 3,968 emitters under
the kit's 4,000 (npn13G2.bR), LVS matched on both cells (0.290 and
0.197 mm2), the planted layout fault caught, and its row f3db_c12 on the
bench core_ac met at every corner. With core_ac's stand-ins at the new
cascode size, `signoff run signoff/virbiq_core.toml` on revision bcf819a
read 447.4, 489.9 and 541.7 kHz at slow_cold, tt and fast_hot, within
0.6 % of the whole filter (445.3, 487.6 and 538.9 kHz in the CI of
752716a, with the old stand-ins). Dummy rows are not drawn (core_dummies
in `signoff/pending`).

CI took 25 minutes (1,477 s) on 8 cores, within the 30 minutes aimed at;
the CI of revision 332f80f, before the fast cascodes, took 21 minutes
(1,284 s). The following table gives the split of the run of revision
752716a, read from the time stamps of its run folders.

| Part | Wall time | Notes |
|---|---|---|
| Build, tests and `make pex` | 171 s | the two integrators extracted and matched side by side, the project tests beside them |
| Match of the given extracted netlists | 183 s | signoff, INT1 then INT2, before the first bench run |
| Bench runs | 902 s | 7,172 s of runs, 8.0 at a time on average |
| Planted faults | 219 s | each fault matches the extracted netlists again, on 2 cores a fault, then runs its row: one transient run at tt, three AC runs, one logic run |

The core's configuration ran beside the whole filter's and ended 247 s
after the extraction. The bench runs, read as the wall time of each run,
were: vce 1,812 s (6 runs, at most 418 s), testmode 1,328 s (at most
447 s), startup 737 s (at most 282 s), offset 702 s (60 runs, at most
19 s), model 469 s (9 runs), recovery 442 s, ac 406 s (12 runs), tran
344 s, noise 225 s, ratio 222 s, step 181 s, calwrong 149 s, supply 82 s,
flow 72 s, and sense and the logic bench under 1 s each. The longest run
was testmode at fast_hot, 447 s, under the 10 minutes a run. Against the
CI of 332f80f every bench took 15 to 30 % longer, the offset runs, one
operating point and a short transient each, by as much as the long
transients. The cause was not traced: neither the new cascodes' part in
the Newton iterations nor the machine's load beside CI was recorded. The budget of the bench runs is the
figure of each bench above, which the next change must keep within the 30
minutes. The vce row, which took 6,388 s of CPU in 27 runs on revision
605f3fb, takes 1,812 s in 6 runs, under the
third (2,129 s) that the CI-time change aimed at; most of its time points
sit at five supply, code and pd edges and not in its quiet time (failure
log, note 61), so a further cut needs fewer edges, not coarser steps.

## 3 Tools

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45, Yosys with read_slang built in, KLayout (for the core layout),
Magic and Netgen (which signoff runs for extraction and LVS), Icarus
Verilog 13 (`iverilog`, `vvp`) for the test logic's testbench, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) for its
flow, GNU make and Python 3 with venv. The Python packages (numpy, pytest
and matplotlib for the plots) come from `requirements.txt`.
The kit is IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`). Only a
`SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

## 4 Commands

Run the whole filter's response at the typical corner, its four codes side
by side, and draw it into `build/ac/virbiq_ac.png` beside the printed
figures (builds the logic netlist, the layout and the extraction first).
On a fresh clone of revision 9123d26 it took 4 minutes 44 seconds on 8
cores, most of it the extraction and signoff's match of INT1, and drew its
plot; it exits non-zero while gain_dc_code1 is missed. Give make the
Python that holds the packages of `requirements.txt`, as
`PYTHON=venv/bin/python`:

    make ac

Draw the integrator core into `build/layout/` and its picture into
`doc/virbiq_core.png`, and write the extracted integrators that the whole
filter's benches simulate into `build/pex/`:

    make layout core-png
    make pex

Run the offset sensitivity (about 40 minutes on two cores) and the corner
crossings outside CI, and the vce_max row alone:

    make sens
    make crossings
    make vce

Run both offset rows at tt with 100 mismatch samples each (8 minutes 28
seconds on 8 cores on the circuit of revision 404116b):

    make offset100

Read the lag of each stage on the signal path at tt and code 12, with the
test path's bypass closed and open (failure log, note 68), and X, the
class-A bias, over the resistor and HBT corners at -20, 27 and 85 C
(datasheet, section 4), both outside CI:

    make nodephase
    make xbias

Write the settled node voltages from which the transient benches start
Newton (tt and slow_cold, codes 1, 4, 12 and 31) into
`benches/settled.inc`. Run it again after a change to a schematic or to
the layout, since a stale table only slows the operating point down:

    make nodeset

Run the test logic's testbench and reset test in Icarus, on the RTL and
the gate netlist, and take it through the OpenROAD flow at the slow and
fast corners:

    make logic-bench
    make flow

Run the model at every code from 1 to 31 at each corner, with its block
benches, and record it in `doc/model_sweep.md` (failures too). Each
corner took about 30 minutes on revision 8d02e6c, and the corners run
one after another:

    make model-sweep

Run the benches behind the datasheet's plots (ac at tt, noise at fast_hot,
testmode at tt, two at a time, about 25 minutes) and draw them into
`doc/`. The tuning law reads the model's sweep:

    make plots

Run the tests, as CI does: the measurement tests, then `signoff run` whole
on every configuration in `signoff/`:

    bash .ci/run

`make test` runs the same steps in an environment that already has numpy
and pytest.
