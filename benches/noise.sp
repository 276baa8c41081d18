* noise: noise at the trigger input, 1 Hz - 1 MHz, from .noise (noise; R10, R12, R17)
*
* The whole macro at its operating point with VDD at vdd (the row runs at
* 70 C), run mode (TEST = 0), nominal codes, no carrier, RFIN on 50 ohm (the
* L-match inductor's DC return), DOUT loaded by 200 fF: every device of the
* chain is the cells' own, the bias block included. The .op starts from
* benches/nodeset.inc, the working state taken from power-up transients, and
* noise_post.py fails the run when ngspice fell back to its transient op
* (R19). .noise at TRIG with the default sparse solver (KLU breaks .noise).
* vn_mv is the integrated output noise (noise2's onoise_total); the spectra
* are written (ascii raw) and noise_post.py prints each block's and the main
* devices' shares of the noise power, each device's total counted once (R26).
* ngspice's devices are silent in transient: this is an estimate from .noise.
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/nodeset.inc
* more Newton iterations from the nodeset before gmin stepping discards it
.option itl1=500
Vdd VDD 0 {vdd}
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
* input source of the .noise analysis (its input-referred figure is not used)
Vnin NIN 0 dc 0 ac 1
Rnin NIN 0 1k
.control
set num_threads=1
op
let dtr = 1000 * (v(xdut.trig) - v(xdut.vref))
echo "trig_offset_mv = $&dtr"
echo "det_v = $&v(xdut.det)"
echo "amp_v = $&v(xdut.amp)"
echo "dout_v = $&v(dout)"
let im1 = -1e9 * i(vdd)
echo "idd_op_na = $&im1"
* the working state: the load on (DET within 0.8 V of VDD) and DOUT low;
* else no vn_mv is printed (a dead chain's noise would pass)
let detok = (v(xdut.det) gt (v(vdd) - 0.8)) and (v(dout) lt 0.1)
noise v(xdut.trig) Vnin dec 20 1 1meg 1
setplot noise2
let vnm = 1000 * onoise_total
if op1.detok
  echo "vn_mv = $&vnm"
else
  echo "operating point not the working one (DET $&op1.v(xdut.det) V, DOUT $&op1.v(dout) V): vn_mv not printed"
end
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc
.end
