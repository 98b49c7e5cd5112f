v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch - PMOS source follower into the ADC load} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=in}
C {opin.sym} -400 -390 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vssa}
T {Follower} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MF W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lMF_0 lab=out}
C {lab_pin.sym} -20 -400 0 0 {name=lMF_1 lab=in}
C {lab_pin.sym} 20 -370 0 0 {name=lMF_2 lab=vssa}
C {lab_pin.sym} 20 -400 0 0 {name=lMF_3 lab=out}
T {own n-well on out; W/L 40 for gm near 150 uS, 8 ns on 1 pF at ss_hot} 60 -390 0 0 0.15 0.15 {}
T {Source, 10 units of the OTA vbp diode} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MC1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lMC1_0 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=lMC1_1 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=lMC1_2 lab=out}
C {lab_pin.sym} 20 -200 0 0 {name=lMC1_3 lab=vdda}
T {same W and L as MB2 in the OTA, so the ratio holds across the kit's W bins} 60 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MC2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=lMC2_0 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=lMC2_1 lab=vbp}
C {lab_pin.sym} 220 -170 0 0 {name=lMC2_2 lab=out}
C {lab_pin.sym} 220 -200 0 0 {name=lMC2_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MC3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=lMC3_0 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=lMC3_1 lab=vbp}
C {lab_pin.sym} 420 -170 0 0 {name=lMC3_2 lab=out}
C {lab_pin.sym} 420 -200 0 0 {name=lMC3_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MC4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lMC4_0 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=lMC4_1 lab=vbp}
C {lab_pin.sym} 620 -170 0 0 {name=lMC4_2 lab=out}
C {lab_pin.sym} 620 -200 0 0 {name=lMC4_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=MC5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=lMC5_0 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=lMC5_1 lab=vbp}
C {lab_pin.sym} 820 -170 0 0 {name=lMC5_2 lab=out}
C {lab_pin.sym} 820 -200 0 0 {name=lMC5_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MC6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=lMC6_0 lab=vdda}
C {lab_pin.sym} 980 -200 0 0 {name=lMC6_1 lab=vbp}
C {lab_pin.sym} 1020 -170 0 0 {name=lMC6_2 lab=out}
C {lab_pin.sym} 1020 -200 0 0 {name=lMC6_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MC7 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=lMC7_0 lab=vdda}
C {lab_pin.sym} 1180 -200 0 0 {name=lMC7_1 lab=vbp}
C {lab_pin.sym} 1220 -170 0 0 {name=lMC7_2 lab=out}
C {lab_pin.sym} 1220 -200 0 0 {name=lMC7_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MC8 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=lMC8_0 lab=vdda}
C {lab_pin.sym} 1380 -200 0 0 {name=lMC8_1 lab=vbp}
C {lab_pin.sym} 1420 -170 0 0 {name=lMC8_2 lab=out}
C {lab_pin.sym} 1420 -200 0 0 {name=lMC8_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MC9 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=lMC9_0 lab=vdda}
C {lab_pin.sym} 1580 -200 0 0 {name=lMC9_1 lab=vbp}
C {lab_pin.sym} 1620 -170 0 0 {name=lMC9_2 lab=out}
C {lab_pin.sym} 1620 -200 0 0 {name=lMC9_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MC10 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=lMC10_0 lab=vdda}
C {lab_pin.sym} 1780 -200 0 0 {name=lMC10_1 lab=vbp}
C {lab_pin.sym} 1820 -170 0 0 {name=lMC10_2 lab=out}
C {lab_pin.sym} 1820 -200 0 0 {name=lMC10_3 lab=vdda}
