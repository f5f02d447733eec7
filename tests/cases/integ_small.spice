** a cell netlist in the form xschem writes, its OTA definition after it
.subckt integ_small in vcm out ib vbat vss
*.PININFO in:I vcm:I out:O ib:I vbat:B vss:B
x1 vcm sum out ib vbat vss
+ ota
XR1 in sum vss rppd w=1u l=58.11u m=1 b=0
XC1 sum out cap_cmim w=30u l=30u m=1
XCP1 out vss cparasitic C=100f
.ends

.subckt ota inp inm out ib vbat vss
XM5 out first vbat vbat sg13_lv_pmos w=24u l=1u ng=6 m=1
.ends
