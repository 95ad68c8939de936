virbiq vce: worst VCE of the cascoded HBTs through power-up, code and pd steps

* vdd, vddd and the code pins ramp up in 10 us with pd low and the code
* under test set, the code drops to 0 at 30 us and returns at 45 us, pd is
* high from 60 us to 80 us, then released.

.param code=31 vdd=3.3 vddd=1.2
.include harness.inc

* ramped supplies
vdd    vdd   0     pwl(0 0 10u {vdd})
vddd   vddd  0     pwl(0 0 10u {vddd})

* code under test, code 0 from 30 us to 45 us
vc4    c4s   0     pwl(0 0 10u {vddd*(floor(code/16)-2*floor(code/32))} 30u {vddd*(floor(code/16)-2*floor(code/32))} 30.1u 0 45u 0 45.1u {vddd*(floor(code/16)-2*floor(code/32))})
vc3    c3s   0     pwl(0 0 10u {vddd*(floor(code/8)-2*floor(code/16))} 30u {vddd*(floor(code/8)-2*floor(code/16))} 30.1u 0 45u 0 45.1u {vddd*(floor(code/8)-2*floor(code/16))})
vc2    c2s   0     pwl(0 0 10u {vddd*(floor(code/4)-2*floor(code/8))} 30u {vddd*(floor(code/4)-2*floor(code/8))} 30.1u 0 45u 0 45.1u {vddd*(floor(code/4)-2*floor(code/8))})
vc1    c1s   0     pwl(0 0 10u {vddd*(floor(code/2)-2*floor(code/4))} 30u {vddd*(floor(code/2)-2*floor(code/4))} 30.1u 0 45u 0 45.1u {vddd*(floor(code/2)-2*floor(code/4))})
vc0    c0s   0     pwl(0 0 10u {vddd*(code-2*floor(code/2))} 30u {vddd*(code-2*floor(code/2))} 30.1u 0 45u 0 45.1u {vddd*(code-2*floor(code/2))})

* pd pulse, clock static, inputs idle
vpd    pds   0     pwl(0 0 60u 0 60.1u {vddd} 80u {vddd} 80.1u 0)
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
tran 10n 140u 0 10n
let v1 = v(xdut.xint1.csp) - v(xdut.xp)
let v2 = v(xdut.xint1.csn) - v(xdut.xn)
let v3 = v(xdut.xint1.cfp) - v(xdut.xint1.kp)
let v4 = v(xdut.xint1.cfn) - v(xdut.xint1.kn)
let v5 = v(xdut.xint2.csp) - v(xdut.yp)
let v6 = v(xdut.xint2.csn) - v(xdut.yn)
let v7 = v(xdut.xqfb.clq) - v(xdut.qb)
let v8 = v(xdut.xout.cop)
let v9 = v(xdut.xout.con)
let vmax = v1
foreach k v2 v3 v4 v5 v6 v7 v8 v9
  let vmax = (vmax ge $k)*vmax + (vmax lt $k)*$k
end
meas tran vce_max_v max vmax
.endc
.end
