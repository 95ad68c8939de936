* ============================================================================
* virbiq_q32.spice  unit array of 32 written-out npn13G2
* ============================================================================
* Every instance draws its own IS, so the junction arrays are built from
* written-out units and never from Nx or m.
* Self-heating is off: at 20 nA an instance the rise is nil, and with it on
* the model stalls at zero current in power-down.

.subckt virbiq_q32 c b e vss

xq01   c  b  e  vss  npn13G2  Nx=1 selft=0   $ unit junction, le 0.96 um
xq02   c  b  e  vss  npn13G2  Nx=1 selft=0
xq03   c  b  e  vss  npn13G2  Nx=1 selft=0
xq04   c  b  e  vss  npn13G2  Nx=1 selft=0
xq05   c  b  e  vss  npn13G2  Nx=1 selft=0
xq06   c  b  e  vss  npn13G2  Nx=1 selft=0
xq07   c  b  e  vss  npn13G2  Nx=1 selft=0
xq08   c  b  e  vss  npn13G2  Nx=1 selft=0
xq09   c  b  e  vss  npn13G2  Nx=1 selft=0
xq10   c  b  e  vss  npn13G2  Nx=1 selft=0
xq11   c  b  e  vss  npn13G2  Nx=1 selft=0
xq12   c  b  e  vss  npn13G2  Nx=1 selft=0
xq13   c  b  e  vss  npn13G2  Nx=1 selft=0
xq14   c  b  e  vss  npn13G2  Nx=1 selft=0
xq15   c  b  e  vss  npn13G2  Nx=1 selft=0
xq16   c  b  e  vss  npn13G2  Nx=1 selft=0
xq17   c  b  e  vss  npn13G2  Nx=1 selft=0
xq18   c  b  e  vss  npn13G2  Nx=1 selft=0
xq19   c  b  e  vss  npn13G2  Nx=1 selft=0
xq20   c  b  e  vss  npn13G2  Nx=1 selft=0
xq21   c  b  e  vss  npn13G2  Nx=1 selft=0
xq22   c  b  e  vss  npn13G2  Nx=1 selft=0
xq23   c  b  e  vss  npn13G2  Nx=1 selft=0
xq24   c  b  e  vss  npn13G2  Nx=1 selft=0
xq25   c  b  e  vss  npn13G2  Nx=1 selft=0
xq26   c  b  e  vss  npn13G2  Nx=1 selft=0
xq27   c  b  e  vss  npn13G2  Nx=1 selft=0
xq28   c  b  e  vss  npn13G2  Nx=1 selft=0
xq29   c  b  e  vss  npn13G2  Nx=1 selft=0
xq30   c  b  e  vss  npn13G2  Nx=1 selft=0
xq31   c  b  e  vss  npn13G2  Nx=1 selft=0
xq32   c  b  e  vss  npn13G2  Nx=1 selft=0

.ends virbiq_q32
