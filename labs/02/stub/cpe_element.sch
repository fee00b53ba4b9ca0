v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=RET}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VB}
C {iopin.sym} -200 120 0 0 {name=p4 lab=DNW}
T {Lab 02 stub: Rp, Cp and branch 1 are drawn; add branches 2, 3 and 4 (sizes in blocks/element/sizing.md, connections in labs/02/handout.md)} -200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 0 0 {name=R1_1
L=49.15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 120 0 0 {name=R1_2
L=49.15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l4 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 200 150 0 0 {name=l5 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 240 0 0 {name=R1_3
L=49.15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 210 0 0 {name=l7 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 200 270 0 0 {name=l8 sig_type=std_logic lab=g1}
C {lab_pin.sym} 180 240 0 0 {name=l9 sig_type=std_logic lab=RET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 420 0 0 {name=M1
L=20
W=19.97
nf=1
ad=2.917 pd=20.41 as=2.917 ps=20.41 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=133
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 390 0 0 {name=l10 sig_type=std_logic lab=RET}
C {lab_pin.sym} 180 420 0 0 {name=l11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 450 0 0 {name=l12 sig_type=std_logic lab=RET}
C {lab_pin.sym} 220 420 0 0 {name=l13 sig_type=std_logic lab=VB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 0 0 0 {name=Rp_1
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1800 30 0 0 {name=l15 sig_type=std_logic lab=rp_1}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 120 0 0 {name=Rp_2
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 90 0 0 {name=l17 sig_type=std_logic lab=rp_1}
C {lab_pin.sym} 1800 150 0 0 {name=l18 sig_type=std_logic lab=rp_2}
C {lab_pin.sym} 1780 120 0 0 {name=l19 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 240 0 0 {name=Rp_3
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 210 0 0 {name=l20 sig_type=std_logic lab=rp_2}
C {lab_pin.sym} 1800 270 0 0 {name=l21 sig_type=std_logic lab=rp_3}
C {lab_pin.sym} 1780 240 0 0 {name=l22 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 360 0 0 {name=Rp_4
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 330 0 0 {name=l23 sig_type=std_logic lab=rp_3}
C {lab_pin.sym} 1800 390 0 0 {name=l24 sig_type=std_logic lab=rp_4}
C {lab_pin.sym} 1780 360 0 0 {name=l25 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 480 0 0 {name=Rp_5
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 450 0 0 {name=l26 sig_type=std_logic lab=rp_4}
C {lab_pin.sym} 1800 510 0 0 {name=l27 sig_type=std_logic lab=rp_5}
C {lab_pin.sym} 1780 480 0 0 {name=l28 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 600 0 0 {name=Rp_6
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l29 sig_type=std_logic lab=rp_5}
C {lab_pin.sym} 1800 630 0 0 {name=l30 sig_type=std_logic lab=rp_6}
C {lab_pin.sym} 1780 600 0 0 {name=l31 sig_type=std_logic lab=RET}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 720 0 0 {name=Rp_7
L=51.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 690 0 0 {name=l32 sig_type=std_logic lab=rp_6}
C {lab_pin.sym} 1800 750 0 0 {name=l33 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1780 720 0 0 {name=l34 sig_type=std_logic lab=RET}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 900 0 0 {name=Mp
L=20
W=13
nf=1
ad=1.885 pd=13.29 as=3.77 ps=26.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=2
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 870 0 0 {name=l35 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1780 900 0 0 {name=l36 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1820 930 0 0 {name=l37 sig_type=std_logic lab=RET}
C {lab_pin.sym} 1820 900 0 0 {name=l38 sig_type=std_logic lab=VB}
