.subckt integ_open in vcm out ib vbat vss
x1 vcm sum out ib vbat vss ota

.subckt ota inp inm out ib vbat vss
.ends
