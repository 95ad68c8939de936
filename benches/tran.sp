virbiq tran: full-scale 20 kHz gain and THD, whole circuit

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* 8 uA peak differential tone
iip    0     inp   dc 0 sin(0  4u 20k)
iin    0     inn   dc 0 sin(0 -4u 20k)

.control
set num_threads=1
save i(vop) i(von)
set wr_singlescale
set wr_vecnames
tran 50n 112u 0 50n
let io = i(vop) - i(von)
let ii = 8u*sin(2*pi*20k*time)
wrdata tran.dat io ii
.endc
.end
