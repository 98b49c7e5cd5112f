v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
sink.sch  -  cascoded NMOS sink for the pixel column
==================================================} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=col}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=isink}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vssa}
T {reference cascode, wide for a small Vdsat} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MCR W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=isink}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vc}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=xref}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vssa}
T {reference unit, L=18 for low gm and good matching} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MR W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=xref}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=isink}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vssa}
T {bias mirror diode, L=4 for r_o} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MP1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdda}
T {half a unit, 0.5 uA for the cascode bias} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MB W=2 L=18 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=isink}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vssa}
T {same as MP1, feeds MVC} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MP2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=vc}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdda}
T {narrow and long, so vc sits one Vov_b above the cascode Vgs} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MVC W=0.5 L=14 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vc}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=vc}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vssa}
T {pseudo-resistor, gate at vdda holds it in triode} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=MF1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l25 lab=fs}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 920 -170 0 0 {name=l27 lab=f1}
C {lab_pin.sym} 920 -200 0 0 {name=l28 lab=vssa}
T {L at the model's maximum} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MF2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l29 lab=f1}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 1220 -170 0 0 {name=l31 lab=f2}
C {lab_pin.sym} 1220 -200 0 0 {name=l32 lab=vssa}
T {L at the model's maximum} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MF3 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l33 lab=f2}
C {lab_pin.sym} 1480 -200 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 1520 -170 0 0 {name=l35 lab=f3}
C {lab_pin.sym} 1520 -200 0 0 {name=l36 lab=vssa}
T {L at the model's maximum} 1860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MF4 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l37 lab=f3}
C {lab_pin.sym} 1780 -200 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 1820 -170 0 0 {name=l39 lab=f4}
C {lab_pin.sym} 1820 -200 0 0 {name=l40 lab=vssa}
T {five in series keep the pole under 100 kHz at ff_cold} 2160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -200 0 0 {name=MF5 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l41 lab=f4}
C {lab_pin.sym} 2080 -200 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 2120 -170 0 0 {name=l43 lab=gmir}
C {lab_pin.sym} 2120 -200 0 0 {name=l44 lab=vssa}
T {gate filter capacitor, placed over the mirror} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l45 lab=gmir}
C {lab_pin.sym} 2400 30 0 0 {name=l46 lab=vssa}
T {output cascode 1 of 6, same as MCR} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MC1 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=col}
C {lab_pin.sym} -20 300 0 0 {name=l48 lab=vc}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=xout}
C {lab_pin.sym} 20 300 0 0 {name=l50 lab=vssa}
T {output unit 1 of 6, same as MR} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MO1 W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=xout}
C {lab_pin.sym} -20 500 0 0 {name=l52 lab=gmir}
C {lab_pin.sym} 20 530 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} 20 500 0 0 {name=l54 lab=vssa}
T {output cascode 2 of 6, same as MCR} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MC2 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l55 lab=col}
C {lab_pin.sym} 280 300 0 0 {name=l56 lab=vc}
C {lab_pin.sym} 320 330 0 0 {name=l57 lab=xout}
C {lab_pin.sym} 320 300 0 0 {name=l58 lab=vssa}
T {output unit 2 of 6, same as MR} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MO2 W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l59 lab=xout}
C {lab_pin.sym} 280 500 0 0 {name=l60 lab=gmir}
C {lab_pin.sym} 320 530 0 0 {name=l61 lab=vssa}
C {lab_pin.sym} 320 500 0 0 {name=l62 lab=vssa}
T {output cascode 3 of 6, same as MCR} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MC3 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l63 lab=col}
C {lab_pin.sym} 580 300 0 0 {name=l64 lab=vc}
C {lab_pin.sym} 620 330 0 0 {name=l65 lab=xout}
C {lab_pin.sym} 620 300 0 0 {name=l66 lab=vssa}
T {output unit 3 of 6, same as MR} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MO3 W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l67 lab=xout}
C {lab_pin.sym} 580 500 0 0 {name=l68 lab=gmir}
C {lab_pin.sym} 620 530 0 0 {name=l69 lab=vssa}
C {lab_pin.sym} 620 500 0 0 {name=l70 lab=vssa}
T {output cascode 4 of 6, same as MCR} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MC4 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l71 lab=col}
C {lab_pin.sym} 880 300 0 0 {name=l72 lab=vc}
C {lab_pin.sym} 920 330 0 0 {name=l73 lab=xout}
C {lab_pin.sym} 920 300 0 0 {name=l74 lab=vssa}
T {output unit 4 of 6, same as MR} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MO4 W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l75 lab=xout}
C {lab_pin.sym} 880 500 0 0 {name=l76 lab=gmir}
C {lab_pin.sym} 920 530 0 0 {name=l77 lab=vssa}
C {lab_pin.sym} 920 500 0 0 {name=l78 lab=vssa}
T {output cascode 5 of 6, same as MCR} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MC5 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l79 lab=col}
C {lab_pin.sym} 1180 300 0 0 {name=l80 lab=vc}
C {lab_pin.sym} 1220 330 0 0 {name=l81 lab=xout}
C {lab_pin.sym} 1220 300 0 0 {name=l82 lab=vssa}
T {output unit 5 of 6, same as MR} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MO5 W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l83 lab=xout}
C {lab_pin.sym} 1180 500 0 0 {name=l84 lab=gmir}
C {lab_pin.sym} 1220 530 0 0 {name=l85 lab=vssa}
C {lab_pin.sym} 1220 500 0 0 {name=l86 lab=vssa}
T {output cascode 6 of 6, same as MCR} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MC6 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l87 lab=col}
C {lab_pin.sym} 1480 300 0 0 {name=l88 lab=vc}
C {lab_pin.sym} 1520 330 0 0 {name=l89 lab=xout}
C {lab_pin.sym} 1520 300 0 0 {name=l90 lab=vssa}
T {output unit 6 of 6, same as MR} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=MO6 W=4 L=18 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l91 lab=xout}
C {lab_pin.sym} 1480 500 0 0 {name=l92 lab=gmir}
C {lab_pin.sym} 1520 530 0 0 {name=l93 lab=vssa}
C {lab_pin.sym} 1520 500 0 0 {name=l94 lab=vssa}
T {gate hold while the column is below the floor} -400 700 0 0 0.3 0.3 {}
T {hold switch at the filter input, small for little injection; L=1 because at L=0.5 its noise with no drain bias is not finite at ff_cold} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MS W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l100 lab=fs}
C {lab_pin.sym} -20 800 0 0 {name=l101 lab=det}
C {lab_pin.sym} 20 830 0 0 {name=l102 lab=isink}
C {lab_pin.sym} 20 800 0 0 {name=l103 lab=vssa}
T {off in normal rows, opens MS as xout falls} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MD W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l112 lab=det}
C {lab_pin.sym} 880 800 0 0 {name=l113 lab=isink}
C {lab_pin.sym} 920 830 0 0 {name=l114 lab=xout}
C {lab_pin.sym} 920 800 0 0 {name=l115 lab=vssa}
T {weak pull-up, loses to MD only once xout falls} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=MP4 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l116 lab=vdda}
C {lab_pin.sym} 1180 800 0 0 {name=l117 lab=pb}
C {lab_pin.sym} 1220 830 0 0 {name=l118 lab=det}
C {lab_pin.sym} 1220 800 0 0 {name=l119 lab=vdda}
T {gate tied to the reference while vdda ramps} -400 900 0 0 0.3 0.3 {}
T {ramp sense, 31 nA at 0.15 V/us} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l122 lab=vdda}
C {lab_pin.sym} 0 1030 0 0 {name=l123 lab=r}
T {diode for the ramp current} 360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=MRD W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l124 lab=r}
C {lab_pin.sym} 280 1000 0 0 {name=l125 lab=r}
C {lab_pin.sym} 320 1030 0 0 {name=l126 lab=vssa}
C {lab_pin.sym} 320 1000 0 0 {name=l127 lab=vssa}
T {twice MRD, so st ends soon after the ramp} 660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=MRM W=0.84 L=4 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l128 lab=sn}
C {lab_pin.sym} 580 1000 0 0 {name=l129 lab=r}
C {lab_pin.sym} 620 1030 0 0 {name=l130 lab=vssa}
C {lab_pin.sym} 620 1000 0 0 {name=l131 lab=vssa}
T {about 30 nA, weakest PMOS} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1000 0 0 {name=MPSN W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l132 lab=vdda}
C {lab_pin.sym} 880 1000 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 920 1030 0 0 {name=l134 lab=sn}
C {lab_pin.sym} 920 1000 0 0 {name=l135 lab=vdda}
T {drives st to vdda during the ramp} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l136 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l137 lab=sn}
C {lab_pin.sym} 1220 1030 0 0 {name=l138 lab=st}
C {lab_pin.sym} 1220 1000 0 0 {name=l139 lab=vdda}
T {0.1 uA, caps the current while st is high} 1560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1000 0 0 {name=MNS W=0.42 L=18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l140 lab=st}
C {lab_pin.sym} 1480 1000 0 0 {name=l141 lab=isink}
C {lab_pin.sym} 1520 1030 0 0 {name=l142 lab=vssa}
C {lab_pin.sym} 1520 1000 0 0 {name=l143 lab=vssa}
T {slow fall of st, little injection from MU} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CS model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l144 lab=st}
C {lab_pin.sym} 1800 1030 0 0 {name=l145 lab=vssa}
T {start switch across the filter} 2160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1000 0 0 {name=MU W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l146 lab=isink}
C {lab_pin.sym} 2080 1000 0 0 {name=l147 lab=st}
C {lab_pin.sym} 2120 1030 0 0 {name=l148 lab=gmir}
C {lab_pin.sym} 2120 1000 0 0 {name=l149 lab=vssa}
T {pull-down while col stands near vdda} -400 1100 0 0 0.3 0.3 {}
T {0.1 uA from the reference, a tenth of MR} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MDB W=0.42 L=18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l150 lab=hdet}
C {lab_pin.sym} -20 1200 0 0 {name=l151 lab=isink}
C {lab_pin.sym} 20 1230 0 0 {name=l152 lab=vssa}
C {lab_pin.sym} 20 1200 0 0 {name=l153 lab=vssa}
T {first drop under vdda, weak inversion} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=MD1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l154 lab=vdda}
C {lab_pin.sym} 280 1200 0 0 {name=l155 lab=hmid}
C {lab_pin.sym} 320 1230 0 0 {name=l156 lab=hmid}
C {lab_pin.sym} 320 1200 0 0 {name=l157 lab=vdda}
T {second drop, well on its source to match MD1} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=MD2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l158 lab=hmid}
C {lab_pin.sym} 580 1200 0 0 {name=l159 lab=hdet}
C {lab_pin.sym} 620 1230 0 0 {name=l160 lab=hdet}
C {lab_pin.sym} 620 1200 0 0 {name=l161 lab=hmid}
T {pull-down, col on the inner diffusion; L=1 as L=0.5 leaks at normal levels} 960 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1200 0 0 {name=MDP W=80 L=1 nf=2 mult=1 ad=23.2 as=11.6 pd=161.16 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l162 lab=col}
C {lab_pin.sym} 880 1200 0 0 {name=l163 lab=hdet}
C {lab_pin.sym} 920 1230 0 0 {name=l164 lab=vssa}
C {lab_pin.sym} 920 1200 0 0 {name=l165 lab=vdda}
