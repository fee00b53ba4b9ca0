v {xschem version=3.4.5 file_version=1.2
}
K {type=primitive
format="@spiceprefix@name @pinlist chopper_ia"
template="name=X1 spiceprefix=\"\""
}
V {}
S {}
B 4 -100 -180 100 160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=AVDD dir=inout}
L 4 -120 -160 -100 -160 {}
T {AVDD} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=AVSS dir=inout}
L 4 -120 -120 -100 -120 {}
T {AVSS} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IREF dir=inout}
L 4 -120 -80 -100 -80 {}
T {IREF} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=inout}
L 4 -120 -40 -100 -40 {}
T {INP} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=inout}
L 4 -120 0 -100 0 {}
T {INN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=OUTP dir=inout}
L 4 -120 40 -100 40 {}
T {OUTP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUTN dir=inout}
L 4 -120 80 -100 80 {}
T {OUTN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PH1 dir=inout}
L 4 -120 120 -100 120 {}
T {PH1} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=PH1B dir=inout}
L 4 120 -160 100 -160 {}
T {PH1B} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=PH2 dir=inout}
L 4 120 -120 100 -120 {}
T {PH2} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=PH2B dir=inout}
L 4 120 -80 100 -80 {}
T {PH2B} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=PHD1 dir=inout}
L 4 120 -40 100 -40 {}
T {PHD1} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=PHD1B dir=inout}
L 4 120 0 100 0 {}
T {PHD1B} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=PHD2 dir=inout}
L 4 120 40 100 40 {}
T {PHD2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=PHD2B dir=inout}
L 4 120 80 100 80 {}
T {PHD2B} 95 74 0 1 0.2 0.2 {}
T {chopper_ia} 0 -200 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -220 0 0 0.25 0.25 {hcenter=true}
