virbiq offset: differential output offset from a transient, one sample

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* pd pulse from 1 us to 5 us, clock static, inputs idle
vpd    pds   0     pwl(0 0 1u 0 1.01u {vddd} 5u {vddd} 5.01u 0)
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
tran 50n 80u 0 200n
let io = i(vop) - i(von)
meas tran offset avg io from=70u to=80u
let offset_na = 1e9*offset
print offset_na
.endc
.end
