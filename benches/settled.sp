virbiq settled: operating point of every node, for the benches' nodeset

.param code=12 vdd=3.3 vddd=1.2
.include harness.inc
.include pins.inc

* pins as every transient bench starts: normal mode, clock static, inputs idle
vpd    pds   0     0
vte    tes   0     0
vclk   clks  0     0
iip    0     inp   0
iin    0     inn   0

.control
set num_threads=1
op
print all > settled.txt
let io_na = 1e9*(i(vop) - i(von))
print io_na
.endc
.end
