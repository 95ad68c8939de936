* ============================================================================
* harness.inc  virbiq bench harness, supplies, loads and pins
* ============================================================================
* Each bench defines the supplies, the pin sources c4s..c0s (code), pds
* (pd), tes (test_en) and clks (clk_test), and the input currents.

.include ../spice/virbiq.spice

* device under test
xdut   vdd 0 vddd iref inp inn outp outn tp tn code4 code3 code2 code1 code0 pd test_en clk_test  virbiq

* Start values for the log nodes, from a code 12 operating point at tt.
* Without them Newton can miss the operating point at code 31, where the
* tuning branches carry most current.
.nodeset v(inp)=0.562 v(inn)=0.562 v(xdut.xp)=0.571 v(xdut.xn)=0.571
+ v(xdut.yp)=0.563 v(xdut.yn)=0.563 v(xdut.xrp)=0.572 v(xdut.xrn)=0.572
+ v(xdut.gup)=1.10 v(xdut.gun)=1.10 v(xdut.gyp)=1.10 v(xdut.gyn)=1.10
+ v(xdut.gxp)=1.15 v(xdut.gxn)=1.15 v(xdut.xint1.kp)=0.531 v(xdut.xint1.kn)=0.531
+ v(xdut.qa)=0.613 v(xdut.qb)=0.589 v(xdut.qc)=1.30 v(xdut.vct)=2.43 v(xdut.vco)=2.11

* PTAT reference, 10 uA at 27 C
biref  0     iref  i = 10u*(temper+273.15)/300.15
rir    iref  0     10meg
cir    iref  0     2p

* signal source impedance
rsp    inp   0     5meg
csp    inp   0     2p
rsn    inn   0     5meg
csn    inn   0     2p

* next stage, 1 kOhm and 1 pF at vdd/2; vop and von sense the output currents
vcm    ncm   0     {vdd/2}
rinp   ncm   nlp   1k
vop    nlp   outp  0
cop    outp  0     1p
rinn   ncm   nln   1k
von    nln   outn  0
con    outn  0     1p

* test pads
ctp    tp    0     5p
rtp    tp    0     100meg
ctn    tn    0     5p
rtn    tn    0     100meg

* digital pins through 1 kOhm
rc4    c4s   code4 1k
rc3    c3s   code3 1k
rc2    c2s   code2 1k
rc1    c1s   code1 1k
rc0    c0s   code0 1k
rpd    pds   pd    1k
rte    tes   test_en 1k
rclk   clks  clk_test 1k
cclk   clk_test 0   50f
