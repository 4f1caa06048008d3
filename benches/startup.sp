* lna startup: supply current after a supply ramp with en high, against that after an en toggle
.include ../spice/lna.spice
.include fixture.spice
.include probes.spice

* en follows the supply ramp, falls at 6 us and rises again at 7 us
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vsrc src 0 dc 0 ac 0
ven en_drive 0 pwl(0 0 0.1u 0 1.1u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
vhg hg_drive 0 pwl(0 0 0.1u 0 1.1u {vdd})
vlo lo_drive 0 0

.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(en) v(hg) i(vdd)
save v(probe_m1) v(probe_m2) v(probe_tail) v(probe_sfp) v(probe_sfn) v(probe_core)
save @m.xstartcopy.msky130_fd_pr__nfet_01v8[id]
tran 1n 12u 0 5n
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
wrdata startup.dat v_en v_hg idd i_m1 i_m2 i_tail i_sfp i_sfn i_core i_start
.endc
.end
