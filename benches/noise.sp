* noise: noise at the trigger input, 1 Hz - 1 MHz, from .noise (noise; R10, R12)
*
* Whole macro at its operating point with VDD at vdd (the row runs at 70 C),
* nominal codes, TEST = 0, RFIN returned to VSS through 50 ohm, DOUT loaded by
* 200 fF. .noise at TRIG with the default sparse solver (KLU breaks .noise).
* vn_mv is the integrated output noise (noise2's onoise_total). The spectra of
* every device are written (ascii raw) and noise_post.py prints each block's
* share of the total noise power.
* ngspice's devices are silent in transient: this is an estimate from .noise.
.include $ROOT/cells/pondwake.spice
Vdd VDD 0 {vdd}
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
Rs RFIN 0 50
.control
set num_threads=1
op
let vtrig = v(xdut.trig)
let vref = v(xdut.vref)
let dtr = 1000 * (vtrig - vref)
echo "trig_offset_mv = $&dtr"
noise v(xdut.trig) Vdd dec 20 1 1meg 1
setplot noise2
let vnm = 1000 * onoise_total
echo "vn_mv = $&vnm"
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc
.end
