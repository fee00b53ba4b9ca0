v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist chop_div"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=MCLK dir=in}
L 4 -100 -60 -80 -60 {}
T {MCLK} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RSTB dir=in}
L 4 -100 -40 -80 -40 {}
T {RSTB} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PH1 dir=out}
L 4 -100 -20 -80 -20 {}
T {PH1} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=PH2 dir=out}
L 4 100 -60 80 -60 {}
T {PH2} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DVDD dir=inout}
L 4 100 -40 80 -40 {}
T {DVDD} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DVSS dir=inout}
L 4 100 -20 80 -20 {}
T {DVSS} 75 -26 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 25 0 0 0.25 0.25 {hcenter=true}
T {hd cells from chop_div.sv (yosys)} 0 -10 0 0 0.15 0.15 {hcenter=true}
