v {xschem version=3.4.5 file_version=1.2
}
K {type=primitive
format="@spiceprefix@name @pinlist cpe_element"
template="name=XE spiceprefix=\"\""
}
V {}
S {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=inout}
L 4 -80 -40 -60 -40 {}
T {IN} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RET dir=inout}
L 4 -80 40 -60 40 {}
T {RET} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VB dir=inout}
L 4 60 -40 80 -40 {}
T {VB} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=DNW dir=inout}
L 4 60 40 80 40 {}
T {DNW} 55 34 0 1 0.2 0.2 {}
T {cpe_element (subcircuit from the element block)} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
