virbiq offset: differential output offset from a transient, one sample

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc
.include settled.inc

* normal mode, clock static, inputs idle; the transient shows that the
* operating point holds, and the figure is its average
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

* Newton starts from the settled node voltages, where a table exists. The
* output holds within 0.002 nA of its 12 us average from t = 0 at codes 1
* and 12, so the average is taken over 2 us to 4 us.
.control
set num_threads=1
save i(vop) i(von)
tran 50n 4u 0 200n
let io = i(vop) - i(von)
meas tran offset avg io from=2u to=4u
let offset_na = 1e9*offset
print offset_na
.endc
.end
