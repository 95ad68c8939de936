virbiq startup: power-down release to both outputs within 2 %

.param code=4 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc
.include settled.inc

* The clock is static, so the inner nodes of the kit's flip-flops, which need
* the configuration's charge tolerance at a clock edge, stay still. The code
* and pd edges pass at 1e-15 with the same figure in about two thirds of the
* time points.
.options chgtol=1e-15

* pd high from 1 us, released at 20 us, clock static, inputs idle. The run
* starts powered, since the operating point of a powered-down circuit has
* floating nodes and does not converge.
vpd    pds   0     pwl(0 0 1u 0 1.01u {vddd} 20u {vddd} 20.01u 0)
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

* Newton starts from the settled node voltages, where a table exists. The
* steps at the pd edges are set by the circuit, and the 250 ns limit
* shortens only the quiet tail.
.control
set num_threads=1
save i(vop) i(von)
tran 20n 170u 0 250n
meas tran pfinal avg i(vop) from=150u to=170u
meas tran nfinal avg i(von) from=150u to=170u
let perr = abs(i(vop)/pfinal - 1)
let nerr = abs(i(von)/nfinal - 1)
meas tran plast when perr=0.02 cross=last
meas tran nlast when nerr=0.02 cross=last
let settle = plast
if nlast > plast
  let settle = nlast
end
let settle_us = 1e6*(settle - 20u)
print settle_us
.endc
.end
