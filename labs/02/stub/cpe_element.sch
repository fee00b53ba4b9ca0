v {xschem version=3.4.5 file_version=1.2
}
K {}
V {}
S {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=RET}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VB}
C {iopin.sym} -200 120 0 0 {name=p4 lab=DNW}
T {Lab 02 stub: Rp, Cp and branch 1 are drawn; add branches 2, 3 and 4 (sizes in blocks/element/sizing.md, connections in labs/02/handout.md)} -200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} -200 300 0 0 {name=Rlim
L=5.38
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 270 0 0 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -200 330 0 0 {name=l2 sig_type=std_logic lab=PW}
C {lab_pin.sym} -220 300 0 0 {name=l3 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=R1_1
L=35.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 120 0 0 {name=R1_2
L=35.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l7 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 200 150 0 0 {name=l8 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 180 120 0 0 {name=l9 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 240 0 0 {name=R1_3
L=35.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 210 0 0 {name=l10 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 200 270 0 0 {name=l11 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 180 240 0 0 {name=l12 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 360 0 0 {name=R1_4
L=35.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 330 0 0 {name=l13 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 200 390 0 0 {name=l14 sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 180 360 0 0 {name=l15 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 480 0 0 {name=R1_5
L=35.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 450 0 0 {name=l16 sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 200 510 0 0 {name=l17 sig_type=std_logic lab=g1}
C {lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=RET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 660 0 0 {name=M1
L=20
W=19.9
nf=1
ad=2.913 pd=20.38 as=2.913 ps=20.38 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=105
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l19 sig_type=std_logic lab=RET}
C {lab_pin.sym} 180 660 0 0 {name=l20 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 690 0 0 {name=l21 sig_type=std_logic lab=RET}
C {lab_pin.sym} 220 660 0 0 {name=l22 sig_type=std_logic lab=PW}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 0 0 0 {name=Rp_1
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1800 30 0 0 {name=l24 sig_type=std_logic lab=rp_1}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 120 0 0 {name=Rp_2
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 90 0 0 {name=l26 sig_type=std_logic lab=rp_1}
C {lab_pin.sym} 1800 150 0 0 {name=l27 sig_type=std_logic lab=rp_2}
C {lab_pin.sym} 1780 120 0 0 {name=l28 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 240 0 0 {name=Rp_3
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 210 0 0 {name=l29 sig_type=std_logic lab=rp_2}
C {lab_pin.sym} 1800 270 0 0 {name=l30 sig_type=std_logic lab=rp_3}
C {lab_pin.sym} 1780 240 0 0 {name=l31 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 360 0 0 {name=Rp_4
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 330 0 0 {name=l32 sig_type=std_logic lab=rp_3}
C {lab_pin.sym} 1800 390 0 0 {name=l33 sig_type=std_logic lab=rp_4}
C {lab_pin.sym} 1780 360 0 0 {name=l34 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 480 0 0 {name=Rp_5
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 450 0 0 {name=l35 sig_type=std_logic lab=rp_4}
C {lab_pin.sym} 1800 510 0 0 {name=l36 sig_type=std_logic lab=rp_5}
C {lab_pin.sym} 1780 480 0 0 {name=l37 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 600 0 0 {name=Rp_6
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l38 sig_type=std_logic lab=rp_5}
C {lab_pin.sym} 1800 630 0 0 {name=l39 sig_type=std_logic lab=rp_6}
C {lab_pin.sym} 1780 600 0 0 {name=l40 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 720 0 0 {name=Rp_7
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 690 0 0 {name=l41 sig_type=std_logic lab=rp_6}
C {lab_pin.sym} 1800 750 0 0 {name=l42 sig_type=std_logic lab=rp_7}
C {lab_pin.sym} 1780 720 0 0 {name=l43 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 840 0 0 {name=Rp_8
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 810 0 0 {name=l44 sig_type=std_logic lab=rp_7}
C {lab_pin.sym} 1800 870 0 0 {name=l45 sig_type=std_logic lab=rp_8}
C {lab_pin.sym} 1780 840 0 0 {name=l46 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 960 0 0 {name=Rp_9
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 930 0 0 {name=l47 sig_type=std_logic lab=rp_8}
C {lab_pin.sym} 1800 990 0 0 {name=l48 sig_type=std_logic lab=rp_9}
C {lab_pin.sym} 1780 960 0 0 {name=l49 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1080 0 0 {name=Rp_10
L=39.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1050 0 0 {name=l50 sig_type=std_logic lab=rp_9}
C {lab_pin.sym} 1800 1110 0 0 {name=l51 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1780 1080 0 0 {name=l52 sig_type=std_logic lab=RET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1260 0 0 {name=Mp
L=20
W=17.76
nf=1
ad=2.575 pd=18.05 as=5.15 ps=36.1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 1230 0 0 {name=l53 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1780 1260 0 0 {name=l54 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1820 1290 0 0 {name=l55 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1820 1260 0 0 {name=l56 sig_type=std_logic lab=PW}
