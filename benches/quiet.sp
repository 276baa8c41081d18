* quiet: no carrier, the output stays low (quiet_toggles, quiet_low; R6, R7)
*
* 1. .noise at TRIG (1 Hz - 1 MHz) of the whole macro at its operating point
*    (VDD flat at vdd; the .op starts from benches/nodeset.inc and
*    quiet_post.py fails the run when it fell back to the transient op)
*    sizes a seeded gaussian source (trrandom, 50 us samples: white to
*    10 kHz, past the chain's ~3 kHz band) that the bench couples into TRIG
*    through 20 fF; the rms of TRIG less VREF (DC included) in run A is
*    printed.
* 2. Run A: VDD ramps 0 -> vdd in 10 ms (uic, never from .op).
* 3. Run B: VDD ramps in 10 us, every node starting at 0 but the trigger's own
*    state node, which starts at vdd: the wrong state (R6).
* Each run lasts until 300 ms after the power-on reset releases (>= 2.4 time
* constants of the slowest loop, TRIG's restore: 124 ms at ss_cold, 64 ms at
* tt). quiet_post.py counts DOUT edges after VDD has reached 95 % (hysteresis
* 30/70 % of vdd) over both runs and prints the highest DOUT level over the
* same windows.
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/nodeset.inc
.option itl1=500
.param flat=1 tramp=10e-3 sig=0 wrong=0
* backward Euler (gear, order 1): with trap and with gear-2 the whole-macro
* power-up stopped at the bias core gate G at tt in some runs (failures.md)
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15
Vdd VDD 0 PWL(0 {vdd*flat} {tramp} {vdd})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
Vn NZ 0 dc 0 trrandom(2 50u 0 {sig} 0)
Cn NZ xdut.trig 20f
.ic v(xdut.xtrig.s)={vdd*wrong}
VnIn NIN 0 dc 0 ac 1
RnIn NIN 0 1k

.control
set num_threads=1
op
* the .op must be the working state (the detector's load on, DOUT low), else
* the noise that sizes the source would be a dead chain's: no quiet run
let detok = (v(xdut.det) gt (v(vdd) - 0.8)) and (v(dout) lt 0.1)
set detoks = "$&detok"
echo "op_det_v = $&v(xdut.det)"
noise v(xdut.trig) VnIn dec 20 1 1meg
setplot noise2
let vn = onoise_total
set vns = "$&vn"
let vnm = 1000 * vn
echo "vn_trig_mv = $&vnm"
if $detoks = 0
  echo "the chain's operating point is not the working one: no quiet run"
  quit 1
end
* source rms so that 20 fF into TRIG (Cc 4.5 pF to AMP, ~4.6 pF in all)
* gives vn at TRIG
let sg = vn * (4.6e-12 + 20e-15) / 20e-15
set sgs = "$&sg"
* run A: 10 ms ramp
alterparam flat=0
alterparam tramp=10e-3
alterparam sig=$sgs
alterparam wrong=0
reset
save v(dout) v(xdut.porb) v(xdut.trig) v(xdut.vref)
tran 20u 250m uic
meas tran tpa when v(xdut.porb)=0.6 rise=1
let tenda = tpa + 300e-3
set tendas = "$&tenda"
let ta = tpa + 1e-3
set tas = "$&ta"
reset
save v(dout) v(xdut.trig) v(xdut.vref)
tran 10u $tendas uic
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran inj_a rms vtr from=$tas to=$tendas
let im = 1000 * inj_a
echo "noise_inj_a_mv = $&im"
echo "tramp = 10e-3" > quiet_params.txt
echo "tend_a = $tendas" >> quiet_params.txt
linearize v(dout)
wrdata quiet_a.txt v(dout)
* run B: 10 us ramp, trigger state high
alterparam flat=0
alterparam tramp=10e-6
alterparam wrong=1
reset
save v(xdut.porb)
tran 20u 250m uic
meas tran tpb when v(xdut.porb)=0.6 rise=1
let tendb = tpb + 300e-3
set tendbs = "$&tendb"
reset
save v(dout) v(xdut.trig) v(xdut.vref) v(vdd)
tran 10u $tendbs uic
meas tran vddv find v(vdd) at=$tendbs
echo "tend_b = $tendbs" >> quiet_params.txt
echo "vdd = $&vddv" >> quiet_params.txt
linearize v(dout)
wrdata quiet_b.txt v(dout)
.endc
.end
