v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 60 -20 80 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 20 80 20 {}
L 7 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=D2 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=G1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=G2 dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D1} -56 -26 0 0 0.2 0.2 {}
T {D2} 56 -26 0 1 0.2 0.2 {}
T {G1} -56 14 0 0 0.2 0.2 {}
T {G2} 56 14 0 1 0.2 0.2 {}
T {VSS} 0 36 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 60 -60 0 0 0.2 0.2 {}
