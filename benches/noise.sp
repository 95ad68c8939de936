virbiq noise: input-referred noise, 1 kHz to 1 MHz, code 12

* The output currents are read through the harness's zero-volt sources and a
* current-controlled source, which are noiseless. Reading the voltage across
* the 1 kOhm loads instead would add their own noise, which belongs to the
* next stage. What that sensing adds is the sense bench's row.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* ngspice runs no noise analysis with KLU, which the configuration selects.
.options sparse

* normal mode, clock static
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0

* differential input, 1 A in all
iip    0     inp   dc 0 ac 0.5
iin    0     inn   dc 0 ac 0.5 180

* noiseless sense of the differential output current
hsen   nsen  0     poly(2) vop von 0 1 -1

* One noise run, so one operating point of Sparse. Its gain from both
* inputs, the ratio of output to input-referred spectra, is the DC gain at
* 1 kHz that an ac run reads.
.control
set num_threads=1
noise v(nsen) iip dec 40 1k 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
let gain = onoise_spectrum[0]/inoise_spectrum[0]
print gain
set g = "$&gain"
setplot noise2
let in_noise_na = 1e9*onoise_total/$g
print in_noise_na
.endc
.end
