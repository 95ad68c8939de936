virbiq calwrong: R_path read with the bypass closed against test mode

* pd is high from the start. The tester's 10 uA is forced first with test_en
* low, where the bypass shorts R_T and the reading must come out wrong, then
* with test_en high, as the testmode bench calibrates.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* The operating point is taken in power-down, as the testmode bench takes
* its own, so the run skips the pd edge. At tt the ratio read the same to
* seven digits as after a pd edge at 0.5 us.
vpd    pds   0     {vddd}
vte    tes   0     pwl(0 0 6u 0 6.01u {vddd})
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

* calibration current, once in each mode. At slow_cold the pad voltage
* settles within 0.5 us of each edge of the current or of test_en, so every
* reading starts 0.9 us after the edge before it.
ical   tn    tp    pwl(0 0 2u 0 2.1u 10u 4u 10u 4.1u 0 8u 0 8.1u 10u 10u 10u 10.1u 0)

.control
set num_threads=1
save v(tp) v(tn)
tran 20n 12u 0 100n
let vd = v(tp) - v(tn)
meas tran vclosed avg vd from=3u to=4u
meas tran vzero1 avg vd from=5u to=5.9u
meas tran vopen avg vd from=9u to=10u
meas tran vzero2 avg vd from=11u to=11.9u
let rpath_ratio = (vclosed - vzero1)/(vopen - vzero2)
print rpath_ratio
.endc
.end
