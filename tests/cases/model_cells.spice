* small cell for the node-capacitance reader
.subckt cellone vss a b k
Cw0 a b 1e-15
Cw1 a vss 2e-15
xw a vss cparasitic c=3f
xc1 a vss cap_cmim w=10u l=10u
xc2 a vss cap_cmim w=10u l=10u
xq1 k a vss vss virbiq_q32
xq2 a a vss vss npn13G2 Nx=1 selft=0
xq3 b k a vss npn13G2 Nx=1 selft=0
.ends cellone
.subckt celltwo vss ap an
Cw0 ap an 1e-15
Cw1 ap vss 2e-15
.ends celltwo
