virbiq testmode: step gain and f0 read by the tester against the AC fit

* Three parts at one corner. The AC response in normal mode gives the DC gain
* and the fitted f0. The tester's calibration forces 10 uA into tp and out of
* tn with pd and test_en high, so R_path = dV/(2 x 10 uA). Then pd is
* released, the logic divides clk_test, and I_T steps the input.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* Normal mode for the AC run, with the logic in reset. test_en rises at
* 0.3 us and pd is high from 0.5 us to 6 us. The tester holds its 2 MHz
* clock for 30 us after the release, because the unit gate line of the DAC
* takes up to 27 us at slow_cold to bring I within 1 %. sq then rises
* 5 us after the first clock edge, and the run ends one half period later.
vpd    pds   0     dc 0 pwl(0 0 0.5u 0 0.51u {vddd} 6u {vddd} 6.01u 0)
vte    tes   0     dc 0 pwl(0 0 0.3u 0 0.31u {vddd})
vclk   clks  0     dc 0 pulse(0 {vddd} 36u 5n 5n 245n 500n)

* calibration current from 1.5 us to 5 us
ical   tn    tp    dc 0 pwl(0 0 1.5u 0 1.6u 10u 5u 10u 5.1u 0)

* signal inputs idle; the AC run drives them
iip    0     inp   dc 0 ac 0.5
iin    0     inn   dc 0 ac 0.5 180

.control
set num_threads=1
save i(vop) i(von) v(tp) v(tn) v(xdut.sqh)
set wr_singlescale
set wr_vecnames
ac dec 40 1k 20meg
let h = i(vop) - i(von)
wrdata ac.dat h
tran 50n 45.2u 0 50n
let vd = v(tp) - v(tn)
meas tran vcal avg vd from=3.5u to=5u
meas tran vidle avg vd from=5.5u to=5.95u
let rpath = (vcal - vidle)/(2*10u)
print rpath
echo "$&rpath" > rpath.txt
let sq = v(xdut.sqh)
* ngspice repeats time points at breakpoints; the tester samples evenly.
linearize vd sq
wrdata tran.dat vd sq
.endc
.end
