* quiet: no carrier, the output stays low (quiet_toggles, quiet_low; R6, R7)
*
* 1. .noise at TRIG (1 Hz - 1 MHz) of the analog chain (benches/chain.inc, a
*    copy on its own supply, powered only for this step; the macro is then
*    unpowered) sizes a seeded gaussian source (trrandom, 50 us samples: white to 10 kHz, past
*    the chain's ~4 kHz band) that
*    the bench couples into the macro's TRIG through 20 fF; the rms of TRIG
*    less VREF (DC included) in run A is printed.
* 2. Run A: VDD ramps 0 -> vdd in 10 ms (uic, never from .op).
* 3. Run B: VDD ramps in 10 us, every node starting at 0 but the trigger's own
*    state node, which starts at vdd: the wrong state (R6). (With the supply
*    at vdd from t = 0 the reset's latch sets at once and PORB never holds:
*    an open item of the bias, on the pending list.)
* Each run lasts until 300 ms after the power-on reset releases (>= 5 time
* constants of the slowest loop: TRIG's restore, ~57 ms at tt). quiet_post.py counts DOUT edges after VDD has reached
* 95 % (hysteresis 30/70 % of vdd) over both runs and prints the highest DOUT
* level over the same windows.
.include $ROOT/cells/pondwake.spice
.include $ROOT/cells/trig.spice
.include $ROOT/benches/chain.inc
.param flat=1 tramp=10e-3 sig=0 wrong=0 nzon=1
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15
Vdd VDD 0 PWL(0 {vdd*flat*(1-nzon)} {tramp} {vdd*(1-nzon)})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
Vn NZ 0 dc 0 trrandom(2 50u 0 {sig} 0)
Cn NZ xdut.trig 20f
.ic v(xdut.xtrig.s)={vdd*wrong}
* the chain copy for the noise sizing
VddN VDDN 0 {vdd*nzon}
VpN PORBN 0 {vdd*nzon}
VrN PRESETN 0 0
IiN1 VDDN IDETN 1n
IiN2 VDDN IOTAN 1n
IiN3 VDDN ITRIGN 1n
IiN4 VDDN VHN 2n
XN VDDN 0 RFINN IDETN IOTAN ITRIGN VHN VREFN VLN TRIGN PORBN PRESETN chain
RsN RFINN 0 50
VnIn NIN 0 dc 0 ac 1
RnIn NIN 0 1k

.control
set num_threads=1
op
* the chain's .op must be the detector's working state, else the noise that
* sizes the source would be a dead chain's: the bench stops without figures
let detok = v(xn.det) gt (v(vddn) - 0.5)
set detoks = "$&detok"
echo "chain_det_v = $&v(xn.det)"
noise v(trign) VnIn dec 20 1 1meg
setplot noise2
let vn = onoise_total
set vns = "$&vn"
let vnm = 1000 * vn
echo "vn_trig_mv = $&vnm"
if $detoks = 0
  echo "the chain's operating point is not the working one: no quiet run"
  quit 1
end
* source rms so that 20 fF into TRIG's ~0.35 pF gives vn at TRIG
let sg = vn * (0.35e-12 + 20e-15) / 20e-15
set sgs = "$&sg"
* run A: 10 ms ramp
alterparam nzon=0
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
