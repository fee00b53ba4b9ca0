v {xschem version=3.4.5 file_version=1.2
}
K {}
V {}
S {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 160 0 0 {name=p5 lab=INN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=PH1}
C {iopin.sym} -400 320 0 0 {name=p9 lab=PH1B}
C {iopin.sym} -400 360 0 0 {name=p10 lab=PH2}
C {iopin.sym} -400 400 0 0 {name=p11 lab=PH2B}
C {iopin.sym} -400 440 0 0 {name=p12 lab=PHD1}
C {iopin.sym} -400 480 0 0 {name=p13 lab=PHD1B}
C {iopin.sym} -400 520 0 0 {name=p14 lab=PHD2}
C {iopin.sym} -400 560 0 0 {name=p15 lab=PHD2B}
T {chopper_ia: lab 04 stub. Draw your chopper instrumentation amplifier here (kit devices only).} -400 -200 0 0 0.4 0.4 {}
