* ideal comparator with set loads on VDD and VREF, for the supply bench tests
* 180 kOhm draws 10 uA from VDD at 1.8 V and 707.1 kOhm 1 uA from V4 = 0.7071 V. With
* stub_hold at 1 the comparator never decides and D stays low.
.subckt gelda_comp VDD VSS VIN VREF VCM TRK REFT XFER LAT D DB DONE
rsupply VDD VSS 180k
rreference VREF VSS 707.1k
strack VIN held TRK VSS track
ctrack held VSS 1p
bd D VSS v = stub_hold < 0.5 && v(held) > v(VREF) && v(LAT) > 0.5*v(VDD) ? v(VDD) : 0
bdb DB VSS v = stub_hold < 0.5 && v(held) <= v(VREF) && v(LAT) > 0.5*v(VDD) ? v(VDD) : 0
bdone DONE VSS v = v(LAT)
.model track sw vt=0.9 vh=0.1 ron=1 roff=1e15
.ends
