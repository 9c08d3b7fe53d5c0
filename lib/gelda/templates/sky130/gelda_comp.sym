v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
L 4 130 -20 150 -20 {}
L 4 130 0 150 0 {}
L 4 130 20 150 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -130 -90 130 -90 {}
L 4 130 -90 130 90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VIN dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VREF dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VCM dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=TRK dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=REFT dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=XFER dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=LAT dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=D dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=DB dir=out}
B 5 147.5 17.5 152.5 22.5 {name=DONE dir=out}
T {VDD} 4 -86 0 0 0.2 0.2 {}
T {VSS} 4 74 0 0 0.2 0.2 {}
T {VIN} -125 -66 0 0 0.2 0.2 {}
T {VREF} -125 -46 0 0 0.2 0.2 {}
T {VCM} -125 -26 0 0 0.2 0.2 {}
T {TRK} -125 -6 0 0 0.2 0.2 {}
T {REFT} -125 14 0 0 0.2 0.2 {}
T {XFER} -125 34 0 0 0.2 0.2 {}
T {LAT} -125 54 0 0 0.2 0.2 {}
T {D} 125 -26 0 1 0.2 0.2 {}
T {DB} 125 -6 0 1 0.2 0.2 {}
T {DONE} 125 14 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -110 0 0 0.2 0.2 {}
T {%GENERATED%} -150 130 0 0 0.2 0.2 {hide=instance}
