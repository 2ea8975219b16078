v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 110 60 110 {}
L 4 -60 -10 -60 110 {}
L 4 60 -10 60 110 {}
T {@symname} -40 115 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=IN dir=in}
L 4 -80 50 -60 50 {}
T {IN} -55 44 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=OUT dir=out}
L 4 60 10 80 10 {}
T {OUT} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=TAP dir=out}
L 4 60 30 80 30 {}
T {TAP} 55 24 0 1 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VBN dir=in}
L 4 -80 70 -60 70 {}
T {VBN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ARM dir=in}
L 4 -80 90 -60 90 {}
T {ARM} -55 84 0 0 0.15 0.15 {}
