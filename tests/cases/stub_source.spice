* ideal ladder and selectors for the source bench tests
* Every tap sits stub_tap above its target behind 1 kOhm. A selector device conducts while its
* gate is more than 0.9 V from its body.
.subckt ladder VREFP VREFN V1 V2 V3 V4 V5 V6 V7 VSS
b1 t1 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(1*pi/16) + stub_tap
b2 t2 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(2*pi/16) + stub_tap
b3 t3 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(3*pi/16) + stub_tap
b4 t4 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(4*pi/16) + stub_tap
b5 t5 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(5*pi/16) + stub_tap
b6 t6 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(6*pi/16) + stub_tap
b7 t7 VSS v = v(VREFN) + (v(VREFP) - v(VREFN))*sin(7*pi/16) + stub_tap
r1 t1 V1 1k
r2 t2 V2 1k
r3 t3 V3 1k
r4 t4 V4 1k
r5 t5 V5 1k
r6 t6 V6 1k
r7 t7 V7 1k
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=1 W=1 nf=1
s1 d s g b selector
.model selector sw vt=0.9 vh=0.1 ron=100 roff=1e12
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b L=1 W=1 nf=1
s1 d s b g selector
.model selector sw vt=0.9 vh=0.1 ron=100 roff=1e12
.ends
