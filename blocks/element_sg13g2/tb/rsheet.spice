* SG13G2 poly resistors: R against drawn length at W = {RW} um for rhigh and rppd (bulk at 0 V).
* R(L) = R_end + r_um L; sheet resistance = r_um W_eff.  Both kit resistors, so the choice
* between them is made from the same bench (README).
{MODELS}
.temp {TEMP}
V1 a 0 dc 0.1
Vh1 a h1 0
XH1 h1 0 0 rhigh w={RW}u l=10u
Vh2 a h2 0
XH2 h2 0 0 rhigh w={RW}u l=50u
Vh3 a h3 0
XH3 h3 0 0 rhigh w={RW}u l=100u
Vp1 a p1 0
XP1 p1 0 0 rppd w={RW}u l=10u
Vp2 a p2 0
XP2 p2 0 0 rppd w={RW}u l=50u
Vp3 a p3 0
XP3 p3 0 0 rppd w={RW}u l=100u
.control
op
let lens = vector(3)
let lens[0] = 10
let lens[1] = 50
let lens[2] = 100
let rh = vector(3)
let rh[0] = 0.1/i(Vh1)
let rh[1] = 0.1/i(Vh2)
let rh[2] = 0.1/i(Vh3)
let rp = vector(3)
let rp[0] = 0.1/i(Vp1)
let rp[1] = 0.1/i(Vp2)
let rp[2] = 0.1/i(Vp3)
* columns: L [um], R rhigh [ohm], L [um], R rppd [ohm]
wrdata rsheet.dat rh vs lens rp vs lens
.endc
.end
