v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {esilro_core.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=p1 lab=D1}
C {devices/lab_pin.sym} 80 -20 0 1 {name=p2 lab=D2}
C {devices/lab_pin.sym} -80 20 0 0 {name=p3 lab=G1}
C {devices/lab_pin.sym} 80 20 0 1 {name=p4 lab=G2}
C {devices/lab_pin.sym} 0 60 3 0 {name=p5 lab=VSS}
C {devices/vsource.sym} -240 0 0 0 {name=V1 value=0.1 savecurrent=false}
C {devices/lab_pin.sym} -240 -30 1 0 {name=p6 lab=D1}
C {devices/lab_pin.sym} -240 30 3 0 {name=p7 lab=VSS}
C {devices/vsource.sym} 240 0 0 0 {name=V2 value=0.1 savecurrent=false}
C {devices/lab_pin.sym} 240 -30 1 0 {name=p8 lab=D2}
C {devices/lab_pin.sym} 240 30 3 0 {name=p9 lab=VSS}
C {devices/vsource.sym} -240 160 0 0 {name=V3 value=0 savecurrent=false}
C {devices/lab_pin.sym} -240 130 1 0 {name=p10 lab=VSS}
C {devices/gnd.sym} -240 190 0 0 {name=l1 lab=GND}
