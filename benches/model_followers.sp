* lna model fit: sweeps and small-signal runs of the follower pair with its sinks and bias
* followers.spice holds the lna top level's follower and bias instances, with each follower gate moved
* to its own source at the drain level of the range being fitted.
.include setup.spice
.include followers.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

vgp gatep 0 dc {vcgo} ac 0
vgn gaten 0 dc {vcso} ac 0
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* SWEEPS
dc vgp $&sweep_p_start $&sweep_p_stop $&sweep_step
let v_outp = v(outp)
wrdata sfp_sweep.dat v_outp
dc vgn $&sweep_n_start $&sweep_n_stop $&sweep_step
let v_outn = v(outn)
wrdata sfn_sweep.dat v_outn

* GATE TO OUTPUT, UNLOADED
* The gates are driven in antiphase, as the two drains drive them, because the sinks share vbsf and
* a common-mode drive would move it.
alter @vgp[acmag]=1
alter @vgn[acmag]=1
alter @vgn[acphase]=180
ac dec 20 1meg 2g
let h_outp = v(outp)
let h_outn = -v(outn)
wrdata sf_gain_ac.dat h_outp h_outn
alter @vgp[acmag]=0
alter @vgn[acmag]=0

* OUTPUT IMPEDANCES, GATES HELD, TEST CURRENTS IN ANTIPHASE
alter @iop[acmag]=1
alter @ion[acmag]=1
alter @ion[acphase]=180
ac dec 20 1meg 2g
let z_outp = v(outp)
let z_outn = -v(outn)
wrdata sf_ac.dat z_outp z_outn
alter @iop[acmag]=0
alter @ion[acmag]=0

* NOISE AT THE SPOT AND AT THE LOW SPOT, GATES HELD
alter vgp ac=1
noise v(outp) vgp lin 1 $&spot $&spot
print frequency onoise_spectrum > noise_outp.txt
noise v(outn) vgp lin 1 $&spot $&spot
print frequency onoise_spectrum > noise_outn.txt
noise v(outp) vgp lin 1 $&spot_low $&spot_low
print frequency onoise_spectrum > noise_outp_low.txt
noise v(outn) vgp lin 1 $&spot_low $&spot_low
print frequency onoise_spectrum > noise_outn_low.txt
.endc
.end
