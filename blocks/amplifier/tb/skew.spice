* Which skew corner is which: drain current of one nfet and one pfet g5v0d10v5 (W = 10 um,
* L = 1 um, |Vgs| = |Vds| = 1.65 V) in the corner under test ($TITLE); the datasheet divides by tt.
.include $MODELS
.temp 27
VN dn 0 dc 1.65
XMN dn dn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 m=1 mult=1
VP dp 0 dc -1.65
XMP dp dp 0 0 sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=1 mult=1
.control
op
let idn = -i(VN)
let idp = i(VP)
* columns: 0 Id(nfet) 0 Id(pfet)  [A]
wrdata skew.dat idn idp
.endc
.end
