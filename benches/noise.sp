virbiq noise: input-referred noise, 1 kHz to 1 MHz, and sense check

* The output currents are read through the harness's zero-volt sources and a
* current-controlled source, which are noiseless. Reading the voltage across
* the 1 kOhm loads instead would add their own noise, which belongs to the
* next stage. The same chain around an ideal sink shows what sensing adds.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* ngspice runs no noise analysis with KLU, which the configuration selects.
.options sparse

* differential input, 1 A in all
iip    0     inp   dc 0 ac 0.5
iin    0     inn   dc 0 ac 0.5 180

* noiseless sense of the differential output current
hsen   nsen  0     poly(2) vop von 0 1 -1

* sense check, the same load around an ideal sink
rchk   ncm   nchk  1k
vchk   nchk  nchk2 0
cchk   nchk2 0     1p
ichk   nchk2 0     6u
hchk   nchv  0     vchk 1

.control
set num_threads=1
ac dec 40 1k 1meg
meas ac gain find vm(nsen) at=1k
set gain = "$&gain"
noise v(nsen) iip dec 40 1k 1meg
setplot noise2
let in_noise_na = 1e9*onoise_total/$gain
print in_noise_na
noise v(nchv) iip dec 40 1k 1meg
setplot noise4
let sense_noise_na = 1e9*onoise_total
print sense_noise_na
.endc
.end
