virbiq model block: beta, Early voltage, ideality and junction capacitance of one array unit

* ============================================================================
* units.sp  one npn13G2 unit at each array density
* ============================================================================
* Each unit's base copies the VBE of a diode-connected unit fed at the same
* current, so the measured unit runs at the density of its array.

.subckt unit_probe ref params: jd=10n
iref   0     d     {jd}
xqd    d     d     0     0     npn13G2  Nx=1 selft=0
iref2  0     d2    {2*jd}
xqd2   d2    d2    0     0     npn13G2  Nx=1 selft=0
ecopy  bb    0     d     0     1
vb     b     bb    dc 0  ac 0
vc     c     0     dc 0.6  ac 0
vs     s     0     dc 0  ac 0
xqm    c     b     0     s     npn13G2  Nx=1 selft=0
.ends unit_probe

* densities of the tuning, class-A and state arrays
xi     0  unit_probe  jd={density_tune}
xx     0  unit_probe  jd={density_bias}
xk     0  unit_probe  jd={density_state}

* cascodes at vco and the replica mirror at their currents
.subckt mos_probe ref params: id=1u
iref   vdd   g     {id}
vdd    vdd   0     3
xmd    g     g     0     0     sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vsrc   s     0     dc 0  ac 0
xmm    vdd   g     s     0     sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
isnk   pp    0     {id}
cbig   pp    pa    1
vp     pa    0     dc 0  ac 0
xmpd   pp    pp    vdd   vdd   sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpm   0     pp    vdd   vdd   sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends mos_probe

xmx    0  mos_probe id={current_bias}
xmk    0  mos_probe id={current_state}

.control
set num_threads=1

* beta and ideality
op
let ic_xi = -i(v.xi.vc)
let beta_xi = abs(ic_xi/i(v.xi.vb))
let nvt_xi = (v(xi.d2) - v(xi.d))/ln(2)
let ic_xx = -i(v.xx.vc)
let beta_xx = abs(ic_xx/i(v.xx.vb))
let nvt_xx = (v(xx.d2) - v(xx.d))/ln(2)
let ic_xk = -i(v.xk.vc)
let beta_xk = abs(ic_xk/i(v.xk.vb))
let nvt_xk = (v(xk.d2) - v(xk.d))/ln(2)
print beta_xi nvt_xi beta_xx nvt_xx beta_xk nvt_xk

* Early voltage from a 0.5 V step of VCE
alter @v.xi.vc[dc] = 1.1
alter @v.xx.vc[dc] = 1.1
alter @v.xk.vc[dc] = 1.1
op
let early_xi = 0.5*op1.ic_xi/(-i(v.xi.vc) - op1.ic_xi) - 0.6
let early_xx = 0.5*op1.ic_xx/(-i(v.xx.vc) - op1.ic_xx) - 0.6
let early_xk = 0.5*op1.ic_xk/(-i(v.xk.vc) - op1.ic_xk) - 0.6
print early_xi early_xx early_xk
alter @v.xi.vc[dc] = 0.6
alter @v.xx.vc[dc] = 0.6
alter @v.xk.vc[dc] = 0.6

* base drive
alter @v.xi.vb[acmag] = 1
alter @v.xx.vb[acmag] = 1
alter @v.xk.vb[acmag] = 1
ac lin 1 1meg 1meg
let cbase_xi = abs(imag(i(v.xi.vb)))/(2*pi*1e6)
let cbc_xi = abs(imag(i(v.xi.vc)))/(2*pi*1e6)
let cbase_xx = abs(imag(i(v.xx.vb)))/(2*pi*1e6)
let cbc_xx = abs(imag(i(v.xx.vc)))/(2*pi*1e6)
let cbase_xk = abs(imag(i(v.xk.vb)))/(2*pi*1e6)
let cbc_xk = abs(imag(i(v.xk.vc)))/(2*pi*1e6)
print cbase_xi cbc_xi cbase_xx cbc_xx cbase_xk cbc_xk
alter @v.xi.vb[acmag] = 0
alter @v.xx.vb[acmag] = 0
alter @v.xk.vb[acmag] = 0

* substrate drive
alter @v.xi.vs[acmag] = 1
alter @v.xx.vs[acmag] = 1
alter @v.xk.vs[acmag] = 1
ac lin 1 1meg 1meg
let ccs_xi = abs(imag(i(v.xi.vs)))/(2*pi*1e6)
let ccs_xx = abs(imag(i(v.xx.vs)))/(2*pi*1e6)
let ccs_xk = abs(imag(i(v.xk.vs)))/(2*pi*1e6)
print ccs_xi ccs_xx ccs_xk

* cascode sources and mirror gates
alter @v.xmx.vsrc[acmag] = 1
alter @v.xmx.vp[acmag] = 1
alter @v.xmk.vsrc[acmag] = 1
alter @v.xmk.vp[acmag] = 1
ac lin 1 1meg 1meg
let gsrc_xmx = abs(real(i(v.xmx.vsrc)))
let csrc_xmx = abs(imag(i(v.xmx.vsrc)))/(2*pi*1e6)
let gmir_xmx = abs(real(i(v.xmx.vp)))
let cmir_xmx = abs(imag(i(v.xmx.vp)))/(2*pi*1e6)
let gsrc_xmk = abs(real(i(v.xmk.vsrc)))
let csrc_xmk = abs(imag(i(v.xmk.vsrc)))/(2*pi*1e6)
let gmir_xmk = abs(real(i(v.xmk.vp)))
let cmir_xmk = abs(imag(i(v.xmk.vp)))/(2*pi*1e6)
print gsrc_xmx csrc_xmx gmir_xmx cmir_xmx gsrc_xmk csrc_xmk gmir_xmk cmir_xmk
.endc
.end
