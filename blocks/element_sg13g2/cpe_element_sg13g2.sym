v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=inout}
L 4 -80 -40 -60 -40 {}
T {IN} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RET dir=inout}
L 4 -80 40 -60 40 {}
T {RET} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VB dir=inout}
L 4 80 -40 60 -40 {}
T {VB} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=ISO dir=inout}
L 4 80 40 60 40 {}
T {ISO} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
