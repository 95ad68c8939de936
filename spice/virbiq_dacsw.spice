*==============================================================================
* virbiq_dacsw.spice  one switched copy of the tuning current
*==============================================================================

* Each group of 2^k units is one device. It is switched to the copy while bk
* is high and dumped to vss otherwise, so every unit carries I_LSB at every
* code. w and l give the unit; its diffusions follow from w.

.subckt virbiq_dacsw out ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b w=4u l=38u

* units
XU4  d4   ug   vdd  vdd sg13_hv_pmos w={w} l={l} ng=1 m=16 as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}  ; 16 I_LSB
XU3  d3   ug   vdd  vdd sg13_hv_pmos w={w} l={l} ng=1 m=8  as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
XU2  d2   ug   vdd  vdd sg13_hv_pmos w={w} l={l} ng=1 m=4  as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
XU1  d1   ug   vdd  vdd sg13_hv_pmos w={w} l={l} ng=1 m=2  as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
XU0  d0   ug   vdd  vdd sg13_hv_pmos w={w} l={l} ng=1 m=1  as={0.34u*w} ad={0.34u*w} ps={2*(w+0.34u)} pd={2*(w+0.34u)}  ; I_LSB

* switches to the copy
XS4  out  b4b  d4   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XS3  out  b3b  d3   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2  out  b2b  d2   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1  out  b1b  d1   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0  out  b0b  d0   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dumps
XD4  vss  b4   d4   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XD3  vss  b3   d3   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2  vss  b2   d2   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1  vss  b1   d1   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD0  vss  b0   d0   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends virbiq_dacsw
