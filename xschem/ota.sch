v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch - gain-boosted folded-cascode OTA with its bias} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=inp}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -330 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -300 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vssa}
T {Reference mirrors} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MB0 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lMB0_0 lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=lMB0_1 lab=ibias}
C {lab_pin.sym} 20 -370 0 0 {name=lMB0_2 lab=vssa}
C {lab_pin.sym} 20 -400 0 0 {name=lMB0_3 lab=vssa}
T {ibias diode, one sink unit at 1 uA} 60 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=MB1 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=lMB1_0 lab=vbp}
C {lab_pin.sym} 380 -400 0 0 {name=lMB1_1 lab=ibias}
C {lab_pin.sym} 420 -370 0 0 {name=lMB1_2 lab=vssa}
C {lab_pin.sym} 420 -400 0 0 {name=lMB1_3 lab=vssa}
T {copy of MB0, 1 uA into the vbp diode} 460 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MB2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=lMB2_0 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=lMB2_1 lab=vbp}
C {lab_pin.sym} 820 -370 0 0 {name=lMB2_2 lab=vbp}
C {lab_pin.sym} 820 -400 0 0 {name=lMB2_3 lab=vdda}
T {vbp diode, the PMOS unit of tail and buffer} 860 -390 0 0 0.15 0.15 {}
T {Tail, 12 units of MB2} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MT1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lMT1_0 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=lMT1_1 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=lMT1_2 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=lMT1_3 lab=vdda}
T {units, not one wide device: the kit bins W, a W=40 copy gives 17% less} 60 -150 0 0 0.15 0.15 {}
T {12 units: with ibias 20% low the pair keeps the gm that 10 units gave at 1 uA, so settling holds at ss_hot} 60 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MT2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=lMT2_0 lab=vdda}
C {lab_pin.sym} 180 -200 0 0 {name=lMT2_1 lab=vbp}
C {lab_pin.sym} 220 -170 0 0 {name=lMT2_2 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=lMT2_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MT3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=lMT3_0 lab=vdda}
C {lab_pin.sym} 380 -200 0 0 {name=lMT3_1 lab=vbp}
C {lab_pin.sym} 420 -170 0 0 {name=lMT3_2 lab=tail}
C {lab_pin.sym} 420 -200 0 0 {name=lMT3_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MT4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lMT4_0 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=lMT4_1 lab=vbp}
C {lab_pin.sym} 620 -170 0 0 {name=lMT4_2 lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=lMT4_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=MT5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=lMT5_0 lab=vdda}
C {lab_pin.sym} 780 -200 0 0 {name=lMT5_1 lab=vbp}
C {lab_pin.sym} 820 -170 0 0 {name=lMT5_2 lab=tail}
C {lab_pin.sym} 820 -200 0 0 {name=lMT5_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MT6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=lMT6_0 lab=vdda}
C {lab_pin.sym} 980 -200 0 0 {name=lMT6_1 lab=vbp}
C {lab_pin.sym} 1020 -170 0 0 {name=lMT6_2 lab=tail}
C {lab_pin.sym} 1020 -200 0 0 {name=lMT6_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MT7 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=lMT7_0 lab=vdda}
C {lab_pin.sym} 1180 -200 0 0 {name=lMT7_1 lab=vbp}
C {lab_pin.sym} 1220 -170 0 0 {name=lMT7_2 lab=tail}
C {lab_pin.sym} 1220 -200 0 0 {name=lMT7_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MT8 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=lMT8_0 lab=vdda}
C {lab_pin.sym} 1380 -200 0 0 {name=lMT8_1 lab=vbp}
C {lab_pin.sym} 1420 -170 0 0 {name=lMT8_2 lab=tail}
C {lab_pin.sym} 1420 -200 0 0 {name=lMT8_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MT9 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=lMT9_0 lab=vdda}
C {lab_pin.sym} 1580 -200 0 0 {name=lMT9_1 lab=vbp}
C {lab_pin.sym} 1620 -170 0 0 {name=lMT9_2 lab=tail}
C {lab_pin.sym} 1620 -200 0 0 {name=lMT9_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MT10 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=lMT10_0 lab=vdda}
C {lab_pin.sym} 1780 -200 0 0 {name=lMT10_1 lab=vbp}
C {lab_pin.sym} 1820 -170 0 0 {name=lMT10_2 lab=tail}
C {lab_pin.sym} 1820 -200 0 0 {name=lMT10_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MT11 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=lMT11_0 lab=tail}
C {lab_pin.sym} 1980 -200 0 0 {name=lMT11_1 lab=vbp}
C {lab_pin.sym} 2020 -170 0 0 {name=lMT11_2 lab=vdda}
C {lab_pin.sym} 2020 -200 0 0 {name=lMT11_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -200 0 0 {name=MT12 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=lMT12_0 lab=tail}
C {lab_pin.sym} 2180 -200 0 0 {name=lMT12_1 lab=vbp}
C {lab_pin.sym} 2220 -170 0 0 {name=lMT12_2 lab=vdda}
C {lab_pin.sym} 2220 -200 0 0 {name=lMT12_3 lab=vdda}
T {Input pair} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=48 L=1 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1_0 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=lM1_1 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=lM1_2 lab=fold_l}
C {lab_pin.sym} 20 0 0 0 {name=lM1_3 lab=tail}
T {48 um2 for offset, W/L 48 for gm/Id near 18, own well on tail} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 W=48 L=1 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lM2_0 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=lM2_1 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=lM2_2 lab=fold_r}
C {lab_pin.sym} 620 0 0 0 {name=lM2_3 lab=tail}
T {matched to M1} 660 10 0 0 0.15 0.15 {}
T {Sinks, 12 units of MB0 on each side} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MN1_1 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=lMN1_1_0 lab=fold_l}
C {lab_pin.sym} -20 160 0 0 {name=lMN1_1_1 lab=ibias}
C {lab_pin.sym} 20 190 0 0 {name=lMN1_1_2 lab=vssa}
C {lab_pin.sym} 20 160 0 0 {name=lMN1_1_3 lab=vssa}
T {57.6 um2 per side, L=4 keeps gm near 0.65 of the pair} 60 210 0 0 0.15 0.15 {}
T {as many units as the tail, so no branch starves in a full slew} 60 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MN1_2 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=lMN1_2_0 lab=fold_l}
C {lab_pin.sym} 180 160 0 0 {name=lMN1_2_1 lab=ibias}
C {lab_pin.sym} 220 190 0 0 {name=lMN1_2_2 lab=vssa}
C {lab_pin.sym} 220 160 0 0 {name=lMN1_2_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MN1_3 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=lMN1_3_0 lab=fold_l}
C {lab_pin.sym} 380 160 0 0 {name=lMN1_3_1 lab=ibias}
C {lab_pin.sym} 420 190 0 0 {name=lMN1_3_2 lab=vssa}
C {lab_pin.sym} 420 160 0 0 {name=lMN1_3_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 160 0 0 {name=MN1_4 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=lMN1_4_0 lab=fold_l}
C {lab_pin.sym} 580 160 0 0 {name=lMN1_4_1 lab=ibias}
C {lab_pin.sym} 620 190 0 0 {name=lMN1_4_2 lab=vssa}
C {lab_pin.sym} 620 160 0 0 {name=lMN1_4_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 160 0 0 {name=MN1_5 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=lMN1_5_0 lab=fold_l}
C {lab_pin.sym} 780 160 0 0 {name=lMN1_5_1 lab=ibias}
C {lab_pin.sym} 820 190 0 0 {name=lMN1_5_2 lab=vssa}
C {lab_pin.sym} 820 160 0 0 {name=lMN1_5_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 160 0 0 {name=MN1_6 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=lMN1_6_0 lab=fold_l}
C {lab_pin.sym} 980 160 0 0 {name=lMN1_6_1 lab=ibias}
C {lab_pin.sym} 1020 190 0 0 {name=lMN1_6_2 lab=vssa}
C {lab_pin.sym} 1020 160 0 0 {name=lMN1_6_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 160 0 0 {name=MN1_7 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=lMN1_7_0 lab=fold_l}
C {lab_pin.sym} 1180 160 0 0 {name=lMN1_7_1 lab=ibias}
C {lab_pin.sym} 1220 190 0 0 {name=lMN1_7_2 lab=vssa}
C {lab_pin.sym} 1220 160 0 0 {name=lMN1_7_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 160 0 0 {name=MN1_8 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=lMN1_8_0 lab=fold_l}
C {lab_pin.sym} 1380 160 0 0 {name=lMN1_8_1 lab=ibias}
C {lab_pin.sym} 1420 190 0 0 {name=lMN1_8_2 lab=vssa}
C {lab_pin.sym} 1420 160 0 0 {name=lMN1_8_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 160 0 0 {name=MN1_9 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=lMN1_9_0 lab=fold_l}
C {lab_pin.sym} 1580 160 0 0 {name=lMN1_9_1 lab=ibias}
C {lab_pin.sym} 1620 190 0 0 {name=lMN1_9_2 lab=vssa}
C {lab_pin.sym} 1620 160 0 0 {name=lMN1_9_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 160 0 0 {name=MN1_10 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=lMN1_10_0 lab=fold_l}
C {lab_pin.sym} 1780 160 0 0 {name=lMN1_10_1 lab=ibias}
C {lab_pin.sym} 1820 190 0 0 {name=lMN1_10_2 lab=vssa}
C {lab_pin.sym} 1820 160 0 0 {name=lMN1_10_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 160 0 0 {name=MN1_11 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=lMN1_11_0 lab=fold_l}
C {lab_pin.sym} 1980 160 0 0 {name=lMN1_11_1 lab=ibias}
C {lab_pin.sym} 2020 190 0 0 {name=lMN1_11_2 lab=vssa}
C {lab_pin.sym} 2020 160 0 0 {name=lMN1_11_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 160 0 0 {name=MN1_12 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=lMN1_12_0 lab=fold_l}
C {lab_pin.sym} 2180 160 0 0 {name=lMN1_12_1 lab=ibias}
C {lab_pin.sym} 2220 190 0 0 {name=lMN1_12_2 lab=vssa}
C {lab_pin.sym} 2220 160 0 0 {name=lMN1_12_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN2_1 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lMN2_1_0 lab=fold_r}
C {lab_pin.sym} -20 300 0 0 {name=lMN2_1_1 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=lMN2_1_2 lab=vssa}
C {lab_pin.sym} 20 300 0 0 {name=lMN2_1_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN2_2 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=lMN2_2_0 lab=fold_r}
C {lab_pin.sym} 180 300 0 0 {name=lMN2_2_1 lab=ibias}
C {lab_pin.sym} 220 330 0 0 {name=lMN2_2_2 lab=vssa}
C {lab_pin.sym} 220 300 0 0 {name=lMN2_2_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MN2_3 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=lMN2_3_0 lab=fold_r}
C {lab_pin.sym} 380 300 0 0 {name=lMN2_3_1 lab=ibias}
C {lab_pin.sym} 420 330 0 0 {name=lMN2_3_2 lab=vssa}
C {lab_pin.sym} 420 300 0 0 {name=lMN2_3_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MN2_4 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=lMN2_4_0 lab=fold_r}
C {lab_pin.sym} 580 300 0 0 {name=lMN2_4_1 lab=ibias}
C {lab_pin.sym} 620 330 0 0 {name=lMN2_4_2 lab=vssa}
C {lab_pin.sym} 620 300 0 0 {name=lMN2_4_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MN2_5 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=lMN2_5_0 lab=fold_r}
C {lab_pin.sym} 780 300 0 0 {name=lMN2_5_1 lab=ibias}
C {lab_pin.sym} 820 330 0 0 {name=lMN2_5_2 lab=vssa}
C {lab_pin.sym} 820 300 0 0 {name=lMN2_5_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MN2_6 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=lMN2_6_0 lab=fold_r}
C {lab_pin.sym} 980 300 0 0 {name=lMN2_6_1 lab=ibias}
C {lab_pin.sym} 1020 330 0 0 {name=lMN2_6_2 lab=vssa}
C {lab_pin.sym} 1020 300 0 0 {name=lMN2_6_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MN2_7 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=lMN2_7_0 lab=fold_r}
C {lab_pin.sym} 1180 300 0 0 {name=lMN2_7_1 lab=ibias}
C {lab_pin.sym} 1220 330 0 0 {name=lMN2_7_2 lab=vssa}
C {lab_pin.sym} 1220 300 0 0 {name=lMN2_7_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MN2_8 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=lMN2_8_0 lab=fold_r}
C {lab_pin.sym} 1380 300 0 0 {name=lMN2_8_1 lab=ibias}
C {lab_pin.sym} 1420 330 0 0 {name=lMN2_8_2 lab=vssa}
C {lab_pin.sym} 1420 300 0 0 {name=lMN2_8_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MN2_9 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=lMN2_9_0 lab=fold_r}
C {lab_pin.sym} 1580 300 0 0 {name=lMN2_9_1 lab=ibias}
C {lab_pin.sym} 1620 330 0 0 {name=lMN2_9_2 lab=vssa}
C {lab_pin.sym} 1620 300 0 0 {name=lMN2_9_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=MN2_10 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=lMN2_10_0 lab=fold_r}
C {lab_pin.sym} 1780 300 0 0 {name=lMN2_10_1 lab=ibias}
C {lab_pin.sym} 1820 330 0 0 {name=lMN2_10_2 lab=vssa}
C {lab_pin.sym} 1820 300 0 0 {name=lMN2_10_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MN2_11 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=lMN2_11_0 lab=fold_r}
C {lab_pin.sym} 1980 300 0 0 {name=lMN2_11_1 lab=ibias}
C {lab_pin.sym} 2020 330 0 0 {name=lMN2_11_2 lab=vssa}
C {lab_pin.sym} 2020 300 0 0 {name=lMN2_11_3 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 300 0 0 {name=MN2_12 W=1.2 L=4 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=lMN2_12_0 lab=fold_r}
C {lab_pin.sym} 2180 300 0 0 {name=lMN2_12_1 lab=ibias}
C {lab_pin.sym} 2220 330 0 0 {name=lMN2_12_2 lab=vssa}
C {lab_pin.sym} 2220 300 0 0 {name=lMN2_12_3 lab=vssa}
T {Cascodes and load mirror} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 460 0 0 {name=MN3 W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=lMN3_0 lab=mirror}
C {lab_pin.sym} -20 460 0 0 {name=lMN3_1 lab=vcn}
C {lab_pin.sym} 20 490 0 0 {name=lMN3_2 lab=fold_l}
C {lab_pin.sym} 20 460 0 0 {name=lMN3_3 lab=vssa}
T {weak inversion for a low Vdsat, small enough to keep the fold pole high} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 460 0 0 {name=MN4 W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=lMN4_0 lab=out}
C {lab_pin.sym} 580 460 0 0 {name=lMN4_1 lab=g4}
C {lab_pin.sym} 620 490 0 0 {name=lMN4_2 lab=fold_r}
C {lab_pin.sym} 620 460 0 0 {name=lMN4_3 lab=vssa}
T {as MN3, gate driven by the boost amplifier} 660 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MP3 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lMP3_0 lab=top_l}
C {lab_pin.sym} -20 600 0 0 {name=lMP3_1 lab=vcp}
C {lab_pin.sym} 20 630 0 0 {name=lMP3_2 lab=mirror}
C {lab_pin.sym} 20 600 0 0 {name=lMP3_3 lab=vdda}
T {PMOS cascode, small gate load on vcp} 60 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MP4 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=lMP4_0 lab=top_r}
C {lab_pin.sym} 580 600 0 0 {name=lMP4_1 lab=vcp}
C {lab_pin.sym} 620 630 0 0 {name=lMP4_2 lab=out}
C {lab_pin.sym} 620 600 0 0 {name=lMP4_3 lab=vdda}
T {matched to MP3} 660 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 740 0 0 {name=MP5a W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=lMP5a_0 lab=vdda}
C {lab_pin.sym} -20 740 0 0 {name=lMP5a_1 lab=mirror}
C {lab_pin.sym} 20 770 0 0 {name=lMP5a_2 lab=top_l}
C {lab_pin.sym} 20 740 0 0 {name=lMP5a_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 740 0 0 {name=MP5b W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=lMP5b_0 lab=vdda}
C {lab_pin.sym} 280 740 0 0 {name=lMP5b_1 lab=mirror}
C {lab_pin.sym} 320 770 0 0 {name=lMP5b_2 lab=top_l}
C {lab_pin.sym} 320 740 0 0 {name=lMP5b_3 lab=vdda}
T {24 um2 a side for offset, in halves for the interdigitated row. W/L 12 lifts gm and the mirror pole with the crossing.} 60 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 740 0 0 {name=MP6a W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 710 0 0 {name=lMP6a_0 lab=vdda}
C {lab_pin.sym} 580 740 0 0 {name=lMP6a_1 lab=mirror}
C {lab_pin.sym} 620 770 0 0 {name=lMP6a_2 lab=top_r}
C {lab_pin.sym} 620 740 0 0 {name=lMP6a_3 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 740 0 0 {name=MP6b W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=lMP6b_0 lab=vdda}
C {lab_pin.sym} 880 740 0 0 {name=lMP6b_1 lab=mirror}
C {lab_pin.sym} 920 770 0 0 {name=lMP6b_2 lab=top_r}
C {lab_pin.sym} 920 740 0 0 {name=lMP6b_3 lab=vdda}
T {matched to MP5a and MP5b} 960 750 0 0 0.15 0.15 {}
T {Output cascode boost} 0 840 0 0 0.3 0.3 {}
T {With out at 0.45 V the 5 V NMOS pair leaves 65 dB, so a small amplifier holds fold_r at fold_l through the gate of MN4.} 0 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MAT W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=lMAT_0 lab=vdda}
C {lab_pin.sym} -20 960 0 0 {name=lMAT_1 lab=vbp}
C {lab_pin.sym} 20 990 0 0 {name=lMAT_2 lab=sa}
C {lab_pin.sym} 20 960 0 0 {name=lMAT_3 lab=vdda}
T {L=4 copy of MB2, about 0.45 uA} 60 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 960 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=lMA1_0 lab=sa}
C {lab_pin.sym} 380 960 0 0 {name=lMA1_1 lab=fold_r}
C {lab_pin.sym} 420 990 0 0 {name=lMA1_2 lab=g4}
C {lab_pin.sym} 420 960 0 0 {name=lMA1_3 lab=vdda}
T {bulk on vdda: body effect lifts sa, so MA1 stays saturated with g4 near 1.2 V} 460 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 960 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=lMA2_0 lab=sa}
C {lab_pin.sym} 980 960 0 0 {name=lMA2_1 lab=fold_l}
C {lab_pin.sym} 1020 990 0 0 {name=lMA2_2 lab=dl}
C {lab_pin.sym} 1020 960 0 0 {name=lMA2_3 lab=vdda}
T {matched to MA1, fold_l is the reference} 1060 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MA3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lMA3_0 lab=dl}
C {lab_pin.sym} -20 1100 0 0 {name=lMA3_1 lab=dl}
C {lab_pin.sym} 20 1130 0 0 {name=lMA3_2 lab=vssa}
C {lab_pin.sym} 20 1100 0 0 {name=lMA3_3 lab=vssa}
T {load diode, long for a high output resistance} 60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1100 0 0 {name=MA4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=lMA4_0 lab=g4}
C {lab_pin.sym} 380 1100 0 0 {name=lMA4_1 lab=dl}
C {lab_pin.sym} 420 1130 0 0 {name=lMA4_2 lab=vssa}
C {lab_pin.sym} 420 1100 0 0 {name=lMA4_3 lab=vssa}
T {matched to MA3} 460 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=CG4 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=lCG4_0 lab=g4}
C {lab_pin.sym} 1000 1130 0 0 {name=lCG4_1 lab=vssa}
T {80 fF keeps the boost loop well below the main crossing} 1060 1110 0 0 0.15 0.15 {}
T {Cascode bias loop} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1260 0 0 {name=MCP W=1 L=6.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=lMCP_0 lab=vdda}
C {lab_pin.sym} -20 1260 0 0 {name=lMCP_1 lab=vcp}
C {lab_pin.sym} 20 1290 0 0 {name=lMCP_2 lab=vcp}
C {lab_pin.sym} 20 1260 0 0 {name=lMCP_3 lab=vdda}
T {vcp diode, leaves about 0.3 V on MP5 and MP6} 60 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1260 0 0 {name=MCPM W=1 L=6.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=lMCPM_0 lab=vdda}
C {lab_pin.sym} 380 1260 0 0 {name=lMCPM_1 lab=vcp}
C {lab_pin.sym} 420 1290 0 0 {name=lMCPM_2 lab=vcn}
C {lab_pin.sym} 420 1260 0 0 {name=lMCPM_3 lab=vdda}
T {1:1 copy of MCP feeds the vcn diode} 460 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1260 0 0 {name=MCN W=1 L=9 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=lMCN_0 lab=vcn}
C {lab_pin.sym} 780 1260 0 0 {name=lMCN_1 lab=vcn}
C {lab_pin.sym} 820 1290 0 0 {name=lMCN_2 lab=vssa}
C {lab_pin.sym} 820 1260 0 0 {name=lMCN_3 lab=vssa}
T {vcn diode, puts the folds near 0.29 V} 860 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MCK W=4 L=9 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=lMCK_0 lab=vcp}
C {lab_pin.sym} -20 1400 0 0 {name=lMCK_1 lab=vcn}
C {lab_pin.sym} 20 1430 0 0 {name=lMCK_2 lab=deg}
C {lab_pin.sym} 20 1400 0 0 {name=lMCK_3 lab=vssa}
T {4x MCN: a lower loop gain lets vcp and vcn recover quickly} 60 1410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=MCR W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=lMCR_0 lab=deg}
C {lab_pin.sym} 380 1400 0 0 {name=lMCR_1 lab=vdda}
C {lab_pin.sym} 420 1430 0 0 {name=lMCR_2 lab=vssa}
C {lab_pin.sym} 420 1400 0 0 {name=lMCR_3 lab=vssa}
T {triode degeneration near 200 kOhm sets about 0.8 uA a branch} 460 1410 0 0 0.15 0.15 {}
T {Start-up} 0 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1560 0 0 {name=MSP W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=lMSP_0 lab=vdda}
C {lab_pin.sym} -20 1560 0 0 {name=lMSP_1 lab=vbp}
C {lab_pin.sym} 20 1590 0 0 {name=lMSP_2 lab=sx}
C {lab_pin.sym} 20 1560 0 0 {name=lMSP_3 lab=vdda}
T {weak pull-up, tens of nA} 60 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1560 0 0 {name=MSD W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=lMSD_0 lab=sx}
C {lab_pin.sym} 380 1560 0 0 {name=lMSD_1 lab=vcn}
C {lab_pin.sym} 420 1590 0 0 {name=lMSD_2 lab=vssa}
C {lab_pin.sym} 420 1560 0 0 {name=lMSD_3 lab=vssa}
T {weak sense: pulls sx low only once vcn is near its final level} 460 1570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1560 0 0 {name=MSU W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=lMSU_0 lab=vcp}
C {lab_pin.sym} 980 1560 0 0 {name=lMSU_1 lab=sx}
C {lab_pin.sym} 1020 1590 0 0 {name=lMSU_2 lab=vcn}
C {lab_pin.sym} 1020 1560 0 0 {name=lMSU_3 lab=vssa}
T {injector from vcp into vcn, off with sx low} 1060 1570 0 0 0.15 0.15 {}
