v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=HI}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1t lab=LO}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=HI}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1s lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM2t lab=VPWR}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM2g lab=LO}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM2s lab=HI}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM2b lab=VPB}
