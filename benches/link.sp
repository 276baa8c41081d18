* link: the whole receiver decodes a Manchester frame (decode_typ, decode, decode_8mv, swing)
*
* Whole macro from the state of a real power-up: benches/powerup.sp ramps VDD
* 0 -> vdd in 10 us (uic, no .op) and stops 1.5 ms after the power-on reset
* releases; benches/frame.py writes every node's voltage there into
* powerup.ic, and this frame's operating point holds each node at it (VDD at
* vdd, no carrier), so the frame goes on from that state. Threshold codes at
* the nominal 8 (TH = TL = 1000), TEST = 0, DOUT loaded by its stated maximum,
* 200 fF. At T0 (10 us into the frame) a 2 MHz OOK carrier from a 50 ohm
* source sends the preamble "10" and the six-bit payload "100110" in
* Manchester code at 2 kbit/s (bit 1 = carrier on, then off). Its amplitude
* frame_amp is rf_mv scaled to an 868 MHz tone by the fixture
* benches/rfscale.inc, which benches/rfscale.sp runs with DET held (R5).
* benches/link_post.py decodes DOUT with timing recovered from its own edges
* (pondwake.measure) and prints bit_errors, swing_pct and the DOUT lag behind
* the envelope; this deck prints the largest move of VREF, VH and VL during
* the frame (R4). frame.py passes rf_mv, frame_amp (V) and carrier_hz.
.include $ROOT/cells/pondwake.spice
* every node 1.5 ms after the reset's release (written by frame.py)
.include powerup.ic
.param T0=10e-6
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vdd VDD 0 {vdd}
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
Brf RFS 0 V = {frame_amp} * v(env) * sin(6.283185307 * {carrier_hz} * time)
Rs RFS RFIN 50

.control
set num_threads=1
save v(dout) v(xdut.vref) v(xdut.vh) v(xdut.vl) v(vdd)
* the frame, T0 + 5 ms, from the operating point of the power-up's state
tran 1u 5.01m 0 1u
meas tran vddv find v(vdd) at=10u
meas tran vref0 find v(xdut.vref) at=10u
meas tran vh0 find v(xdut.vh) at=10u
meas tran vl0 find v(xdut.vl) at=10u
meas tran vrefmax max v(xdut.vref) from=10u to=5.01m
meas tran vrefmin min v(xdut.vref) from=10u to=5.01m
meas tran vhmax max v(xdut.vh) from=10u to=5.01m
meas tran vhmin min v(xdut.vh) from=10u to=5.01m
meas tran vlmax max v(xdut.vl) from=10u to=5.01m
meas tran vlmin min v(xdut.vl) from=10u to=5.01m
let dref = 1000 * max(abs(vrefmax - vref0), abs(vrefmin - vref0))
let dh = 1000 * max(abs(vhmax - vh0), abs(vhmin - vh0))
let dl = 1000 * max(abs(vlmax - vl0), abs(vlmin - vl0))
echo "vref_move_mv = $&dref"
echo "vh_move_mv = $&dh"
echo "vl_move_mv = $&dl"
echo "vref_v = $&vref0"
echo "t0 = 10e-6" > link_params.txt
echo "tb = 500e-6" >> link_params.txt
echo "vdd = $&vddv" >> link_params.txt
linearize v(dout)
wrdata link_dout.txt v(dout)
.endc
.end
