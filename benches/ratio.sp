virbiq ratio: f-3dB at code 31 over f-3dB at code 4

.param code=4 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* differential input, 1 A in all
iip    0     inp   dc 0 ac 0.5
iin    0     inn   dc 0 ac 0.5 180

.control
set num_threads=1
save i(vop) i(von)
alterparam code=4
reset
ac dec 40 1k 20meg
let hdb = db(i(vop) - i(von))
meas ac g4 find hdb at=1k
let th = g4 - 3.0103
meas ac f4 when hdb=th fall=1
set f4 = "$&f4"
alterparam code=31
reset
ac dec 40 1k 20meg
let hdb = db(i(vop) - i(von))
meas ac g31 find hdb at=1k
let th = g31 - 3.0103
meas ac f31 when hdb=th fall=1
let f3db_ratio = f31/$f4
print f3db_ratio
.endc
.end
