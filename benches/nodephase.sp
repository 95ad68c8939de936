virbiq node phase: lag of each stage on the signal path at one code

* Run once outside CI. The ac deck's drive, with the signal path's nodes
* saved. The lag of a stage is the phase of its node against the node
* before it, over 2 pi f, averaged from 10 to 40 kHz, where every stage is
* far below its pole, and again from 316 to 447 kHz, near f0. A node that
* falls as its current rises is read against its negative. Sweep 0 has the
* bypass closed (normal mode, as in the AC fit); sweep 1 opens it with
* test_en high and the clock static, so that I_T stays off and the output
* current flows through R_T, as in the step. Names: lag_<stage><sweep> in
* ns, and lag_<stage><sweep>f0 near f0.

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

vpd    pds   0     0
vte    tes   0     dc 0
vclk   clks  0     0

iip    0     inp   dc 0 ac 0.5
iin    0     inn   dc 0 ac 0.5 180

.control
set num_threads=1
save i(vop) i(von) v(inp) v(inn) v(xdut.gup) v(xdut.gun) v(xdut.xp) v(xdut.xn)
+ v(xdut.xint2.crp) v(xdut.xint2.crn) v(xdut.xint2.fcp) v(xdut.xint2.fcn)
+ v(xdut.xrp) v(xdut.xrn) v(xdut.gxp) v(xdut.gxn) v(xdut.yp) v(xdut.yn)
+ v(xdut.gyp) v(xdut.gyn) v(xdut.xout.cop) v(xdut.xout.con) v(tp) v(tn)
set f0 = f0
foreach mode 0 1
  if $mode = 1
    alter vte dc = 1.2
  end
  ac dec 20 10k 1meg
  let w   = 2*pi*real(frequency)
  let in  = v(inp) - v(inn)
  let gu  = v(xdut.gup) - v(xdut.gun)
  let x   = v(xdut.xp) - v(xdut.xn)
  let cr  = v(xdut.xint2.crp) - v(xdut.xint2.crn)
  let fc  = v(xdut.xint2.fcp) - v(xdut.xint2.fcn)
  let xr  = v(xdut.xrp) - v(xdut.xrn)
  let gx  = v(xdut.gxp) - v(xdut.gxn)
  let y   = v(xdut.yp) - v(xdut.yn)
  let gy  = v(xdut.gyp) - v(xdut.gyn)
  let co  = v(xdut.xout.cop) - v(xdut.xout.con)
  let t   = v(tp) - v(tn)
  let o   = i(vop) - i(von)
* lag of each stage in ns; the input current has phase 0
  let d_in    = -ph(in)/w*1e9
  let d_gu    = -ph(gu/in)/w*1e9
  let d_cr    = -ph(-cr/x)/w*1e9
  let d_fc    = -ph(fc/cr)/w*1e9
  let d_xr    = -ph(-xr/fc)/w*1e9
  let d_gx    = -ph(gx/xr)/w*1e9
  let d_xgx   = -ph(gx/x)/w*1e9
  let d_gy    = -ph(gy/y)/w*1e9
  let d_co    = -ph(-co/y)/w*1e9
  let d_t     = -ph(t/co)/w*1e9
  let d_o     = -ph(-o/t)/w*1e9
  let d_yo    = -ph(o/y)/w*1e9
* points 0 to 12 span 10 to 40 kHz, 30 to 33 span 316 to 447 kHz, near f0
  foreach d in gu cr fc xr gx xgx gy co t o yo
    let dd = d_$d
    let lo = mean(dd[0,12])
    let hi = mean(dd[30,33])
    echo "lag_$d$mode = $&lo"
    echo "lag_$d$mode$f0 = $&hi"
  end
end
.endc
.end
