virbiq model block: flicker corner of the DAC's copy of I at one code

* ============================================================================
* flicker.sp  noise of one copy of I, reference included
* ============================================================================
* The copy into the y level shift is read through a noiseless
* current-controlled source. The corner is where its 1/f density meets the
* shot noise 2 q I that the model gives every copy.

* ngspice runs no noise analysis with KLU, which the configuration selects.
.options sparse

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

* blocks, normal mode, hold released
xbias  vdd 0 iref 0 vdd 0 vdd 0 vdd 0 vdd up un qa qb idref irep vco vct xs xs ys ys ready qc
+      virbiq_bias
xdac   vdd 0 idref b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b 0 vdd
+      gu gn gx gn gy gn qc irep su sn sx sn sy sn qa
+      virbiq_dac
xqfb   vdd 0 qa qb qc qy qn vct  virbiq_qfb

* loads at the operating levels of the nodes they feed
vup    up    0     0.56
vun    un    0     0.56
vxs    xs    0     0.57
vys    ys    0     0.56
vgu    gu    0     1.10
vgx    gx    0     1.15
vgy    gy    0     1.10  ac 0
vgn    gn    0     1.10
vsu    su    0     0.56
vsx    sx    0     0.57
vsy    sy    0     0.56
vsn    sn    0     0.56
vqy    qy    0     0.56
vqn    qn    0     0.56

* noiseless sense of the copy
hsen   nsen  0     vgy   1

.control
set num_threads=1
noise v(nsen) vgy dec 10 10 1meg
setplot noise1
let density = onoise_spectrum^2
let low_hz = frequency[0]
let high_hz = frequency[length(frequency)-1]
let low_a2 = density[0]
let high_a2 = density[length(density)-1]
print low_hz high_hz low_a2 high_a2
.endc
.end
