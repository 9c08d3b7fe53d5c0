v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE INVERTERS} 0 -120 0 0 0.6 0.6 {}
T {SWITCHES} 2400 -120 0 0 0.6 0.6 {}
T {INPUT CAPACITORS} 4400 -120 0 0 0.6 0.6 {}
T {STRONGARM} 0 580 0 0 0.6 0.6 {}
T {OUTPUT BUFFERS} 2700 580 0 0 0.6 0.6 {}
T {SR LATCH} 3500 580 0 0 0.6 0.6 {}
T {COMPLETION} 4800 580 0 0 0.6 0.6 {}
T {PORTS} -600 -120 0 0 0.6 0.6 {}
T {%GENERATED%} -600 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=i1p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=i2p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=i3p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=i4p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l13 sig_type=std_logic lab=REFT}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=reftb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=i5p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l17 sig_type=std_logic lab=reftb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=reftd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=i6p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=reftd}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=reftdb}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=i7p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l25 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l27 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=i1n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 200 0 0 {name=l29 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 120 170 0 1 {name=l30 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 120 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=i2n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 0 {name=l33 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 420 170 0 1 {name=l34 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=i3n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 200 0 0 {name=l37 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 720 170 0 1 {name=l38 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=i4n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 200 0 0 {name=l41 sig_type=std_logic lab=REFT}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l42 sig_type=std_logic lab=reftb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=i5n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l45 sig_type=std_logic lab=reftb}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l46 sig_type=std_logic lab=reftd}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=i6n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l49 sig_type=std_logic lab=reftd}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l50 sig_type=std_logic lab=reftdb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=i7n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l53 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l54 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=rap
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l57 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l58 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l59 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=rbp
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l61 sig_type=std_logic lab=reftb}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l63 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 0 0 0 {name=s1p
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l65 sig_type=std_logic lab=trkdb}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l66 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l67 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=s2p
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l69 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l70 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l71 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 0 0 0 {name=s3p
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l73 sig_type=std_logic lab=reftdb}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l74 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l75 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=s4p
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l77 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l78 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 200 0 0 {name=ran
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l81 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l82 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l83 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=rbn
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l85 sig_type=std_logic lab=REFT}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l86 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l87 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 200 0 0 {name=s1n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l89 sig_type=std_logic lab=trkd}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l90 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l91 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 200 0 0 {name=s2n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l93 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l94 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l95 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 200 0 0 {name=s3n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l97 sig_type=std_logic lab=reftd}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l98 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l99 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 200 0 0 {name=s4n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l101 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l102 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l103 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 0 0 0 {name=caa model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l105 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l106 sig_type=std_logic lab=pa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 0 0 0 {name=cab model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l107 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l108 sig_type=std_logic lab=pa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 0 0 0 {name=cac model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 -30 0 0 {name=l109 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 5100 30 0 0 {name=l110 sig_type=std_logic lab=pa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 0 0 0 {name=cad model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l111 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l112 sig_type=std_logic lab=pa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 200 0 0 {name=cba model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 170 0 0 {name=l113 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 4500 230 0 0 {name=l114 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 200 0 0 {name=cbb model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 170 0 0 {name=l115 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 4800 230 0 0 {name=l116 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 200 0 0 {name=cbc model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 170 0 0 {name=l117 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 5100 230 0 0 {name=l118 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 200 0 0 {name=cbd model=cap_mim_m3_1 W=%CAP_SIDE% L=%CAP_SIDE% MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 170 0 0 {name=l119 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 5400 230 0 0 {name=l120 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=m7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 700 0 0 {name=l121 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 120 670 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 730 0 1 {name=l123 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 120 700 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=m5
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 700 0 0 {name=l125 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 670 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 730 0 1 {name=l127 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 420 700 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=m6
L=0.35
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 700 0 0 {name=l129 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 720 670 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 730 0 1 {name=l131 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 720 700 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=m8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 700 0 0 {name=l133 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l135 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=m9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l137 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l139 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=m10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l141 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l143 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=m3
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 900 0 0 {name=l145 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 120 870 0 1 {name=l146 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 120 930 0 1 {name=l147 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 120 900 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=m4
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 900 0 0 {name=l149 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 420 870 0 1 {name=l150 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 930 0 1 {name=l151 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 900 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=m1a
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l153 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l154 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l155 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=m1b
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l157 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l158 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l159 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=m1c
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l161 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l162 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l163 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=m1d
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l165 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l166 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l167 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=m2a
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l169 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l170 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l171 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=m2b
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l173 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l174 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l175 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=m2c
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l177 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l178 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l179 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=m2d
L=%PAIR_L%
W=%PAIR_W%
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l181 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2220 1070 0 1 {name=l182 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2220 1130 0 1 {name=l183 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=m0
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l185 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l186 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=bap
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l189 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l191 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 700 0 0 {name=bbp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 700 0 0 {name=l193 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 3120 670 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 730 0 1 {name=l195 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 3120 700 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=ban
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l197 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l198 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 900 0 0 {name=bbn
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 900 0 0 {name=l201 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l202 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=l1d
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l205 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l207 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 700 0 0 {name=l2d
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 700 0 0 {name=l209 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3920 670 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 730 0 1 {name=l211 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3920 700 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=l1c
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l213 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l214 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l215 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 900 0 0 {name=l2c
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 900 0 0 {name=l217 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 3920 870 0 1 {name=l218 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3920 930 0 1 {name=l219 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3920 900 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1100 0 0 {name=l1a
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l221 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l222 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3620 1130 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 1100 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1100 0 0 {name=l1b
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 1100 0 0 {name=l225 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3920 1070 0 1 {name=l226 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3920 1130 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 1100 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1100 0 0 {name=l2a
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 1100 0 0 {name=l229 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 4220 1070 0 1 {name=l230 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 4220 1130 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 1100 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1100 0 0 {name=l2b
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4480 1100 0 0 {name=l233 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 4520 1070 0 1 {name=l234 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 4520 1130 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 1100 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4900 700 0 0 {name=c1d
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4880 700 0 0 {name=l237 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 4920 670 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4920 730 0 1 {name=l239 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 4920 700 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 700 0 0 {name=c2p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5180 700 0 0 {name=l241 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 5220 670 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5220 730 0 1 {name=l243 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 5220 700 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4900 900 0 0 {name=c1c
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4880 900 0 0 {name=l245 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 4920 870 0 1 {name=l246 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 4920 930 0 1 {name=l247 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 4920 900 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 900 0 0 {name=c2n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5180 900 0 0 {name=l249 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 5220 870 0 1 {name=l250 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 5220 930 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 900 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1100 0 0 {name=c1a
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4880 1100 0 0 {name=l253 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 4920 1070 0 1 {name=l254 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 4920 1130 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4920 1100 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1100 0 0 {name=c1b
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5180 1100 0 0 {name=l257 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 5220 1070 0 1 {name=l258 sig_type=std_logic lab=doneb}
C {devices/lab_pin.sym} 5220 1130 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 1100 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=TRK}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=REFT}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=XFER}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=LAT}
C {devices/opin.sym} -500 360 0 0 {name=p10 lab=D}
C {devices/opin.sym} -500 400 0 0 {name=p11 lab=DB}
C {devices/opin.sym} -500 440 0 0 {name=p12 lab=DONE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 380 0 0 {name=s2pb
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 380 0 0 {name=l261 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 3420 350 0 1 {name=l262 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3420 410 0 1 {name=l263 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3420 380 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 540 0 0 {name=s2nb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 540 0 0 {name=l265 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 3420 510 0 1 {name=l266 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l267 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3420 540 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 380 0 0 {name=s4pb
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 380 0 0 {name=l269 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 4020 350 0 1 {name=l270 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4020 410 0 1 {name=l271 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4020 380 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 540 0 0 {name=s4nb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 540 0 0 {name=l273 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 4020 510 0 1 {name=l274 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l275 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4020 540 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 380 0 0 {name=s5p
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 380 0 0 {name=l277 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l278 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2520 410 0 1 {name=l279 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 380 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 540 0 0 {name=s5n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 540 0 0 {name=l281 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 2520 510 0 1 {name=l282 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l283 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 540 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 380 0 0 {name=s5pb
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l285 sig_type=std_logic lab=xferb}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l286 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l287 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 540 0 0 {name=s5nb
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 540 0 0 {name=l289 sig_type=std_logic lab=XFER}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l290 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l291 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2820 540 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=m11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 700 0 0 {name=lm110 sig_type=std_logic lab=LAT}
C {devices/lab_pin.sym} 1920 670 0 1 {name=lm111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 730 0 1 {name=lm112 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1920 700 0 1 {name=lm113 sig_type=std_logic lab=VDD}
