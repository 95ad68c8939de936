virbiq calwrong: R_path read with the bypass closed against test mode

* pd goes high at 0.5 us and stays high. The tester's 10 uA is forced first with test_en low,
* where the bypass shorts R_T and the reading must come out wrong, then with
* test_en high, as the testmode bench calibrates.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

vpd    pds   0     pwl(0 0 0.5u 0 0.51u {vddd})
vte    tes   0     pwl(0 0 10u 0 10.01u {vddd})
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

* calibration current, once in each mode
ical   tn    tp    pwl(0 0 2u 0 2.1u 10u 8u 10u 8.1u 0 12u 0 12.1u 10u 18u 10u 18.1u 0)

.control
set num_threads=1
save v(tp) v(tn)
tran 20n 20u 0 20n
let vd = v(tp) - v(tn)
meas tran vclosed avg vd from=6u to=8u
meas tran vzero1 avg vd from=9u to=9.9u
meas tran vopen avg vd from=16u to=18u
meas tran vzero2 avg vd from=19u to=19.9u
let rpath_ratio = (vclosed - vzero1)/(vopen - vzero2)
print rpath_ratio
.endc
.end
