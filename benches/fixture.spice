* 50 ohm port, DC block, pad, output loads and control drivers around the LNA
* The source resistor is noiseless, so .noise gives the device noise alone.
rsrc src port 50 noisy=0
.param dc_block = 470p
cblock port in {dc_block}
cpad in 0 150f
ren en_drive en 1k
rhg hg_drive hg 1k
rlo lo_drive lo 1k
coutp outp 0 100f
coutn outn 0 100f
xdut vdd 0 in en hg lo outp outn lna
