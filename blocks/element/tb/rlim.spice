* res_xhigh_po_1p41 (the bulk current limiter) resistance versus drawn length (tt, 27 C): R(L) = R_end + r_um * L.
* The sizing fits both terms and sizes the limiter with its contact ends counted.
.lib $MODELS tt
.temp 27
V1 a 0 dc 0.1
Vm1 a b1 0
XR1 b1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 mult=1
Vm2 a b2 0
XR2 b2 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=8 mult=1
Vm3 a b3 0
XR3 b3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=16 mult=1
.control
op
let lens = vector(3)
let lens[0] = 4
let lens[1] = 8
let lens[2] = 16
let res = vector(3)
let res[0] = 0.1/i(Vm1)
let res[1] = 0.1/i(Vm2)
let res[2] = 0.1/i(Vm3)
* columns: L [um], R [ohm]
wrdata rlim.dat res vs lens
.endc
.end
