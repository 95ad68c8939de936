virbiq vce: worst VCE of every npn13G2 through power-up, code 0 and pd

.param vdd=3.3 vddd=1.2
.include harness.inc

* Two runs of 70 us. Part 1 starts from a dead supply: supplies and code
* pins ramp together in 10 us with pd low and code 31, the code steps to 0
* at 20 us and to 1 at 30 us. Part 2 is powered from the operating point
* at code 1, with pd high from 2 us to 12 us. At code 1 the loop takes
* about 35 us to settle after hold and its VCE peaks some 20 us after the
* release, so each run goes on for 40 us after its last release.
.param part=1
.param first={2-part} second={part-1}

* supplies
vdd    vdd   0     pwl(0 {second*vdd}   10u {vdd})
vddd   vddd  0     pwl(0 {second*vddd}  10u {vddd})

* code pins: 31, 0 and 1 in part 1, and 1 throughout part 2
vc4    c4s   0     pwl(0 0  10u {first*vddd}  20u {first*vddd}  20.1u 0)
vc3    c3s   0     pwl(0 0  10u {first*vddd}  20u {first*vddd}  20.1u 0)
vc2    c2s   0     pwl(0 0  10u {first*vddd}  20u {first*vddd}  20.1u 0)
vc1    c1s   0     pwl(0 0  10u {first*vddd}  20u {first*vddd}  20.1u 0)
vc0    c0s   0     pwl(0 {second*vddd}  10u {vddd}  20u {vddd}  20.1u {second*vddd}  30u {second*vddd}  30.1u {vddd})

* pd pulse in part 2, other pins idle
vpd    pds   0     pwl(0 0  2u 0  2.1u {second*vddd}  12u {second*vddd}  12.1u 0)
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1

* collector and emitter nodes of every npn13G2 array and single device
save v(xdut.xbias.co1) v(xdut.xbias.ct2) v(xdut.xbias.ct1) v(xdut.xbias.vpre) v(xdut.xbias.det)
save v(xdut.xbias.xqk)
save v(inp) v(inn) v(xdut.gup) v(xdut.gun) v(xdut.xint1.csp) v(xdut.xint1.csn)
save v(xdut.xp) v(xdut.xn) v(xdut.gyp) v(xdut.gyn) v(xdut.yp) v(xdut.yn)
save v(xdut.xint1.cfp) v(xdut.xint1.cfn) v(xdut.xint1.kp) v(xdut.xint1.kn)
save v(xdut.xint2.crp) v(xdut.xint2.crn) v(xdut.xrp) v(xdut.xrn) v(xdut.gxp) v(xdut.gxn)
save v(xdut.xint2.csp) v(xdut.xint2.csn)
save v(xdut.qa) v(xdut.qb) v(xdut.qc) v(xdut.xqfb.clq) v(xdut.xout.cop) v(xdut.xout.con)

* Budget: the run stops after 3,000 time points, under eight minutes on
* one core, and then prints no figure.
stop after 3000
tran 200n 70u 0 200n
let tend = time[length(time)-1]

* VCE of each distinct collector and emitter pair
let vce_qco   = v(xdut.xbias.co1)
let vce_qt2   = v(xdut.xbias.ct2) - v(xdut.xbias.ct1)
let vce_qt1   = v(xdut.xbias.ct1)
let vce_pre   = v(xdut.xbias.vpre)
let vce_det   = v(xdut.xbias.det)
let vce_qx    = v(xdut.xbias.xqk)
let vce_logp  = v(inp)
let vce_logn  = v(inn)
let vce_lsup  = v(xdut.gup) - v(inp)
let vce_lsun  = v(xdut.gun) - v(inn)
let vce_src1p = v(xdut.xint1.csp) - v(xdut.xp)
let vce_src1n = v(xdut.xint1.csn) - v(xdut.xn)
let vce_lsyp  = v(xdut.gyp) - v(xdut.yp)
let vce_lsyn  = v(xdut.gyn) - v(xdut.yn)
let vce_folp  = v(xdut.xint1.cfp) - v(xdut.xint1.kp)
let vce_foln  = v(xdut.xint1.cfn) - v(xdut.xint1.kn)
let vce_rdxp  = v(xdut.xint1.kp)
let vce_rdxn  = v(xdut.xint1.kn)
let vce_snkp  = v(xdut.xp)
let vce_snkn  = v(xdut.xn)
let vce_rdrp  = v(xdut.xint2.crp)
let vce_rdrn  = v(xdut.xint2.crn)
let vce_repp  = v(xdut.xrp)
let vce_repn  = v(xdut.xrn)
let vce_lsxp  = v(xdut.gxp) - v(xdut.xrp)
let vce_lsxn  = v(xdut.gxn) - v(xdut.xrn)
let vce_src2p = v(xdut.xint2.csp) - v(xdut.yp)
let vce_src2n = v(xdut.xint2.csn) - v(xdut.yn)
let vce_eq    = v(xdut.qa)
let vce_tun   = v(xdut.qc) - v(xdut.qa)
let vce_lq    = v(xdut.xqfb.clq) - v(xdut.qb)
let vce_dmp   = v(xdut.yp)
let vce_dmn   = v(xdut.yn)
let vce_outp  = v(xdut.xout.cop)
let vce_outn  = v(xdut.xout.con)

* every collector and emitter pair
set pairs = ( vce_qco vce_qt2 vce_qt1 vce_pre vce_det vce_qx vce_logp vce_logn vce_lsup vce_lsun vce_src1p vce_src1n vce_lsyp vce_lsyn vce_folp vce_foln vce_rdxp vce_rdxn vce_snkp vce_snkn vce_rdrp vce_rdrn vce_repp vce_repn vce_lsxp vce_lsxn vce_src2p vce_src2n vce_eq vce_tun vce_lq vce_dmp vce_dmn vce_outp vce_outn )

* worst of all pairs over the run
let vce_max_v = 0
set worst = none
foreach pair $pairs
  let peak = vecmax($pair)
  if peak > vce_max_v
    let vce_max_v = peak
    set worst = $pair
  end
end

if tend < 69.9e-6
  echo "stopped by the time-point budget at $&tend s, so no figure"
else
  echo "worst pair $worst"
  print vce_max_v
end
.endc
.end
