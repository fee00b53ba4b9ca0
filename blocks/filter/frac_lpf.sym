v {xschem version=3.4.5 file_version=1.2
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=inout}
L 4 -80 -40 -60 -40 {}
T {IN} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=inout}
L 4 60 -40 80 -40 {}
T {OUT} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VB dir=inout}
L 4 -80 0 -60 0 {}
T {VB} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
L 4 60 0 80 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GND dir=inout}
L 4 -80 40 -60 40 {}
T {GND} -55 34 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
T {order 1.5 LPF} 0 -10 0 0 0.2 0.2 {hcenter=true}
