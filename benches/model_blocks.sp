* lna model fit: sweeps and small-signal runs of the core with its tail, coupling, followers and bias
* blocks.spice holds the lna top level's instances, flattened, with the CS gate bias pin of lna_cscoup
* moved to its own source (vcs) so that it can be swept.
.include setup.spice
.include blocks.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vhg hg 0 {hg_level}
vlo lo 0 {lo_level}
coutp outp 0 100f
coutn outn 0 100f

* INPUT AND CS GATE SOURCES
* The input is fed through a noiseless 50 ohm, and chold of 1 F holds it at AC while it is in place.
* A milliohm source resistor would hold it too, but stalls every DC point in gmin stepping. vhold
* reads the current that the held input takes from each drain.
vin drive 0 dc {vx} ac 1
rterm drive in 50 noisy=0
chold in hold 1
vhold hold 0 dc 0 ac 0
vcs vbcs_gate 0 dc {vg2}

* TEST CURRENTS AT THE DRAINS
icgo 0 cgo dc 0 ac 0
icso 0 cso dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* CG SWEEP AT THE INPUT
dc vin $&sweep_in_start $&sweep_in_stop $&sweep_in_step
let v_in = v(in)
let i_in = -i(vin)
let v_cgo = v(cgo)
wrdata cg_sweep.dat v_in i_in v_cgo

* CS SWEEP OF THE GATE BIAS SOURCE
dc vcs $&sweep_cs_start $&sweep_cs_stop $&sweep_cs_step
let v_cso = v(cso)
wrdata cs_sweep.dat v_cso

* INPUT ADMITTANCE AND CS COUPLING
alter chold 1e-18
ac dec 20 1meg 2g
let i_in = -i(vin)
let v_in = v(in)
let v_g1 = v(g1)
let v_g2 = v(g2)
let v_cgo = v(cgo)
let v_cso = v(cso)
wrdata input_ac.dat i_in v_in v_g1 v_g2 v_cgo v_cso

* DRAIN IMPEDANCES AND THEIR FEEDBACK TO THE HELD INPUT
* The CG drain's run starts at 10 kHz, below the corner of M1's gate decoupling, because its
* feedback still has a reactive part at 1 MHz.
alter chold 1
alter vin ac=0
alter icgo ac=1
ac dec 20 10k 2g
let z_cgo = v(cgo)
let i_held = i(vhold)
wrdata cgo_ac.dat z_cgo i_held
alter icgo ac=0
alter icso ac=1
ac dec 20 1meg 2g
let z_cso = v(cso)
let i_held = i(vhold)
wrdata cso_ac.dat z_cso i_held
alter icso ac=0
alter vin ac=1

* NOISE AT THE SPOT, INPUT HELD, AND THE CS DRAIN AT THE LOW SPOT
* One frequency gives no integrated plot, so each noise run leaves its densities as the current plot.
noise v(cgo) vin lin 1 $&spot $&spot
print frequency onoise_spectrum > noise_cgo_held.txt
noise v(cso) vin lin 1 $&spot $&spot
print frequency onoise_spectrum > noise_cso_held.txt
noise v(cso) vin lin 1 $&spot_low $&spot_low
print frequency onoise_spectrum > noise_cso_held_low.txt

* NOISE AT THE SPOT, INPUT TERMINATED
alter chold 1e-18
noise v(in) vin lin 1 $&spot $&spot
print frequency onoise_spectrum > noise_in_term.txt
noise v(cgo) vin lin 1 $&spot $&spot
print frequency onoise_spectrum > noise_cgo_term.txt
.endc
.end
