.subckt integ_two in vcm out ib vbat vss
x1 vcm sum mid ib vbat vss ota
x2 vcm mid out ib vbat vss ota
.ends

.subckt ota inp inm out ib vbat vss
.ends
