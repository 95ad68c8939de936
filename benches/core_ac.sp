virbiq core_ac: f-3dB of the integrator pair, log node y over log node u

* ============================================================================
* core_ac.sp  INT1 and INT2 alone, neighbours as stand-ins
* ============================================================================
* Every current is PTAT from temper, with the ratios of virbiq_bias,
* virbiq_dac and virbiq_qfb. Levels and gates come from kit devices at the
* densities of the blocks that they replace, so they follow the corner.

.param code=12 vdd=3.3 vddd=1.2

* ----------------------------------------------------------------------------
* Currents
* ----------------------------------------------------------------------------
* X = 0.6 I_REF, I = code I_REF/48, I_EQ = 0.8 I_REF + I/4, I_LQ = 0.556 I_REF.
* Each .param is the value at 27 C; the B sources scale it with temperature.

.param iref  = 10u
.param ix    = {0.6*iref}
.param itune = {code*iref/48}
.param ieq   = {0.8*iref + itune/4}
.param ilq   = {iref*13.34/24}
.param kq    = {ieq/ilq}

vdd    vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Log nodes u
* ----------------------------------------------------------------------------

* The replica of the input cell carries X at its density and sets the
* level. u sees that level through the cell's small-signal resistance
* nF VT / X, which PTAT X holds at 4.39 kOhm at every temperature.
bix    vdd   ulev  i = {ix}*(temper+273.15)/300.15
xqlog  ulev  ulev  0     0     npn13G2  Nx=1 selft=0 m=288                                        $ LOG array, 288 units at X
eulev  ubuf  0     ulev  0     1
vup    ubuf  uap   dc 0  ac 0.5
vun    ubuf  uan   dc 0  ac 0.5 180
rup    uap   inp   4.39k
run    uan   inn   4.39k

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------

* copies of I into the level-shift feeds
bgup   vdd   gup   i = {itune}*(temper+273.15)/300.15
bgun   vdd   gun   i = {itune}*(temper+273.15)/300.15
bgyp   vdd   gyp   i = {itune}*(temper+273.15)/300.15
bgyn   vdd   gyn   i = {itune}*(temper+273.15)/300.15
bgxp   vdd   gxp   i = {itune}*(temper+273.15)/300.15
bgxn   vdd   gxn   i = {itune}*(temper+273.15)/300.15

* sinks of I at u, y and the replica of x, sized as in the DAC
bnd    vdd   ngate i = {itune}*(temper+273.15)/300.15
xnd    ngate ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u $ diode of the sink mirror
xsnup  inp   ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u $ drain capacitance as in the DAC
xsnun  inn   ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xsnyp  yp    ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xsnyn  yn    ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xsnxp  xrp   ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xsnxn  xrn   ngate 0     0     sg13_hv_nmos  w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xwng   ngate 0     cparasitic  c=60f

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------

* vct, the tuning replica: a copy of I through the core's cascode device on
* two diodes, which also carry the 50 nA keep-alive
birep  vdd   irep  i = {itune}*(temper+273.15)/300.15
bkeep  vdd   ct2   i = 50n*(temper+273.15)/300.15
xnct   irep  irep  ct2   0     sg13_hv_nmos  w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same as core cascode
xqt2   ct2   ct2   ct1   0     npn13G2  Nx=1 selft=0                                              $ two VBE of I, as in the bias
xqt1   ct1   ct1   0     0     npn13G2  Nx=1 selft=0
xrct   irep  vct   0     rppd  w=0.5u l=10u b=0                                                   $ link, carries no current
xwct   vct   0     cparasitic  c=10f

* vco, 0.5 I_REF through the same device, 67 kOhm and a diode
bvcs   vdd   vcs   i = {0.5*iref}*(temper+273.15)/300.15
xnco   vcs   vcs   co2   0     sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ same as the vco cascodes
xrco   co2   co1   0     rppd  w=0.5u l=25.5u b=4                                                 $ 67 kOhm, 0.33 V at 5 uA
xqco   co1   co1   0     0     npn13G2  Nx=1 selft=0
xsco   vco   0     vcs   vdd   sg13_hv_pmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold switch, on
xcco   vco   0     cap_cmim  w=26u l=26u                                                          $ 1 pF
xwco   vco   0     cparasitic  c=10f

* ----------------------------------------------------------------------------
* Loads on y
* ----------------------------------------------------------------------------

* QFB damping sinks, 64 units a half. A buffer drives their bases from a
* diode that carries k I, so that their base currents take nothing from
* k I. qb is common to both halves, so it is an AC ground for the
* differential signal, as in QFB.
bkq    vdd   qref  i = {kq*itune}*(temper+273.15)/300.15
xqkq   qref  qref  0     0     npn13G2  Nx=1 selft=0 m=64                                         $ density of the sinks
eqb    qb    0     qref  0     1
xdmp   yp    qb    0     0     npn13G2  Nx=1 selft=0 m=64
xdmn   yn    qb    0     0     npn13G2  Nx=1 selft=0 m=64

* OUT, 288 units a half under the output cascodes; the next stage holds the
* cascode drains near vdd/2
vnext  next  0     {vdd/2}
xop    cop   yp    0     0     npn13G2  Nx=1 selft=0 m=288                                        $ base current and capacitance of OUT
xon    con   yn    0     0     npn13G2  Nx=1 selft=0 m=288
xmcop  next  vco   cop   0     sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ sets VCE of OUT, so its Early current
xmcon  next  vco   con   0     sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

* The precharge switches on x and y and the DAC's switch drains on the
* level-shift feeds are left out, since each adds only a few fF.
xint1  vdd   0     inp   inn   xp    xn    yp    yn    gup   gun   gyp   gyn   vct   virbiq_int1
xint2  vdd   0     xp    xn    yp    yn    gxp   gxn   xrp   xrn   vct   vco   virbiq_int2

* Start values from the whole filter's settled operating point at tt and
* code 12 (benches/settled.inc). Without them the operating point at tt
* failed in gmin stepping once the vco cascodes were 20 um wide.
.nodeset v(inp)=0.560 v(inn)=0.560 v(xp)=0.571 v(xn)=0.571 v(yp)=0.559 v(yn)=0.559
+ v(gup)=1.105 v(gun)=1.105 v(gyp)=1.104 v(gyn)=1.104 v(gxp)=1.150 v(gxn)=1.150
+ v(xrp)=0.571 v(xrn)=0.571 v(vct)=2.437 v(vco)=1.945 v(vcs)=1.945 v(cop)=1.042 v(con)=1.042
+ v(xint1.kp)=0.534 v(xint1.kn)=0.534 v(xint2.crp)=1.036 v(xint2.crn)=1.036
+ v(xint2.fcp)=2.172 v(xint2.fcn)=2.172

.control
set num_threads=1
save inp inn yp yn
ac dec 40 1k 20meg
let h = (v(yp) - v(yn))/(v(inp) - v(inn))
let hdb = db(h)
meas ac gain_db find hdb at=1k
let th = gain_db - 3.0103
meas ac f3db when hdb=th fall=1
let f3db_khz = f3db/1000
print f3db_khz
.endc
.end
