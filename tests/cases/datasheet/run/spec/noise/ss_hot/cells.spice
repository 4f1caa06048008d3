* The cells of bench noise
* lna_core, extracted by Magic
.subckt lna_core vdd vss in g1 g2 cgo cso hg
.ends
* lna_tail
.subckt lna_tail vdd vss in g1 vbtail vbcg
.ends
