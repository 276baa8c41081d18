* noise: noise at the trigger input, 1 Hz - 1 MHz, from .noise (noise; R10, R12)
*
* The analog chain at its operating point with VDD at vdd (the row runs at
* 70 C), wired as in cells/pondwake.spice: det -> ota -> trig input network
* (Cc, restore to VREF) with the test mux in run mode (TEST = 0), the ladder
* at the nominal codes. Two stand-ins, both for the .op's sake: the bias
* currents come from ideal sources (an .op of the bias block can land in a
* second DC state, see docs/failures.md), so the bias block's own shot noise
* is not counted (it reaches TRIG only through M1's filtered gate and the
* OTA's bias); and the comparator is replaced by its input gate (~2 fF), as
* with it the .op did not converge. The detector's IDET diode, M1's gate
* resistor and everything downstream are the cells' own devices.
* .noise at TRIG with the default sparse solver (KLU breaks .noise). vn_mv is
* the integrated output noise (noise2's onoise_total). The spectra of every
* device are written (ascii raw) and noise_post.py prints each block's share
* of the total noise power. ngspice's devices are silent in transient: this
* is an estimate from .noise.
.include $ROOT/cells/det.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/trig.spice
.include $ROOT/benches/chain.inc
Vdd VDD 0 {vdd}
Vporb PORB 0 {vdd}
Vpre PRESET 0 0
Iidet VDD IDET 1n
Iiota VDD IOTA 1n
Iitrig VDD ITRIG 1n
Iilad VDD VH 2n
XDUT VDD 0 RFIN IDET IOTA ITRIG VH VREF VL TRIG PORB PRESET chain
Rs RFIN 0 50
* input source of the .noise analysis (its input-referred figure is not used)
Vnin NIN 0 dc 0 ac 1
Rnin NIN 0 1k
.control
set num_threads=1
op
let dtr = 1000 * (v(trig) - v(vref))
echo "trig_offset_mv = $&dtr"
echo "det_v = $&v(xdut.det)"
* the .op must be the detector's working state (load on: DET within 0.5 V of
* VDD); else the noise of a dead chain would pass: no vn_mv is printed then
let detok = v(xdut.det) gt (v(vdd) - 0.5)
noise v(trig) Vnin dec 20 1 1meg 1
setplot noise2
let vnm = 1000 * onoise_total
if op1.detok
  echo "vn_mv = $&vnm"
else
  echo "operating point not the working one (DET at $&op1.v(xdut.det) V): vn_mv not printed"
end
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc
.end
