v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=DIODE}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VNB}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pw2nd_05v5
area=3.38e11
perim=2.34e6
spiceprefix=X
}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=VNB}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=DIODE}
