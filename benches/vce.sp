virbiq vce: worst VCE of every npn13G2 through power-up, code 0 and pd

.param code=31 vdd=3.3 vddd=1.2
.include harness.inc

* Three phases, each its own run of 30 us. Phase 1: supplies and code
* pins ramp together in 10 us with pd low. Phase 2: powered from the
* operating point at the code, which steps to 0 at 2 us and back at 12 us.
* Phase 3: the same, with pd high from 2 us to 12 us instead.
.param phase=1
.param p1={(phase-2)*(phase-3)/2} p2={(phase-1)*(3-phase)} p3={(phase-1)*(phase-2)/2}
.param held={1-p1}
.param bit4={vddd*(floor(code/16)-2*floor(code/32))}
.param bit3={vddd*(floor(code/8)-2*floor(code/16))}
.param bit2={vddd*(floor(code/4)-2*floor(code/8))}
.param bit1={vddd*(floor(code/2)-2*floor(code/4))}
.param bit0={vddd*(code-2*floor(code/2))}

* supplies
vdd    vdd   0     pwl(0 {held*vdd}  10u {vdd})
vddd   vddd  0     pwl(0 {held*vddd} 10u {vddd})

* code pins, a ramp and a step in series
vc4    c4s   c4r   pwl(0 {held*bit4} 10u {bit4})
vc3    c3s   c3r   pwl(0 {held*bit3} 10u {bit3})
vc2    c2s   c2r   pwl(0 {held*bit2} 10u {bit2})
vc1    c1s   c1r   pwl(0 {held*bit1} 10u {bit1})
vc0    c0s   c0r   pwl(0 {held*bit0} 10u {bit0})
vs4    c4r   0     pwl(0 0 2u 0 2.1u {-p2*bit4} 12u {-p2*bit4} 12.1u 0)
vs3    c3r   0     pwl(0 0 2u 0 2.1u {-p2*bit3} 12u {-p2*bit3} 12.1u 0)
vs2    c2r   0     pwl(0 0 2u 0 2.1u {-p2*bit2} 12u {-p2*bit2} 12.1u 0)
vs1    c1r   0     pwl(0 0 2u 0 2.1u {-p2*bit1} 12u {-p2*bit1} 12.1u 0)
vs0    c0r   0     pwl(0 0 2u 0 2.1u {-p2*bit0} 12u {-p2*bit0} 12.1u 0)
vpd    pds   0     pwl(0 0 2u 0 2.1u {p3*vddd} 12u {p3*vddd} 12.1u 0)
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1

* collector and emitter nodes of every npn13G2 array and single device
save v(xdut.xbias.co1) v(xdut.xbias.ct2) v(xdut.xbias.ct1) v(xdut.xbias.vpre) v(xdut.xbias.det)
save v(inp) v(inn) v(xdut.gup) v(xdut.gun) v(xdut.xint1.csp) v(xdut.xint1.csn)
save v(xdut.xp) v(xdut.xn) v(xdut.gyp) v(xdut.gyn) v(xdut.yp) v(xdut.yn)
save v(xdut.xint1.cfp) v(xdut.xint1.cfn) v(xdut.xint1.kp) v(xdut.xint1.kn)
save v(xdut.xint2.crp) v(xdut.xint2.crn) v(xdut.xrp) v(xdut.xrn) v(xdut.gxp) v(xdut.gxn)
save v(xdut.xint2.csp) v(xdut.xint2.csn)
save v(xdut.qa) v(xdut.qb) v(xdut.qc) v(xdut.xqfb.clq) v(xdut.xout.cop) v(xdut.xout.con)
save v(xdut.holdh)

* Budget: a run stops after 3,000 time points, under ten minutes on one
* core, and then prints no figure.
stop after 3000
tran 200n 30u 0 200n
let tend = time[length(time)-1]

* VCE of each distinct collector and emitter pair
let vce_qco   = v(xdut.xbias.co1)
let vce_qt2   = v(xdut.xbias.ct2) - v(xdut.xbias.ct1)
let vce_qt1   = v(xdut.xbias.ct1)
let vce_pre   = v(xdut.xbias.vpre)
let vce_det   = v(xdut.xbias.det)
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

* worst of all pairs
let vce_max_v = 0
let worst_at = 0
foreach pair vce_qco vce_qt2 vce_qt1 vce_pre vce_det vce_logp vce_logn vce_lsup vce_lsun vce_src1p vce_src1n vce_lsyp vce_lsyn vce_folp vce_foln vce_rdxp vce_rdxn vce_snkp vce_snkn vce_rdrp vce_rdrn vce_repp vce_repn vce_lsxp vce_lsxn vce_src2p vce_src2n vce_eq vce_tun vce_lq vce_dmp vce_dmn vce_outp vce_outn
  let peak = vecmax($pair)
  if peak > vce_max_v
    let vce_max_v = peak
    set worst = $pair
  end
end
if tend < 29.9e-6
  echo "stopped by the time-point budget at $&tend s, so no figure"
else
  echo "worst pair $worst"
  print vce_max_v
end
.endc
.end
