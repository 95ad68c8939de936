virbiq sense: noise that the output sensing adds, 1 kHz to 1 MHz

* The noise bench reads the output current through a zero-volt source and a
* current-controlled source. The same chain around an ideal 6 uA sink, with
* the harness's 1 kOhm load at vdd/2, shows what that sensing adds. The
* filter takes no part, so the deck holds no instance of it.

.param vdd=3.3
vcm    ncm   0     {vdd/2}
rchk   ncm   nchk  1k
vchk   nchk  nchk2 0
cchk   nchk2 0     1p
ichk   nchk2 0     dc 6u ac 1
hchk   nchv  0     vchk 1

* ngspice runs no noise analysis with KLU, which the configuration selects.
.options sparse

.control
set num_threads=1
noise v(nchv) ichk dec 40 1k 1meg
setplot noise2
let sense_noise_na = 1e9*onoise_total
print sense_noise_na
.endc
.end
