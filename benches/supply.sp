* lna supply: supply current in high gain, from a transient that starts with en low
.include ../spice/lna.spice
.include fixture.spice
.include probes.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 0
ven en_drive 0 pwl(0 0 20n 0 21n {vdd})
vhg hg_drive 0 {vdd}
vlo lo_drive 0 0

.control
set wr_singlescale
set wr_vecnames
save v(en) v(hg) i(vdd)
save v(probe_m1) v(probe_m2) v(probe_tail) v(probe_sfp) v(probe_sfn) v(probe_core)
save @m.xstartcopy.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u 0 5n
let v_en = v(en)
let v_hg = v(hg)
let idd = -i(vdd)
let i_m1 = v(probe_m1)
let i_m2 = v(probe_m2)
let i_tail = v(probe_tail)
let i_sfp = v(probe_sfp)
let i_sfn = v(probe_sfn)
let i_core = v(probe_core)
let i_start = @m.xstartcopy.msky130_fd_pr__nfet_01v8[id]
wrdata supply.dat v_en v_hg idd i_m1 i_m2 i_tail i_sfp i_sfn i_core i_start
.endc
.end
