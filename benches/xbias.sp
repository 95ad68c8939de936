virbiq xbias: class-A bias X at the operating point, master and both sources

* Normal mode at code 12, inputs idle. X is read as the drain current of
* the X master's upper device and of each half's source cascode.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
op
let x_ua  = 1e6*abs(@n.xdut.xbias.xpxmb.nsg13_hv_pmos[ids])
let xp_ua = 1e6*abs(@n.xdut.xbias.xcxp.nsg13_hv_pmos[ids])
let xn_ua = 1e6*abs(@n.xdut.xbias.xcxn.nsg13_hv_pmos[ids])
print x_ua xp_ua xn_ua
.endc
.end
