* gm/Id of a pfet_g5v0d10v5 input-pair device (W = 200 um, L = 4 um, 10 uA) for the amplifier's
* noise estimate: thermal input noise of the pair is 2 x 4kT (2/3)/gm.
.lib $MODELS tt
.temp 27
Vs s 0 dc 3.3
Id d 0 dc 10u
XM1 d d s s sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 m=1
.control
op
let gm = @m.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let vsg = 3.3 - v(d)
* columns: 0, gm [S], 0, Vsg [V]
wrdata pfet_gm.dat gm vsg
.endc
.end
