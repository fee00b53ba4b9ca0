* res_xhigh_po_0p35 (L = 50 um) resistance at -40, 27 and 85 C, 0.1 V across it, body at 0 V.
* Run with the trimmed combined model (temperature coefficient applied by cpelab.bench_models) and
* with the ngspice library's tt section; tests/test_element_models.py compares R(T)/R(27 C).
* Placeholders (filled by cpelab.bench): MODELS.
.include $MODELS
V1 a 0 dc 0.1
Vm a b 0
XR1 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50 mult=1
.control
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let res = vector(3)
let k = 0
while k < 3
  option temp = $&temps[$&k]
  op
  let res[k] = 0.1/i(Vm)
  let k = k + 1
end
* columns: T [C], R [ohm]
wrdata rtemp.dat res vs temps
.endc
.end
