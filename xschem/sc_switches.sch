v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_switches.sch - input, reset and gain-select switches} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=col}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=cin}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=sum}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=ota_out}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=c2b}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=c2c}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=c2d}
C {ipin.sym} -400 -210 0 0 {name=p8 lab=phi1e}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=phi1e_b}
C {ipin.sym} -400 -150 0 0 {name=p10 lab=sin}
C {ipin.sym} -400 -120 0 0 {name=p11 lab=sin_b}
C {ipin.sym} -400 -90 0 0 {name=p12 lab=selb}
C {ipin.sym} -400 -60 0 0 {name=p13 lab=selb_b}
C {ipin.sym} -400 -30 0 0 {name=p14 lab=selcd}
C {ipin.sym} -400 0 0 0 {name=p15 lab=selcd_b}
C {iopin.sym} -400 30 0 0 {name=p16 lab=vdda}
C {iopin.sym} -400 60 0 0 {name=p17 lab=vssa}
T {S_in} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MNin W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lMNin_0 lab=col}
C {lab_pin.sym} -20 -400 0 0 {name=lMNin_1 lab=sin}
C {lab_pin.sym} 20 -370 0 0 {name=lMNin_2 lab=cin}
C {lab_pin.sym} 20 -400 0 0 {name=lMNin_3 lab=vssa}
T {S_in low side, R*C1 < 20 ns at ss_cold} 60 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPin W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lMPin_0 lab=cin}
C {lab_pin.sym} -20 -300 0 0 {name=lMPin_1 lab=sin_b}
C {lab_pin.sym} 20 -270 0 0 {name=lMPin_2 lab=col}
C {lab_pin.sym} 20 -300 0 0 {name=lMPin_3 lab=vdda}
T {S_in high side, carries col near 2.6 V} 60 -290 0 0 0.15 0.15 {}
T {S_rst} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=MNrst W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=lMNrst_0 lab=ota_out}
C {lab_pin.sym} 380 -400 0 0 {name=lMNrst_1 lab=phi1e}
C {lab_pin.sym} 420 -370 0 0 {name=lMNrst_2 lab=sum}
C {lab_pin.sym} 420 -400 0 0 {name=lMNrst_3 lab=vssa}
T {sum at vref, NMOS alone conducts; small for little charge} 460 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=MNrstd W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=lMNrstd_0 lab=sum}
C {lab_pin.sym} 380 -300 0 0 {name=lMNrstd_1 lab=phi1e_b}
C {lab_pin.sym} 420 -270 0 0 {name=lMNrstd_2 lab=sum}
C {lab_pin.sym} 420 -300 0 0 {name=lMNrstd_3 lab=vssa}
T {half-size dummy takes back the sum-side charge} 460 -290 0 0 0.15 0.15 {}
T {Clamp} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MPfb W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=lMPfb_0 lab=ota_out}
C {lab_pin.sym} 780 -400 0 0 {name=lMPfb_1 lab=fb}
C {lab_pin.sym} 820 -370 0 0 {name=lMPfb_2 lab=fb}
C {lab_pin.sym} 820 -400 0 0 {name=lMPfb_3 lab=vdda}
T {upper diode from ota_out, well on vdda, L=2 as its partner} 860 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -280 0 0 {name=MNfb W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=lMNfb_0 lab=fb}
C {lab_pin.sym} 780 -280 0 0 {name=lMNfb_1 lab=fb}
C {lab_pin.sym} 820 -250 0 0 {name=lMNfb_2 lab=sum}
C {lab_pin.sym} 820 -280 0 0 {name=lMNfb_3 lab=vssa}
T {second threshold in the stack, under 10 pA up to ota_out 1.65 V at ff_hot, L=2 for sub-pA at 1.45 V} 860 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MCfb W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=lMCfb_0 lab=vdda}
C {lab_pin.sym} 1080 -400 0 0 {name=lMCfb_1 lab=fb}
C {lab_pin.sym} 1120 -370 0 0 {name=lMCfb_2 lab=vdda}
C {lab_pin.sym} 1120 -400 0 0 {name=lMCfb_3 lab=vdda}
T {holds fb against the step of ota_out, channel inverted to vdda, about 18 fF} 1160 -390 0 0 0.15 0.15 {}
T {resets the stack's middle node to ota_out in phi1, so no charge from the last row reaches sum} 1160 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -280 0 0 {name=MNfr W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 0 {name=lMNfr_0 lab=ota_out}
C {lab_pin.sym} 1080 -280 0 0 {name=lMNfr_1 lab=phi1e}
C {lab_pin.sym} 1120 -250 0 0 {name=lMNfr_2 lab=fb}
C {lab_pin.sym} 1120 -280 0 0 {name=lMNfr_3 lab=vssa}
T {C2b section} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MNsb W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMNsb_0 lab=c2b}
C {lab_pin.sym} -20 -100 0 0 {name=lMNsb_1 lab=selb}
C {lab_pin.sym} 20 -70 0 0 {name=lMNsb_2 lab=ota_out}
C {lab_pin.sym} 20 -100 0 0 {name=lMNsb_3 lab=vssa}
T {select, 1 Cu, R*C well under 5 ns} 60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPsb W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMPsb_0 lab=ota_out}
C {lab_pin.sym} -20 0 0 0 {name=lMPsb_1 lab=selb_b}
C {lab_pin.sym} 20 30 0 0 {name=lMPsb_2 lab=c2b}
C {lab_pin.sym} 20 0 0 0 {name=lMPsb_3 lab=vdda}
T {select high side, ota_out up to 1.45 V} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MNzb W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=lMNzb_0 lab=c2b}
C {lab_pin.sym} 380 -100 0 0 {name=lMNzb_1 lab=selb_b}
C {lab_pin.sym} 420 -70 0 0 {name=lMNzb_2 lab=sum}
C {lab_pin.sym} 420 -100 0 0 {name=lMNzb_3 lab=vssa}
T {shorts the unused section, sum at vref} 460 -90 0 0 0.15 0.15 {}
T {C2c section} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MNsc W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=lMNsc_0 lab=c2c}
C {lab_pin.sym} -20 160 0 0 {name=lMNsc_1 lab=selcd}
C {lab_pin.sym} 20 190 0 0 {name=lMNsc_2 lab=ota_out}
C {lab_pin.sym} 20 160 0 0 {name=lMNsc_3 lab=vssa}
T {select, 2 Cu} 60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MPsc W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=lMPsc_0 lab=ota_out}
C {lab_pin.sym} -20 260 0 0 {name=lMPsc_1 lab=selcd_b}
C {lab_pin.sym} 20 290 0 0 {name=lMPsc_2 lab=c2c}
C {lab_pin.sym} 20 260 0 0 {name=lMPsc_3 lab=vdda}
T {select high side, ota_out up to 1.45 V} 60 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MNzc W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=lMNzc_0 lab=c2c}
C {lab_pin.sym} 380 160 0 0 {name=lMNzc_1 lab=selcd_b}
C {lab_pin.sym} 420 190 0 0 {name=lMNzc_2 lab=sum}
C {lab_pin.sym} 420 160 0 0 {name=lMNzc_3 lab=vssa}
T {shorts the unused section, sum at vref} 460 170 0 0 0.15 0.15 {}
T {C2d section} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MNsd W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=lMNsd_0 lab=c2d}
C {lab_pin.sym} -20 420 0 0 {name=lMNsd_1 lab=selcd}
C {lab_pin.sym} 20 450 0 0 {name=lMNsd_2 lab=ota_out}
C {lab_pin.sym} 20 420 0 0 {name=lMNsd_3 lab=vssa}
T {select, 4 Cu, twice the width for the same R*C} 60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MPsd W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=lMPsd_0 lab=ota_out}
C {lab_pin.sym} -20 520 0 0 {name=lMPsd_1 lab=selcd_b}
C {lab_pin.sym} 20 550 0 0 {name=lMPsd_2 lab=c2d}
C {lab_pin.sym} 20 520 0 0 {name=lMPsd_3 lab=vdda}
T {select high side, ota_out up to 1.45 V} 60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 420 0 0 {name=MNzd W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=lMNzd_0 lab=c2d}
C {lab_pin.sym} 380 420 0 0 {name=lMNzd_1 lab=selcd_b}
C {lab_pin.sym} 420 450 0 0 {name=lMNzd_2 lab=sum}
C {lab_pin.sym} 420 420 0 0 {name=lMNzd_3 lab=vssa}
T {shorts the unused section, sum at vref} 460 430 0 0 0.15 0.15 {}
