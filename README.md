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
clone of revision a8ba363 with an empty HOME (started at 00:08 UTC on 8
cores, 37 minutes in all, exit 0, 209 tests passed). Each figure is the worst over the
corners that its row names. Every bench simulates the whole filter with
INT1 and INT2 extracted from their drawn layout (capacitance only) and
every other block as schematic, with junction areas and estimated wire
loads; the Source column says so as "extracted core". The extracted
netlists are Magic's, with selft=0 set again on each npn13G2 by `make pex`
as in the schematic (failure log, note 43). The model rows compare the
Python model, with its parameters from block benches at the same corner,
against the whole filter's AC in the same command. Both configurations
ended in SIGNOFF OPEN: every item that failed is listed in
`signoff/pending`.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Full-scale 20 kHz gain, typical (function_typ) | -1 to 1 dB | -0.25 dB | tt | extracted core | met |
| Full-scale 20 kHz gain (function) | -1 to 1 dB | -0.31 dB | slow_cold | extracted core | met |
| f-3dB at code 12 (f3db_c12) | 384 to 576 kHz | 426.9 kHz (469.1 at tt, 518.9 at fast_hot) | slow_cold | extracted core | met |
| f-3dB code 31 over code 4 (tuning_ratio) | at least 6.5 | 7.26 | fast_hot | extracted core | met |
| DC gain, codes 4, 12, 31 (gain_dc) | -1 to 1 dB | -0.80 dB | slow_cold, code 4 | extracted core | met |
| DC gain at code 1 (gain_dc_code1, the project's own row) | -1 to 1 dB | -2.91 dB (-2.42 at tt, -1.88 at fast_hot) | slow_cold | extracted core | missed, pending |
| Passband peaking, codes 4, 12, 31 (peaking) | at most 1 dB | 0.37 dB | fast_hot, code 31 | extracted core | met |
| Input-referred noise, code 12 (noise) | at most 10 nA | 9.16 nA | fast_hot | extracted core | met |
| Offset, 3 sigma of 30 samples (offset) | -500 to 500 nA | 432.1 nA | tt | extracted core | met |
| Offset at code 1 (offset_code1) | -500 to 500 nA | 361.7 nA | tt | extracted core | met |
| Supply current, code 31, 3.3 V (supply) | at most 250 uA | 204.5 uA | tt | extracted core | met |
| THD, 8 uA peak, 20 kHz (thd, stretch) | at most -50 dBc | -59.7 dBc | tt | extracted core | met |
| Step gain less AC DC gain (step_gain) | -0.5 to 0.5 dB | -0.26 dB | slow_cold | extracted core | met |
| Step f0 less AC-fitted f0 (step_f0) | -5 to 5 % | -9.99 % (-9.57 % at tt, -9.32 % at slow_cold) | fast_hot | extracted core | missed, pending, three attempts |
| Ringing 10 to 20 us after a step, code 31 (stability) | at most 40 nA | 0.017 nA | slow_cold | extracted core | met |
| pd release to 2 %, code 4 (startup) | at most 100 us | 25.1 us | slow_cold | extracted core | met |
| R_path read with the bypass closed, ratio (cal_bypass_closed) | at most 0.8 | 0.54 | fast_hot | extracted core | met |
| Noise added by the output sensing (sense_noise) | at most 0.5 nA | 0.016 nA | fast_hot | no circuit (sensing only) | met |
| Worst VCE of every npn13G2, power-up at code 31, code 0 and back to 1, pd at code 1 (vce_max) | at most 1.5 V | 1.32 V | slow_cold, power-up (part 1) | extracted core | met |
| Code 0 to code 12 recovery (recovery_code0) | at most 100 us | 13.4 us | slow_cold | extracted core | met |
| Model f-3dB less transistor f-3dB, codes 4, 12, 31 (model_f3db) | -3 to 3 % | +0.79 % (-0.10 to +0.63 % at tt) | fast_hot, code 31 | model against extracted core | met |
| Logic testbench failures, RTL and gates (logic_bench) | at most 0 | 0 | no corner | RTL and gate netlist in Icarus | met |
| Unknown outputs after reset (logic_reset) | at most 0 | 0 | no corner | RTL and gate netlist in Icarus | met |
| Routing violations of the test logic (flow_route) | at most 0 | 0 | slow and fast | routed test logic, OpenROAD | met |
| Worst setup slack, 5 % derate (flow_setup) | at least 0 ns | 39.32 ns | slow | routed test logic, OpenROAD | met |
| Worst hold slack, 5 % derate (flow_hold) | at least 0 ns | 0.167 ns | fast | routed test logic, OpenROAD | met |

The testmode bench reads the step's edge from the raw time points of its
run, with 6 us of settling before the sq edge and an 8 us window after
it. step_f0 compares the step's f0 with an AC fit of a biquad, one real
pole and a delay (measure.lagfit), which at tt reads f0 418.5 kHz, Q 0.83,
82.3 ns and 74.8 ns with an rms log error of 0.0016, against a step f0 of
378.5 kHz. That -9.6 % is the row's true figure (failure log, notes 56 to
58). The 157 ns of excess lag is the arrays' junction capacitance at their
currents; three design changes did not close the row, the last an ideal
regulated output cascode that took 12.6 ns and read -8.58 % at tt on a
copy of the extracted-core testmode run of revision f5a989e (note 59). The DC gain at code 1 misses the project's row gain_dc_code1 because
the readouts draw about 30 nA of base current from each x whatever the
code; a first base-current return into x was not taken (note 60).

