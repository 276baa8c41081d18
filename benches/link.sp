* link: the whole receiver decodes a Manchester frame (decode_typ, decode, decode_8mv, swing)
*
* Whole macro from a real power-up: VDD ramps 0 -> vdd in 10 us (uic, no .op),
* threshold codes at the nominal 8 (TH = TL = 1000), TEST = 0, DOUT loaded by its
* stated maximum, 200 fF. After the power-on reset releases (found in a first,
* carrier-free run) and 1.5 ms more, a 2 MHz OOK carrier from a 50 ohm source
* sends the preamble "10" and the six-bit payload "100110" in Manchester code at
* 2 kbit/s (bit 1 = carrier on, then off). Its amplitude is rf_mv scaled to an
* 868 MHz tone by the fixture benches/rfscale.inc, measured in this same deck
* with DET held (R5). benches/link_post.py decodes DOUT with timing recovered
* from its own edges (pondwake.measure) and prints bit_errors, swing_pct and the
* DOUT lag behind the envelope; this deck prints the largest move of VREF, VH
* and VL during the frame (R4).
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/rfscale.inc
.param mainon=1 T0=6e-3 amp2m=0
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vrfmv RFMV 0 {rf_mv*1e-3}
Rrfmv RFMV 0 1Meg
Vdd VDD 0 PWL(0 0 10u {vdd*mainon})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
* ATB pins open in run mode; a pad's few fF each
CA0 ATB0 0 5f
CA1 ATB1 0 5f
* OOK envelope (1 = carrier on), 2 us edges; frame "10" + "100110"
Venv ENV 0 PWL(0 0 {T0} 0 {T0+2e-6} 1 {T0+250e-6} 1 {T0+252e-6} 0 {T0+750e-6} 0 {T0+752e-6} 1
+ {T0+1250e-6} 1 {T0+1252e-6} 0 {T0+1750e-6} 0 {T0+1752e-6} 1 {T0+2000e-6} 1 {T0+2002e-6} 0
+ {T0+2250e-6} 0 {T0+2252e-6} 1 {T0+2750e-6} 1 {T0+2752e-6} 0 {T0+3000e-6} 0 {T0+3002e-6} 1
+ {T0+3250e-6} 1 {T0+3252e-6} 0 {T0+3750e-6} 0 {T0+3752e-6} 1 {T0+4000e-6} 1 {T0+4002e-6} 0)
Renv ENV 0 1Meg
* 2 MHz carrier from a 50 ohm source; DC return to VSS through the source
Brf RFS 0 V = {amp2m} * v(env) * sin(6.283185307 * {fc} * time)
Rs RFS RFIN 50

.control
set num_threads=1
source $ROOT/benches/rfscale.ctl
* power-up alone, to find the power-on reset's release
alterparam mainon=1
alterparam amp2m=0
reset
save v(xdut.porb) v(vdd)
* 10 us steps: with 20 us this run stopped at a joint of the bias's R_B at
* the reset's release (tt, extracted bias). Backward Euler for this
* carrier-free run (the next reset restores trap for the frame): trap stopped
* at the bias core gate G at the release at ff_hot (failures.md)
option method=gear maxord=1
tran 10u 250m uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
let t0 = tpor + 1.5e-3
set t0s = "$&t0"
let tend = t0 + 5e-3
set tends = "$&tend"
let tpm = 1000 * tpor
echo "t_por_ms = $&tpm"
* the frame
alterparam T0 = $t0s
alterparam amp2m = $amp2m
reset
save v(dout) v(xdut.vref) v(xdut.vh) v(xdut.vl) v(vdd)
tran 1u $tends 0 1u uic
meas tran vddv find v(vdd) at=$t0s
meas tran vref0 find v(xdut.vref) at=$t0s
meas tran vh0 find v(xdut.vh) at=$t0s
meas tran vl0 find v(xdut.vl) at=$t0s
meas tran vrefmax max v(xdut.vref) from=$t0s to=$tends
meas tran vrefmin min v(xdut.vref) from=$t0s to=$tends
meas tran vhmax max v(xdut.vh) from=$t0s to=$tends
meas tran vhmin min v(xdut.vh) from=$t0s to=$tends
meas tran vlmax max v(xdut.vl) from=$t0s to=$tends
meas tran vlmin min v(xdut.vl) from=$t0s to=$tends
let dref = 1000 * max(abs(vrefmax - vref0), abs(vrefmin - vref0))
let dh = 1000 * max(abs(vhmax - vh0), abs(vhmin - vh0))
let dl = 1000 * max(abs(vlmax - vl0), abs(vlmin - vl0))
echo "vref_move_mv = $&dref"
echo "vh_move_mv = $&dh"
echo "vl_move_mv = $&dl"
echo "vref_v = $&vref0"
echo "t0 = $t0s" > link_params.txt
echo "tb = 500e-6" >> link_params.txt
echo "vdd = $&vddv" >> link_params.txt
linearize v(dout)
wrdata link_dout.txt v(dout)
.endc
.end
