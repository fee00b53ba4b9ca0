* res_xhigh_po_0p35 (L = 50 um) resistance at one temperature, 0.1 V across it, body at 0 V.
* Run at -40/27/85 C with the trimmed combined model (temperature coefficient applied by
* cpelab.models) and with the ngspice library's tt section; tests/test_element_models.py
* compares R(T)/R(27 C).  Placeholders (filled by cpelab.bench): MODELS TEMP.
.include $MODELS
.temp $TEMP
V1 a 0 dc 0.1
Vm a b 0
XR1 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50 mult=1
.control
op
let res = 0.1/i(Vm)
* column: R [ohm]
wrdata rtemp.dat res
.endc
.end
