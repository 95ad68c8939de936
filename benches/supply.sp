virbiq supply: vdd current at one code, from a transient

.param code=31 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* normal mode, clock static, inputs idle
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
save i(vdd)
tran 20n 20u
meas tran idd avg i(vdd) from=10u to=20u
let idd_ua = -1e6*idd
print idd_ua
.endc
.end
