v {xschem version=3.4.5 file_version=1.2
}
K {type=primitive
format="@spiceprefix@name @pinlist chop_clk"
template="name=X1 spiceprefix=\"\""
}
V {}
S {}
B 4 -100 -180 100 40 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=MCLK dir=inout}
L 4 -120 -160 -100 -160 {}
T {MCLK} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=RSTB dir=inout}
L 4 -120 -120 -100 -120 {}
T {RSTB} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=PH1 dir=inout}
L 4 -120 -80 -100 -80 {}
T {PH1} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PH1B dir=inout}
L 4 -120 -40 -100 -40 {}
T {PH1B} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PH2 dir=inout}
L 4 -120 0 -100 0 {}
T {PH2} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=PH2B dir=inout}
L 4 120 -160 100 -160 {}
T {PH2B} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=DVDD dir=inout}
L 4 120 -120 100 -120 {}
T {DVDD} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=DVSS dir=inout}
L 4 120 -80 100 -80 {}
T {DVSS} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=AVDD dir=inout}
L 4 120 -40 100 -40 {}
T {AVDD} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=AVSS dir=inout}
L 4 120 0 100 0 {}
T {AVSS} 95 -6 0 1 0.2 0.2 {}
T {chop_clk} 0 -200 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -220 0 0 0.25 0.25 {hcenter=true}
