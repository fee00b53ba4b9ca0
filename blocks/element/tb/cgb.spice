* Gate capacitance and its body share for one ladder finger (nfet_g5v0d10v5, W = L = 20 um):
* gate AC-driven, source/drain tied on one source, body on its own source.  Cgg per unit area and
* fb = Cgb/Cgg (the share of the gate current that returns through the p-well, so through the
* bulk terminal's current limiter), at V(G-SD) = 0 and 0.7 V, -40/27/85 C, 10 kHz.
* Used by blocks.element.sizing (the synthesis models the limiter in series with the body share).
.lib $MODELS tt
.temp 27
Vg g 0 dc 0 ac 1
Vsd sd 0 0
Vb b 0 0
XM1 sd g sd b sky130_fd_pr__nfet_g5v0d10v5 W=20 L=20 nf=1 m=1
.control
let tl = vector(3)
let tl[0] = -40
let tl[1] = 27
let tl[2] = 85
let vl = vector(2)*0.7
let tcol = vector(6)
let vcol = vector(6)
let cgg = vector(6)
let fb = vector(6)
let j = 0
let n = 0
while j < 3
  let tj = tl[j]
  option temp = $&tj
  let k = 0
  while k < 2
    let vk = vl[k]
    alter Vg dc = $&vk
    ac lin 1 10k 10k
    let tcol[n] = tl[j]
    let vcol[n] = vl[k]
    let cgg[n] = -imag(i(Vg))/(2*pi*10e3)/(20*20)*1e15
    let fb[n] = -imag(i(Vb))/imag(i(Vg))
    let n = n + 1
    let k = k + 1
  end
  let j = j + 1
end
* columns: T [C], V(G-SD) [V], T, Cgg [fF/um^2], T, fb = Cgb/Cgg
wrdata cgb.dat vcol vs tcol cgg vs tcol fb vs tcol
.endc
.end
