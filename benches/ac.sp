virbiq ac: f-3dB, DC gain and peaking at one code

.param code=12 vdd=3.3 vddd=1.2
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
set wr_singlescale
set wr_vecnames
ac dec 40 1k 20meg
let h = i(vop) - i(von)
wrdata ac.dat h
let hdb = db(h)
meas ac gain_dc_db find hdb at=1k
meas ac hmax max hdb
let th = gain_dc_db - 3.0103
meas ac f3db when hdb=th fall=1
let f3db_khz = f3db/1000
let peak_db = hmax - gain_dc_db
print f3db_khz peak_db
.endc
.end
