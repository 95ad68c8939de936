virbiq step: ringing 10 us to 20 us after a full-scale step

.param code=31 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc
.include settled.inc

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* 8 uA differential step at 2 us, 10 ns edge
iip    0     inp   pwl(0 0 2u 0 2.01u  4u)
iin    0     inn   pwl(0 0 2u 0 2.01u -4u)

* Newton starts from the settled node voltages, where a table exists. A
* 50 ns step still gives 16 points a period of the ringing at code 31 (f0
* near 1.2 MHz).
.control
set num_threads=1
save i(vop) i(von)
tran 10n 22u 0 50n
let io = i(vop) - i(von)
meas tran ring pp io from=12u to=22u
meas tran before avg io from=1u to=2u
meas tran after avg io from=12u to=22u
let step_na = 1e9*(after - before)
print step_na
let ring_na = 1e9*ring
print ring_na
.endc
.end