The model takes its state time constants, losses and the two delays
inside the loop from a block bench of the loop's admittances with the
extracted integrators (failure log, note 52). It reads f-3dB within
-0.14 % to +0.79 % of the transistors at codes 4, 12 and 31 at every
corner, with Q 0.77 to 0.82. Its flicker corner, measured on the DAC's
copy of I, is about 4, 11 and 30 kHz at codes 4, 12 and 31 at tt. The
sweep of every code at every corner, `make model-sweep`, is recorded in
`doc/model_sweep.md` from runs of revision 8d02e6c, whose model and
circuit are those of 6d81df8. At code 1 it reads f-3dB 0.3 % above the
transistors and DC gain 0.5 to 0.6 dB below them.

The offset rows were also run once outside CI with 100 mismatch samples
each at tt on the extracted core (`make offset100` on revision 73600fd, 200 runs, about 4,200 s
of runs and 16 minutes on 8 cores). They read 402.8 nA at 3 sigma at
code 12 and 350.7 nA at code 1, against 432.1 nA and 361.7 nA from the 30
samples of CI.

Three planted faults were caught in the CI of a8ba363. The output-array fault moved
gain_dc to -1.13 dB to -1.82 dB over the nine runs. The QFB mirror fault
(I_LQ about 15 % low, which raises k, a parameter that the model takes from
its tuning bench) moved f3db_c12 to 345.2 kHz at slow_cold. The logic
fault (the divider released from the first synchroniser stage) gave 62
failures on logic_bench. The fourth, in the layout, is in the core's
configuration.

The drawn core has its own configuration, `signoff/virbiq_core.toml`. In
the same run its LVS matched on both cells (0.267 and 0.187 mm2), the
planted layout fault was caught, and DRC found one item, the kit's
recommended limit of 4,000 npn13G2 emitters a chip (npn13G2.bR), which the
integrators exceed with 4,864 and which is listed in `signoff/pending`
(review log, finding D1). Its row f3db_c12 reads the bench core_ac, in
which INT1 and INT2 alone (extracted, capacitance only) are driven at
their ports by stand-ins for the input cell, the DAC, the bias block, QFB
and OUT. It read 427.7 kHz at slow_cold, 468.3 kHz at tt and 517.1 kHz at
fast_hot, within 0.4 % of the whole filter's ac bench at each corner. The
core's configuration extracts the integrators itself, so its HBTs keep
the kit's self-heating network, and each core_ac run passes a NaN warning
of the temperature limiting before gmin stepping finds its operating
point. That configuration ended SIGNOFF OPEN.

CI took 37 minutes on 8 cores, against the 30 minutes aimed at, which is
listed in `signoff/pending` (bench_cpu). The following table gives the
split of that run, read from the time stamps of its run folders.

| Part | Wall time | Notes |
|---|---|---|
| Build, tests and `make pex` | 347 s | the extraction and match of INT1 take nearly all of it |
| Match of the given extracted netlists | 304 s | signoff, before the first bench run |
| Bench runs | 1,158 s | 7.8 runs at a time on average |
| Planted faults | 438 s | each fault matches the extracted netlists again (about 300 s) |

The core's configuration (extraction and LVS 334 s, DRC 25 s, three
core_ac runs of 14 to 21 s, its fault 344 s) ran beside the whole filter's and ended after
721 s. The bench runs took about 9,060 s in all, read as the wall time of
each run: vce 1,989 s (6 runs, at most 453 s), testmode 1,678 s (at most
569 s), offset 1,282 s (60 runs, at most 27 s), startup 1,071 s (at most
376 s), model 597 s (9 runs, each with two ngspice runs side by side),
recovery 594 s, ac 428 s (12 runs), tran 409 s, ratio 273 s, step 246 s,
calwrong 193 s, noise 139 s, supply 91 s, flow 66 s, and sense and the
logic bench 1 s each. No run took over 10 minutes there, but in the
clean-clone CI of 1342994, with the same decks, the three testmode runs
took 613 to 660 s each while eight runs shared the cores, against 450 to
523 s alone (listed in `signoff/pending`, bench_cpu). The testmode run
spends most of its time after the clock edges of the test logic (failure
log, note 54).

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
figures (builds the logic netlist, the layout and the extraction first):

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

Run both offset rows at tt with 100 mismatch samples each (about 16
minutes on 8 cores):

    make offset100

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
