v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_driver.sch - level shifters, early phase and gain selects} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -620 0 0 {name=p1 lab=phi1}
C {ipin.sym} -400 -590 0 0 {name=p2 lab=phi2}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=gain1}
C {ipin.sym} -400 -530 0 0 {name=p4 lab=gain0}
C {opin.sym} -400 -500 0 0 {name=p5 lab=phi1e}
C {opin.sym} -400 -470 0 0 {name=p6 lab=phi1e_b}
C {opin.sym} -400 -440 0 0 {name=p7 lab=sin}
C {opin.sym} -400 -410 0 0 {name=p8 lab=sin_b}
C {opin.sym} -400 -380 0 0 {name=p9 lab=selb}
C {opin.sym} -400 -350 0 0 {name=p10 lab=selb_b}
C {opin.sym} -400 -320 0 0 {name=p11 lab=selcd}
C {opin.sym} -400 -290 0 0 {name=p12 lab=selcd_b}
C {iopin.sym} -400 -260 0 0 {name=p13 lab=vddl}
C {iopin.sym} -400 -230 0 0 {name=p14 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p15 lab=vssa}
T {phi1 inverter and shifter} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MPiPhi1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=lMPiPhi1_0 lab=vddl}
C {lab_pin.sym} -20 -600 0 0 {name=lMPiPhi1_1 lab=phi1}
C {lab_pin.sym} 20 -570 0 0 {name=lMPiPhi1_2 lab=phi1_n}
C {lab_pin.sym} 20 -600 0 0 {name=lMPiPhi1_3 lab=vddl}
T {wide, |Vgs| is only 1.62 V at ss} 60 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=MNiPhi1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=lMNiPhi1_0 lab=phi1_n}
C {lab_pin.sym} -20 -500 0 0 {name=lMNiPhi1_1 lab=phi1}
C {lab_pin.sym} 20 -470 0 0 {name=lMNiPhi1_2 lab=vssa}
C {lab_pin.sym} 20 -500 0 0 {name=lMNiPhi1_3 lab=vssa}
T {small, gate load on the input pin} 60 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -380 0 0 {name=MPaPhi1 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=lMPaPhi1_0 lab=vdda}
C {lab_pin.sym} -20 -380 0 0 {name=lMPaPhi1_1 lab=phi1_hv}
C {lab_pin.sym} 20 -350 0 0 {name=lMPaPhi1_2 lab=phi1_hv_b}
C {lab_pin.sym} 20 -380 0 0 {name=lMPaPhi1_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 60 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -260 0 0 {name=MPbPhi1 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=lMPbPhi1_0 lab=vdda}
C {lab_pin.sym} -20 -260 0 0 {name=lMPbPhi1_1 lab=phi1_hv_b}
C {lab_pin.sym} 20 -230 0 0 {name=lMPbPhi1_2 lab=phi1_hv}
C {lab_pin.sym} 20 -260 0 0 {name=lMPbPhi1_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 60 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -140 0 0 {name=MNaPhi1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=lMNaPhi1_0 lab=phi1_hv_b}
C {lab_pin.sym} -20 -140 0 0 {name=lMNaPhi1_1 lab=phi1}
C {lab_pin.sym} 20 -110 0 0 {name=lMNaPhi1_2 lab=vssa}
C {lab_pin.sym} 20 -140 0 0 {name=lMNaPhi1_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 60 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -20 0 0 {name=MNbPhi1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=lMNbPhi1_0 lab=phi1_hv}
C {lab_pin.sym} -20 -20 0 0 {name=lMNbPhi1_1 lab=phi1_n}
C {lab_pin.sym} 20 10 0 0 {name=lMNbPhi1_2 lab=vssa}
C {lab_pin.sym} 20 -20 0 0 {name=lMNbPhi1_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 60 -10 0 0 0.15 0.15 {}
T {phi2 inverter and shifter} 500 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -600 0 0 {name=MPiPhi2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -630 0 0 {name=lMPiPhi2_0 lab=vddl}
C {lab_pin.sym} 480 -600 0 0 {name=lMPiPhi2_1 lab=phi2}
C {lab_pin.sym} 520 -570 0 0 {name=lMPiPhi2_2 lab=phi2_n}
C {lab_pin.sym} 520 -600 0 0 {name=lMPiPhi2_3 lab=vddl}
T {wide, |Vgs| is only 1.62 V at ss} 560 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -500 0 0 {name=MNiPhi2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=lMNiPhi2_0 lab=phi2_n}
C {lab_pin.sym} 480 -500 0 0 {name=lMNiPhi2_1 lab=phi2}
C {lab_pin.sym} 520 -470 0 0 {name=lMNiPhi2_2 lab=vssa}
C {lab_pin.sym} 520 -500 0 0 {name=lMNiPhi2_3 lab=vssa}
T {small, gate load on the input pin} 560 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -380 0 0 {name=MPaPhi2 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -410 0 0 {name=lMPaPhi2_0 lab=vdda}
C {lab_pin.sym} 480 -380 0 0 {name=lMPaPhi2_1 lab=phi2_hv}
C {lab_pin.sym} 520 -350 0 0 {name=lMPaPhi2_2 lab=phi2_hv_b}
C {lab_pin.sym} 520 -380 0 0 {name=lMPaPhi2_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 560 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -260 0 0 {name=MPbPhi2 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -290 0 0 {name=lMPbPhi2_0 lab=vdda}
C {lab_pin.sym} 480 -260 0 0 {name=lMPbPhi2_1 lab=phi2_hv_b}
C {lab_pin.sym} 520 -230 0 0 {name=lMPbPhi2_2 lab=phi2_hv}
C {lab_pin.sym} 520 -260 0 0 {name=lMPbPhi2_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -140 0 0 {name=MNaPhi2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=lMNaPhi2_0 lab=phi2_hv_b}
C {lab_pin.sym} 480 -140 0 0 {name=lMNaPhi2_1 lab=phi2}
C {lab_pin.sym} 520 -110 0 0 {name=lMNaPhi2_2 lab=vssa}
C {lab_pin.sym} 520 -140 0 0 {name=lMNaPhi2_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 560 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -20 0 0 {name=MNbPhi2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -50 0 0 {name=lMNbPhi2_0 lab=phi2_hv}
C {lab_pin.sym} 480 -20 0 0 {name=lMNbPhi2_1 lab=phi2_n}
C {lab_pin.sym} 520 10 0 0 {name=lMNbPhi2_2 lab=vssa}
C {lab_pin.sym} 520 -20 0 0 {name=lMNbPhi2_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 560 -10 0 0 0.15 0.15 {}
T {gain1 inverter and shifter} 1000 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=MPiGain1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=lMPiGain1_0 lab=vddl}
C {lab_pin.sym} 980 -600 0 0 {name=lMPiGain1_1 lab=gain1}
C {lab_pin.sym} 1020 -570 0 0 {name=lMPiGain1_2 lab=gain1_n}
C {lab_pin.sym} 1020 -600 0 0 {name=lMPiGain1_3 lab=vddl}
T {wide, |Vgs| is only 1.62 V at ss} 1060 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -500 0 0 {name=MNiGain1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=lMNiGain1_0 lab=gain1_n}
C {lab_pin.sym} 980 -500 0 0 {name=lMNiGain1_1 lab=gain1}
C {lab_pin.sym} 1020 -470 0 0 {name=lMNiGain1_2 lab=vssa}
C {lab_pin.sym} 1020 -500 0 0 {name=lMNiGain1_3 lab=vssa}
T {small, gate load on the input pin} 1060 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -380 0 0 {name=MPaGain1 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=lMPaGain1_0 lab=vdda}
C {lab_pin.sym} 980 -380 0 0 {name=lMPaGain1_1 lab=gain1_hv}
C {lab_pin.sym} 1020 -350 0 0 {name=lMPaGain1_2 lab=gain1_hv_b}
C {lab_pin.sym} 1020 -380 0 0 {name=lMPaGain1_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 1060 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -260 0 0 {name=MPbGain1 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 0 {name=lMPbGain1_0 lab=vdda}
C {lab_pin.sym} 980 -260 0 0 {name=lMPbGain1_1 lab=gain1_hv_b}
C {lab_pin.sym} 1020 -230 0 0 {name=lMPbGain1_2 lab=gain1_hv}
C {lab_pin.sym} 1020 -260 0 0 {name=lMPbGain1_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 1060 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -140 0 0 {name=MNaGain1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=lMNaGain1_0 lab=gain1_hv_b}
C {lab_pin.sym} 980 -140 0 0 {name=lMNaGain1_1 lab=gain1}
C {lab_pin.sym} 1020 -110 0 0 {name=lMNaGain1_2 lab=vssa}
C {lab_pin.sym} 1020 -140 0 0 {name=lMNaGain1_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 1060 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -20 0 0 {name=MNbGain1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -50 0 0 {name=lMNbGain1_0 lab=gain1_hv}
C {lab_pin.sym} 980 -20 0 0 {name=lMNbGain1_1 lab=gain1_n}
C {lab_pin.sym} 1020 10 0 0 {name=lMNbGain1_2 lab=vssa}
C {lab_pin.sym} 1020 -20 0 0 {name=lMNbGain1_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 1060 -10 0 0 0.15 0.15 {}
T {gain0 inverter and shifter} 1500 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -600 0 0 {name=MPiGain0 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=lMPiGain0_0 lab=vddl}
C {lab_pin.sym} 1480 -600 0 0 {name=lMPiGain0_1 lab=gain0}
C {lab_pin.sym} 1520 -570 0 0 {name=lMPiGain0_2 lab=gain0_n}
C {lab_pin.sym} 1520 -600 0 0 {name=lMPiGain0_3 lab=vddl}
T {wide, |Vgs| is only 1.62 V at ss} 1560 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -500 0 0 {name=MNiGain0 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=lMNiGain0_0 lab=gain0_n}
C {lab_pin.sym} 1480 -500 0 0 {name=lMNiGain0_1 lab=gain0}
C {lab_pin.sym} 1520 -470 0 0 {name=lMNiGain0_2 lab=vssa}
C {lab_pin.sym} 1520 -500 0 0 {name=lMNiGain0_3 lab=vssa}
T {small, gate load on the input pin} 1560 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -380 0 0 {name=MPaGain0 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 0 {name=lMPaGain0_0 lab=vdda}
C {lab_pin.sym} 1480 -380 0 0 {name=lMPaGain0_1 lab=gain0_hv}
C {lab_pin.sym} 1520 -350 0 0 {name=lMPaGain0_2 lab=gain0_hv_b}
C {lab_pin.sym} 1520 -380 0 0 {name=lMPaGain0_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 1560 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -260 0 0 {name=MPbGain0 W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 0 {name=lMPbGain0_0 lab=vdda}
C {lab_pin.sym} 1480 -260 0 0 {name=lMPbGain0_1 lab=gain0_hv_b}
C {lab_pin.sym} 1520 -230 0 0 {name=lMPbGain0_2 lab=gain0_hv}
C {lab_pin.sym} 1520 -260 0 0 {name=lMPbGain0_3 lab=vdda}
T {long, loses to the pull-down at 3.6 V} 1560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -140 0 0 {name=MNaGain0 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=lMNaGain0_0 lab=gain0_hv_b}
C {lab_pin.sym} 1480 -140 0 0 {name=lMNaGain0_1 lab=gain0}
C {lab_pin.sym} 1520 -110 0 0 {name=lMNaGain0_2 lab=vssa}
C {lab_pin.sym} 1520 -140 0 0 {name=lMNaGain0_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 1560 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -20 0 0 {name=MNbGain0 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -50 0 0 {name=lMNbGain0_0 lab=gain0_hv}
C {lab_pin.sym} 1480 -20 0 0 {name=lMNbGain0_1 lab=gain0_n}
C {lab_pin.sym} 1520 10 0 0 {name=lMNbGain0_2 lab=vssa}
C {lab_pin.sym} 1520 -20 0 0 {name=lMNbGain0_3 lab=vssa}
T {flip margin at vddl 1.62 V, vdda 3.6 V} 1560 -10 0 0 0.15 0.15 {}
T {phi1e = phi1 and not phi2} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPe1 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMPe1_0 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=lMPe1_1 lab=phi1_hv}
C {lab_pin.sym} 20 230 0 0 {name=lMPe1_2 lab=phi1e_b}
C {lab_pin.sym} 20 200 0 0 {name=lMPe1_3 lab=vdda}
T {NAND pull-up, starts the early edge} 60 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MPe2 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=lMPe2_0 lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=lMPe2_1 lab=phi2_hv_b}
C {lab_pin.sym} 20 350 0 0 {name=lMPe2_2 lab=phi1e_b}
C {lab_pin.sym} 20 320 0 0 {name=lMPe2_3 lab=vdda}
T {phi2 blocks through the fast shifter node} 60 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNe1 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=lMNe1_0 lab=phi1e_b}
C {lab_pin.sym} -20 440 0 0 {name=lMNe1_1 lab=phi1_hv}
C {lab_pin.sym} 20 470 0 0 {name=lMNe1_2 lab=phi1e_stack}
C {lab_pin.sym} 20 440 0 0 {name=lMNe1_3 lab=vssa}
T {series pair, twice the width} 60 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=MNe2 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=lMNe2_0 lab=phi1e_stack}
C {lab_pin.sym} -20 560 0 0 {name=lMNe2_1 lab=phi2_hv_b}
C {lab_pin.sym} 20 590 0 0 {name=lMNe2_2 lab=vssa}
C {lab_pin.sym} 20 560 0 0 {name=lMNe2_3 lab=vssa}
T {series pair, twice the width} 60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 680 0 0 {name=MPe3 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=lMPe3_0 lab=vdda}
C {lab_pin.sym} -20 680 0 0 {name=lMPe3_1 lab=phi1e_b}
C {lab_pin.sym} 20 710 0 0 {name=lMPe3_2 lab=phi1e}
C {lab_pin.sym} 20 680 0 0 {name=lMPe3_3 lab=vdda}
T {twice the NMOS width, even edges} 60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNe3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=lMNe3_0 lab=phi1e}
C {lab_pin.sym} -20 800 0 0 {name=lMNe3_1 lab=phi1e_b}
C {lab_pin.sym} 20 830 0 0 {name=lMNe3_2 lab=vssa}
C {lab_pin.sym} 20 800 0 0 {name=lMNe3_3 lab=vssa}
T {phi1e fall, S_rst gate and wire only} 60 810 0 0 0.15 0.15 {}
T {phi1 falling-edge delay} 500 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MPd W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=lMPd_0 lab=vdda}
C {lab_pin.sym} 480 200 0 0 {name=lMPd_1 lab=phi1_hv}
C {lab_pin.sym} 520 230 0 0 {name=lMPd_2 lab=phi1_wait}
C {lab_pin.sym} 520 200 0 0 {name=lMPd_3 lab=vdda}
T {starved pull-up sets the early lead} 560 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 320 0 0 {name=MNd W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=lMNd_0 lab=phi1_wait}
C {lab_pin.sym} 480 320 0 0 {name=lMNd_1 lab=phi1_hv}
C {lab_pin.sym} 520 350 0 0 {name=lMNd_2 lab=vssa}
C {lab_pin.sym} 520 320 0 0 {name=lMNd_3 lab=vssa}
T {fast reset, S_in closes with phi1} 560 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 460 0 0 {name=Cd model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=lCd_0 lab=phi1_wait}
C {lab_pin.sym} 500 490 0 0 {name=lCd_1 lab=vssa}
T {about 53 fF, linear, sets the delay} 560 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 600 0 0 {name=MPw W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=lMPw_0 lab=vdda}
C {lab_pin.sym} 480 600 0 0 {name=lMPw_1 lab=phi1_wait}
C {lab_pin.sym} 520 630 0 0 {name=lMPw_2 lab=phi1_late}
C {lab_pin.sym} 520 600 0 0 {name=lMPw_3 lab=vdda}
T {long, limits crossbar on the slow ramp} 560 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 720 0 0 {name=MNw W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=lMNw_0 lab=phi1_late}
C {lab_pin.sym} 480 720 0 0 {name=lMNw_1 lab=phi1_wait}
C {lab_pin.sym} 520 750 0 0 {name=lMNw_2 lab=vssa}
C {lab_pin.sym} 520 720 0 0 {name=lMNw_3 lab=vssa}
T {long, limits crossbar on the slow ramp} 560 730 0 0 0.15 0.15 {}
T {sin = phi1_late or phi2} 1000 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MPs1 W=3.36 L=0.5 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=lMPs1_0 lab=vdda}
C {lab_pin.sym} 980 200 0 0 {name=lMPs1_1 lab=phi1_late}
C {lab_pin.sym} 1020 230 0 0 {name=lMPs1_2 lab=sin_pull}
C {lab_pin.sym} 1020 200 0 0 {name=lMPs1_3 lab=vdda}
T {series pair, twice the width} 1060 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 320 0 0 {name=MPs2 W=3.36 L=0.5 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=lMPs2_0 lab=sin_pull}
C {lab_pin.sym} 980 320 0 0 {name=lMPs2_1 lab=phi2_hv}
C {lab_pin.sym} 1020 350 0 0 {name=lMPs2_2 lab=sin_b}
C {lab_pin.sym} 1020 320 0 0 {name=lMPs2_3 lab=vdda}
T {series pair, twice the width} 1060 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 440 0 0 {name=MNs1 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=lMNs1_0 lab=sin_b}
C {lab_pin.sym} 980 440 0 0 {name=lMNs1_1 lab=phi1_late}
C {lab_pin.sym} 1020 470 0 0 {name=lMNs1_2 lab=vssa}
C {lab_pin.sym} 1020 440 0 0 {name=lMNs1_3 lab=vssa}
T {sin_b drives the S_in PMOS gate} 1060 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 560 0 0 {name=MNs2 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=lMNs2_0 lab=sin_b}
C {lab_pin.sym} 980 560 0 0 {name=lMNs2_1 lab=phi2_hv}
C {lab_pin.sym} 1020 590 0 0 {name=lMNs2_2 lab=vssa}
C {lab_pin.sym} 1020 560 0 0 {name=lMNs2_3 lab=vssa}
T {sin_b drives the S_in PMOS gate} 1060 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 680 0 0 {name=MPs3 W=3.36 L=0.5 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=lMPs3_0 lab=vdda}
C {lab_pin.sym} 980 680 0 0 {name=lMPs3_1 lab=sin_b}
C {lab_pin.sym} 1020 710 0 0 {name=lMPs3_2 lab=sin}
C {lab_pin.sym} 1020 680 0 0 {name=lMPs3_3 lab=vdda}
T {sin drives the S_in NMOS gate} 1060 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MNs3 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=lMNs3_0 lab=sin}
C {lab_pin.sym} 980 800 0 0 {name=lMNs3_1 lab=sin_b}
C {lab_pin.sym} 1020 830 0 0 {name=lMNs3_2 lab=vssa}
C {lab_pin.sym} 1020 800 0 0 {name=lMNs3_3 lab=vssa}
T {sin drives the S_in NMOS gate} 1060 810 0 0 0.15 0.15 {}
T {section selects} 1500 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MPb1 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMPb1_0 lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=lMPb1_1 lab=gain1_hv}
C {lab_pin.sym} 1520 230 0 0 {name=lMPb1_2 lab=selb}
C {lab_pin.sym} 1520 200 0 0 {name=lMPb1_3 lab=vdda}
T {static, settles within phi1} 1560 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 320 0 0 {name=MNb1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=lMNb1_0 lab=selb}
C {lab_pin.sym} 1480 320 0 0 {name=lMNb1_1 lab=gain1_hv}
C {lab_pin.sym} 1520 350 0 0 {name=lMNb1_2 lab=vssa}
C {lab_pin.sym} 1520 320 0 0 {name=lMNb1_3 lab=vssa}
T {static, settles within phi1} 1560 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 440 0 0 {name=MPb2 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=lMPb2_0 lab=vdda}
C {lab_pin.sym} 1480 440 0 0 {name=lMPb2_1 lab=gain1_hv_b}
C {lab_pin.sym} 1520 470 0 0 {name=lMPb2_2 lab=selb_b}
C {lab_pin.sym} 1520 440 0 0 {name=lMPb2_3 lab=vdda}
T {static, settles within phi1} 1560 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 560 0 0 {name=MNb2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=lMNb2_0 lab=selb_b}
C {lab_pin.sym} 1480 560 0 0 {name=lMNb2_1 lab=gain1_hv_b}
C {lab_pin.sym} 1520 590 0 0 {name=lMNb2_2 lab=vssa}
C {lab_pin.sym} 1520 560 0 0 {name=lMNb2_3 lab=vssa}
T {static, settles within phi1} 1560 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MPc1 W=3.36 L=0.5 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=lMPc1_0 lab=vdda}
C {lab_pin.sym} 1980 200 0 0 {name=lMPc1_1 lab=gain1_hv}
C {lab_pin.sym} 2020 230 0 0 {name=lMPc1_2 lab=selcd_pull}
C {lab_pin.sym} 2020 200 0 0 {name=lMPc1_3 lab=vdda}
T {series pair, twice the width} 2060 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 320 0 0 {name=MPc2 W=3.36 L=0.5 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=lMPc2_0 lab=selcd_pull}
C {lab_pin.sym} 1980 320 0 0 {name=lMPc2_1 lab=gain0_hv}
C {lab_pin.sym} 2020 350 0 0 {name=lMPc2_2 lab=selcd}
C {lab_pin.sym} 2020 320 0 0 {name=lMPc2_3 lab=vdda}
T {series pair, twice the width} 2060 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 440 0 0 {name=MNc1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=lMNc1_0 lab=selcd}
C {lab_pin.sym} 1980 440 0 0 {name=lMNc1_1 lab=gain1_hv}
C {lab_pin.sym} 2020 470 0 0 {name=lMNc1_2 lab=vssa}
C {lab_pin.sym} 2020 440 0 0 {name=lMNc1_3 lab=vssa}
T {static, settles within phi1} 2060 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 560 0 0 {name=MNc2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=lMNc2_0 lab=selcd}
C {lab_pin.sym} 1980 560 0 0 {name=lMNc2_1 lab=gain0_hv}
C {lab_pin.sym} 2020 590 0 0 {name=lMNc2_2 lab=vssa}
C {lab_pin.sym} 2020 560 0 0 {name=lMNc2_3 lab=vssa}
T {static, settles within phi1} 2060 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 680 0 0 {name=MPc3 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 650 0 0 {name=lMPc3_0 lab=vdda}
C {lab_pin.sym} 1980 680 0 0 {name=lMPc3_1 lab=gain1_hv_b}
C {lab_pin.sym} 2020 710 0 0 {name=lMPc3_2 lab=selcd_b}
C {lab_pin.sym} 2020 680 0 0 {name=lMPc3_3 lab=vdda}
T {static, settles within phi1} 2060 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 800 0 0 {name=MPc4 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=lMPc4_0 lab=vdda}
C {lab_pin.sym} 1980 800 0 0 {name=lMPc4_1 lab=gain0_hv_b}
C {lab_pin.sym} 2020 830 0 0 {name=lMPc4_2 lab=selcd_b}
C {lab_pin.sym} 2020 800 0 0 {name=lMPc4_3 lab=vdda}
T {static, settles within phi1} 2060 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 920 0 0 {name=MNc3 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 890 0 0 {name=lMNc3_0 lab=selcd_b}
C {lab_pin.sym} 1980 920 0 0 {name=lMNc3_1 lab=gain1_hv_b}
C {lab_pin.sym} 2020 950 0 0 {name=lMNc3_2 lab=selcd_b_stack}
C {lab_pin.sym} 2020 920 0 0 {name=lMNc3_3 lab=vssa}
T {series pair, twice the width} 2060 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1040 0 0 {name=MNc4 W=1.68 L=0.5 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=lMNc4_0 lab=selcd_b_stack}
C {lab_pin.sym} 1980 1040 0 0 {name=lMNc4_1 lab=gain0_hv_b}
C {lab_pin.sym} 2020 1070 0 0 {name=lMNc4_2 lab=vssa}
C {lab_pin.sym} 2020 1040 0 0 {name=lMNc4_3 lab=vssa}
T {series pair, twice the width} 2060 1050 0 0 0.15 0.15 {}
T {rest without vddl} 2500 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -600 0 0 {name=MPk1 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 0 {name=lMPk1_0 lab=vdda}
C {lab_pin.sym} 2480 -600 0 0 {name=lMPk1_1 lab=park_top}
C {lab_pin.sym} 2520 -570 0 0 {name=lMPk1_2 lab=park_top}
C {lab_pin.sym} 2520 -600 0 0 {name=lMPk1_3 lab=vdda}
T {diode drop, off while vddl is up} 2560 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -480 0 0 {name=MPk2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -510 0 0 {name=lMPk2_0 lab=park_top}
C {lab_pin.sym} 2480 -480 0 0 {name=lMPk2_1 lab=vddl}
C {lab_pin.sym} 2520 -450 0 0 {name=lMPk2_2 lab=park}
C {lab_pin.sym} 2520 -480 0 0 {name=lMPk2_3 lab=vdda}
T {weak, raises park when vddl is 0} 2560 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -360 0 0 {name=MNk W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -390 0 0 {name=lMNk_0 lab=park}
C {lab_pin.sym} 2480 -360 0 0 {name=lMNk_1 lab=vddl}
C {lab_pin.sym} 2520 -330 0 0 {name=lMNk_2 lab=vssa}
C {lab_pin.sym} 2520 -360 0 0 {name=lMNk_3 lab=vssa}
T {holds park low from vddl 0.8 V} 2560 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -220 0 0 {name=MNpPhi1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -250 0 0 {name=lMNpPhi1_0 lab=phi1_hv}
C {lab_pin.sym} 2480 -220 0 0 {name=lMNpPhi1_1 lab=park}
C {lab_pin.sym} 2520 -190 0 0 {name=lMNpPhi1_2 lab=vssa}
C {lab_pin.sym} 2520 -220 0 0 {name=lMNpPhi1_3 lab=vssa}
T {phi1 off, beats the L 3 pull-up} 2560 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -100 0 0 {name=MNpPhi2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=lMNpPhi2_0 lab=phi2_hv}
C {lab_pin.sym} 2480 -100 0 0 {name=lMNpPhi2_1 lab=park}
C {lab_pin.sym} 2520 -70 0 0 {name=lMNpPhi2_2 lab=vssa}
C {lab_pin.sym} 2520 -100 0 0 {name=lMNpPhi2_3 lab=vssa}
T {phi2 off} 2560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 20 0 0 {name=MNpGain1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -10 0 0 {name=lMNpGain1_0 lab=gain1_hv_b}
C {lab_pin.sym} 2480 20 0 0 {name=lMNpGain1_1 lab=park}
C {lab_pin.sym} 2520 50 0 0 {name=lMNpGain1_2 lab=vssa}
C {lab_pin.sym} 2520 20 0 0 {name=lMNpGain1_3 lab=vssa}
T {gain1 high, sections parked} 2560 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 140 0 0 {name=MNpGain0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 110 0 0 {name=lMNpGain0_0 lab=gain0_hv}
C {lab_pin.sym} 2480 140 0 0 {name=lMNpGain0_1 lab=park}
C {lab_pin.sym} 2520 170 0 0 {name=lMNpGain0_2 lab=vssa}
C {lab_pin.sym} 2520 140 0 0 {name=lMNpGain0_3 lab=vssa}
T {gain0 low, sections parked} 2560 150 0 0 0.15 0.15 {}
