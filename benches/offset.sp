virbiq offset: differential output offset from a transient, one sample

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* normal mode, clock static, inputs idle; the transient shows that the
* operating point holds, and the figure is its average
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
save i(vop) i(von)
tran 50n 12u 0 200n
let io = i(vop) - i(von)
meas tran offset avg io from=8u to=12u
let offset_na = 1e9*offset
print offset_na
.endc
.end
