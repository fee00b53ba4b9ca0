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
B 4 -80 -80 80 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=in}
L 4 -100 -60 -80 -60 {}
T {IN} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUT dir=out}
L 4 -100 -40 -80 -40 {}
T {OUT} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTB dir=out}
L 4 -100 -20 -80 -20 {}
T {OUTB} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DVDD dir=inout}
L 4 -100 0 -80 0 {}
T {DVDD} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=DVSS dir=inout}
L 4 100 -60 80 -60 {}
T {DVSS} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=AVDD dir=inout}
L 4 100 -40 80 -40 {}
T {AVDD} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=AVSS dir=inout}
L 4 100 -20 80 -20 {}
T {AVSS} 75 -26 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.25 0.25 {hcenter=true}
T {1.8 -> 3.3 V} 0 -10 0 0 0.15 0.15 {hcenter=true}
