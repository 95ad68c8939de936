* ============================================================================
* pins.inc  static supplies and code pins
* ============================================================================

vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vc4    c4s   0     {vddd*(floor(code/16)-2*floor(code/32))}
vc3    c3s   0     {vddd*(floor(code/8)-2*floor(code/16))}
vc2    c2s   0     {vddd*(floor(code/4)-2*floor(code/8))}
vc1    c1s   0     {vddd*(floor(code/2)-2*floor(code/4))}
vc0    c0s   0     {vddd*(code-2*floor(code/2))}
