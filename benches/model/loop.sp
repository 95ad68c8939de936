virbiq model block: admittances of the loop at the state nodes x and y

* ============================================================================
* loop.sp  state nodes driven one at a time, loop broken
* ============================================================================
* A 1 F capacitor holds a node at AC ground and leaves its DC level free, so
* the loop keeps its own operating point. The capacitor of the node being
* driven is set to 1 aF for that sweep.

vdd    vdd   0     {vdd}

* PTAT reference, 10 uA at 27 C
biref  0     iref  i = 10u*(temper+273.15)/300.15
rir    iref  0     10meg
cir    iref  0     2p

* code bits at the level-shifted swing
vb4    b4    0     {vdd*(floor(code/16)-2*floor(code/32))}
vb3    b3    0     {vdd*(floor(code/8)-2*floor(code/16))}
vb2    b2    0     {vdd*(floor(code/4)-2*floor(code/8))}
vb1    b1    0     {vdd*(floor(code/2)-2*floor(code/4))}
vb0    b0    0     {vdd*(code-2*floor(code/2))}
eb4    b4b   0     vdd   b4    1
eb3    b3b   0     vdd   b3    1
eb2    b2b   0     vdd   b2    1
eb1    b1b   0     vdd   b1    1
eb0    b0b   0     vdd   b0    1

* references and tuning, normal mode, hold released
xbias  vdd 0 iref 0 vdd 0 vdd 0 vdd 0 vdd inp inn qa qb idref irep vco vct xp xn yp yn ready qc
+      virbiq_bias
xdac   vdd 0 idref b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b 0 vdd
+      gup gun gxp gxn gyp gyn qc irep inp inn xrp xrn yp yn qa
+      virbiq_dac

* filter core, test path off
xlog   0 inp inn                                       virbiq_log
xint1  vdd 0 inp inn xp xn yp yn gup gun gyp gyn vct   virbiq_int1
xint2  vdd 0 xp xn yp yn gxp gxn xrp xrn vct vco       virbiq_int2
xqfb   vdd 0 qa qb qc yp yn vct                        virbiq_qfb
xout   vdd 0 yp yn outp outn tp tn vco 0 vdd           virbiq_out

* start values, as in the whole filter's harness
.nodeset v(inp)=0.562 v(inn)=0.562 v(xp)=0.571 v(xn)=0.571
+ v(yp)=0.563 v(yn)=0.563 v(xrp)=0.572 v(xrn)=0.572
+ v(gup)=1.10 v(gun)=1.10 v(gyp)=1.10 v(gyn)=1.10
+ v(gxp)=1.15 v(gxn)=1.15 v(xint1.kp)=0.531 v(xint1.kn)=0.531
+ v(qa)=0.613 v(qb)=0.589 v(qc)=1.30 v(vct)=2.43 v(vco)=2.11

* source and next stage, as in the whole filter's benches
rsp    inp   0     5meg
csp    inp   0     2p
rsn    inn   0     5meg
csn    inn   0     2p
vcm    ncm   0     {vdd/2}
rlp    ncm   outp  1k
clp    outp  0     1p
rln    ncm   outn  1k
cln    outn  0     1p
ctp    tp    0     5p
rtp    tp    0     100meg
ctn    tn    0     5p
rtn    tn    0     100meg

* AC grounds, each read by its own 0 V source
vgup   inp   hup   0
cgup   hup   0     1
vgun   inn   hun   0
cgun   hun   0     1
vgxp   xp    hxp   0
cgxp   hxp   0     1
vgxn   xn    hxn   0
cgxn   hxn   0     1
vgyp   yp    hyp   0
cgyp   hyp   0     1
vgyn   yn    hyn   0
cgyn   hyn   0     1

* differential drive, 1 A in all
ixp    0     xp    dc 0  ac 0
ixn    0     xn    dc 0  ac 0  180
iyp    0     yp    dc 0  ac 0
iyn    0     yn    dc 0  ac 0  180

.control
set num_threads=1
save xp xn yp yn vgxp#branch vgxn#branch vgyp#branch vgyn#branch
set wr_singlescale
set wr_vecnames

* x driven, y and u held
alter cgxp 1e-18
alter cgxn 1e-18
alter ixp acmag = 0.5
alter ixn acmag = 0.5
ac dec 20 1k 10meg
let vx = v(xp) - v(xn)
let yxx = 1/vx
let yyx = -(i(vgyp) - i(vgyn))/vx
wrdata loopx.dat yxx yyx

* y driven, x and u held
alter cgxp 1
alter cgxn 1
alter ixp acmag = 0
alter ixn acmag = 0
alter cgyp 1e-18
alter cgyn 1e-18
alter iyp acmag = 0.5
alter iyn acmag = 0.5
ac dec 20 1k 10meg
let vy = v(yp) - v(yn)
let yyy = 1/vy
let yxy = -(i(vgxp) - i(vgxn))/vy
wrdata loopy.dat yyy yxy
.endc
.end
