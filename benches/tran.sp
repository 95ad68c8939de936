virbiq tran: full-scale 20 kHz gain and THD, whole circuit

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc
.include settled.inc

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* 8 uA peak differential tone
iip    0     inp   dc 0 sin(0  4u 20k)
iin    0     inn   dc 0 sin(0 -4u 20k)

* Newton starts from the settled node voltages, where a table exists. A
* 100 ns step gives 500 points a period of the tone, and at tt it moved the
* gain and THD by less than 0.02 dB against 50 ns.
.control
set num_threads=1
save i(vop) i(von)
set wr_singlescale
set wr_vecnames
tran 100n 112u 0 100n
let io = i(vop) - i(von)
let ii = 8u*sin(2*pi*20k*time)
wrdata tran.dat io ii
.endc
.end
