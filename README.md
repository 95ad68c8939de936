# virbiq

virbiq is a fully differential class-A log-domain Butterworth low-pass
biquad on IHP SG13G2. It is the tunable anti-alias filter ahead of the ADC of
a wearable bio-impedance and PPG front end. A 5-bit code sets the corner
through the tuning current I, from about 39 kHz at code 1 to 1.2 MHz at
code 31, and a PTAT reference current keeps the corner flat with
temperature. A test mode steps the input with a known current and brings the
output out on two pads, so that a tester reads the DC gain and f0 from the
step response.

## 1 Block diagram

Each half (p and n) is a complete single-ended log-domain biquad. The halves
share only their references.

    inp --> LOG --V_u--> INT1 --V_x--> INT2 --V_y--+--> OUT --> R_T --> outp --> next stage
             ^            ^  sink from y   ^  sink k I  |                |
      X, I_T (test)       +-----------------------------+  QFB          tp (test pad)
    iref --> BIAS (X, I_T, I_EQ, I_LQ, cascode gates, precharge)
             DAC (I = code x iref/48, 15 copies of I)
    code, pd, test_en --> CTRL (level shifters)    clk_test --> TESTCTL (divide by 64)

The blocks are one subcircuit each, in `spice/`; the test logic is
SystemVerilog in `logic/`, synthesised onto sg13g2_stdcell by `make logic`.

| Block | Function |
|---|---|
| virbiq_log | input diodes, the log node of each half |
| virbiq_int1 | lossless integrator INT1, C dV/dt = I u/x - I y/x |
| virbiq_int2 | damped integrator INT2, C dV/dt = I x/y - k I |
| virbiq_qfb | translinear cell that sinks k I = (I_EQ/I_LQ) I from each y node |
| virbiq_out | output transistors, cascodes, R_T and bypass switches |
| virbiq_dac | binary current-steering DAC and copy mirror of I |
| virbiq_bias | reference mirrors, X and I_T, cascode gates, precharge |
| virbiq_ctrl | level shifters from vddd to vdd, hold = pd or code 0 |
| virbiq_testctl | test logic, clk_test / 64 and test current enable |

## 2 Results

The following table gives the figures of the sign-off run named in each
row. All come from the schematic (transistor netlists with junction areas
and estimated wire loads); nothing is yet extracted from a layout and there
is no model yet.

RESULTS_TABLE

## 3 Tools

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45, Yosys with read_slang built in, GNU make and Python 3 with venv.
The kit is IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`). Only a
`SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

## 4 Commands

Run the whole filter's response at the typical corner (builds the logic
netlist first):

    make ac

Run the tests, as CI does: the measurement tests, then `signoff run` whole
on every configuration in `signoff/`:

    bash .ci/run

`make test` runs the same steps in an environment that already has numpy
and pytest.
