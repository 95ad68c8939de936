* ============================================================================
* virbiq_q8.spice  unit array of 8 written-out npn13G2
* ============================================================================
* Tops up seven virbiq_q32 to the 232 units of a core junction.

.subckt virbiq_q8 c b e vss

xq1    c  b  e  vss  npn13G2  Nx=1 selft=0   $ unit junction, le 0.96 um, as in virbiq_q32
xq2    c  b  e  vss  npn13G2  Nx=1 selft=0
xq3    c  b  e  vss  npn13G2  Nx=1 selft=0
xq4    c  b  e  vss  npn13G2  Nx=1 selft=0
xq5    c  b  e  vss  npn13G2  Nx=1 selft=0
xq6    c  b  e  vss  npn13G2  Nx=1 selft=0
xq7    c  b  e  vss  npn13G2  Nx=1 selft=0
xq8    c  b  e  vss  npn13G2  Nx=1 selft=0

.ends virbiq_q8
