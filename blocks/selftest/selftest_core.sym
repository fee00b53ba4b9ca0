v {xschem version=3.4.5 file_version=1.2
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
B 4 -100 -180 100 120 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=AVDD dir=inout}
L 4 -120 -160 -100 -160 {}
T {AVDD} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=AVSS dir=inout}
L 4 -120 -120 -100 -120 {}
T {AVSS} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=DVDD dir=inout}
L 4 -120 -80 -100 -80 {}
T {DVDD} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=DVSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {DVSS} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=inout}
L 4 -120 0 -100 0 {}
T {IREF} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TEST dir=inout}
L 4 -120 40 -100 40 {}
T {TEST} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=INN dir=inout}
L 4 -120 80 -100 80 {}
T {INN} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=VB dir=inout}
L 4 120 -160 100 -160 {}
T {VB} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=DNW dir=inout}
L 4 120 -120 100 -120 {}
T {DNW} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTP dir=inout}
L 4 120 -80 100 -80 {}
T {OUTP} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=inout}
L 4 120 -40 100 -40 {}
T {OUTN} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=MCLK dir=inout}
L 4 120 0 100 0 {}
T {MCLK} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=RSTB dir=inout}
L 4 120 40 100 40 {}
T {RSTB} 95 34 0 1 0.2 0.2 {}
T {@symname} 0 -200 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -220 0 0 0.25 0.25 {hcenter=true}
