* lna startup: supply current after a supply ramp with en high, against that after an en toggle
.include ../spice/lna.spice
.include fixture.spice

* en follows the supply ramp, falls at 6 us and rises again at 7 us
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vsrc src 0 dc 0 ac 0
ven en_drive 0 pwl(0 0 0.1u 0 1.1u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
vhg hg_drive 0 pwl(0 0 0.1u 0 1.1u {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(en) v(hg) i(vdd)
save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xtail.xmtail.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsf.xmskp.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsf.xmskn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmbeta1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmbeta4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
tran 1n 12u 0 5n
let v_en = v(en)
let v_hg = v(hg)
let idd = -i(vdd)
let i_m1 = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_m2 = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_tail = @m.xdut.xtail.xmtail.msky130_fd_pr__nfet_01v8[id]
let i_sfp = @m.xdut.xsf.xmskp.msky130_fd_pr__nfet_01v8[id]
let i_sfn = @m.xdut.xsf.xmskn.msky130_fd_pr__nfet_01v8[id]
let i_core = @m.xdut.xbias.xmbeta1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmbeta4.msky130_fd_pr__nfet_01v8[id]
let i_start = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat v_en v_hg idd i_m1 i_m2 i_tail i_sfp i_sfn i_core i_start
.endc
.end
