v {xschem version=3.4.5 file_version=1.2
}
K {type=primitive
format="@spiceprefix@name @pinlist cpe_element"
template="name=X1 spiceprefix=\"\""
}
V {}
S {}
B 4 -100 -180 100 -80 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=IN dir=inout}
L 4 -120 -160 -100 -160 {}
T {IN} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=RET dir=inout}
L 4 -120 -120 -100 -120 {}
T {RET} -95 -126 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=VB dir=inout}
L 4 120 -160 100 -160 {}
T {VB} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=DNW dir=inout}
L 4 120 -120 100 -120 {}
T {DNW} 95 -126 0 1 0.2 0.2 {}
T {cpe_element} 0 -200 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -220 0 0 0.25 0.25 {hcenter=true}
