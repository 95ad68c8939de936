virbiq testmode: step gain and f0 read by the tester against the AC fit

* Three parts at one corner. The AC response in normal mode gives the DC gain
* and the fitted f0. The tester's calibration forces 10 uA into tp and out of
* tn with pd and test_en high, so R_path = dV/(2 x 10 uA). Then, in normal
* mode, the logic divides clk_test by 8, and I_T steps the input.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* The AC run takes the DC values: normal mode, logic in reset. R_path is
* two DC points with pd and test_en high (enc), the tester's calibration
* current off and on. The transient starts from the settled operating
* point in normal mode and raises test_en at t = 0 (ent). The tester then
* gives five clocks of 1 MHz from 2 us: two release the synchroniser, the
* third turns I_T on into inn, and the fourth and fifth count. The sixth
* clock, at 10 us, sets sq, which steps I_T into inp. The clock then stays
* high, so that no falling edge lands in the reading, and the run ends
* 8.2 us after that edge.
*
* The sixth clock waits 6 us after the inn step and the reading takes 8 us
* after the sq edge, so that the ringing at Q 0.85 has died to well under
* 0.1 % of the step in both level windows. A clock edge costs about 290
* time points and a quiet microsecond about 20, so the wait is quiet time.
venc   enc   0     dc 0
vent   ent   0     dc 0 pwl(0 0 10n 1)
bpd    pds   0     v = {vddd}*v(enc)
bte    tes   0     v = {vddd}*min(v(enc) + v(ent), 1)
vclk   clks  clk6  dc 0 pulse(0 {vddd} 2u  5n 5n 495n 1u 5)
vclk6  clk6  0     dc 0 pwl(0 0 10u 0 10.005u {vddd})

* calibration current, swept by the DC points
ical   tn    tp    dc 0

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
dc ical 0 10u 10u venc 1 1 1
let vd = v(tp) - v(tn)
let rpath = (vd[1] - vd[0])/(2*10u)
print rpath
echo "$&rpath" > rpath.txt
tran 50n 18.2u 0 50n
let vd = v(tp) - v(tn)
let sq = v(xdut.sqh)
* Write the raw time points. A record linearized to 50 ns placed the sq
* edge 21 ns late, and the reading refuses an edge it cannot resolve.
wrdata tran.dat vd sq
.endc
.end
