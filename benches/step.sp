virbiq step: ringing 10 us to 20 us after a full-scale step

.param code=31 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* 8 uA differential step at 5 us, 10 ns edge
iip    0     inp   pwl(0 0 5u 0 5.01u  4u)
iin    0     inn   pwl(0 0 5u 0 5.01u -4u)

.control
set num_threads=1
save i(vop) i(von)
tran 10n 25u 0 20n
let io = i(vop) - i(von)
meas tran ring pp io from=15u to=25u
meas tran before avg io from=3u to=5u
meas tran after avg io from=15u to=25u
let step_na = 1e9*(after - before)
print step_na
let ring_na = 1e9*ring
print ring_na
.endc
.end
