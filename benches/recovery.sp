virbiq recovery: code 0 to code 12, both outputs within 2 % of final

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include settled.inc

* The clock is static, so the inner nodes of the kit's flip-flops, which need
* the configuration's charge tolerance at a clock edge, stay still. The code
* and pd edges pass at 1e-15 with the same figure in about two thirds of the
* time points.
.options chgtol=1e-15

* Code 12 at the start, code 0 from 1 us, code 12 again at 21 us. The run
* starts at a valid code because the operating point converges there.
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vc4    c4s   0     0
vc3    c3s   0     pwl(0 {vddd} 1u {vddd} 1.01u 0 21u 0 21.01u {vddd})
vc2    c2s   0     pwl(0 {vddd} 1u {vddd} 1.01u 0 21u 0 21.01u {vddd})
vc1    c1s   0     0
vc0    c0s   0     0
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

* Newton starts from the settled node voltages, where a table exists. The
* steps at the code edges are set by the circuit, and the 250 ns limit
* shortens only the quiet tail.
.control
set num_threads=1
save i(vop) i(von)
tran 20n 71u 0 250n
meas tran pfinal avg i(vop) from=51u to=71u
meas tran nfinal avg i(von) from=51u to=71u
let perr = abs(i(vop)/pfinal - 1)
let nerr = abs(i(von)/nfinal - 1)
meas tran plast when perr=0.02 cross=last
meas tran nlast when nerr=0.02 cross=last
let settle = plast
if nlast > plast
  let settle = nlast
end
let recovery_us = 1e6*(settle - 21u)
print recovery_us
.endc
.end
