* lna top level: CG-CS noise-cancelling LNA with three gain ranges and a differential output

.include ../build/xschem/lna_core.spice
.include ../build/xschem/lna_tail.spice
.include ../build/xschem/lna_cscoup.spice
.include ../build/xschem/lna_sf.spice
.include ../build/xschem/lna_bias.spice

.subckt lna vdd vss in en hg lo outp outn
xcore vdd vss in g1 g2 cgo cso hg lo lna_core
xtail vdd vss in g1 vbtail vbcg lna_tail
xcoup in g2 vbcs vss lna_cscoup
xsf vdd vss cgo cso outp outn vbsf lna_sf
xbias vdd vss en vbcg vbtail vbcs vbsf lna_bias
.ends lna
