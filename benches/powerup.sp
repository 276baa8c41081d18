* powerup: the carrier-free power-up that every carrier frame (link, step,
* tail) starts from. benches/frame.py runs it once for each corner and
* netlist and shares its state among the frames of a sign-off run: nothing
* here depends on the frame (no carrier, no rf_mv), and a frame's own
* carrier amplitude comes from benches/rfscale.sp.
*
* The whole macro from a real power-up: VDD ramps 0 -> vdd in 10 us (uic,
* no .op), threshold codes at the nominal 8 (TH = TL = 1000), TEST = 0, DOUT
* loaded by its stated maximum, 200 fF, the ATB pins open (a pad's 5 fF
* each), RFIN returned to VSS through the 50 ohm source. The run stops where
* the power-on reset releases (PORB through 0.6 V; none by 250 ms fails the
* bench), then resumes and stops again at the first step 1.5 ms after that
* release (steps of 10 us at most) and writes every node's voltage
* (powerup_state.raw, binary); frame.py turns the last point into the .ic of
* the frame deck, whose operating point holds every node at it.
* Backward Euler: trap stopped at the bias core gate G in the ramp or at the
* release at ff_hot, and 20 us steps stopped at a joint of the bias's R_B at
* the release (failures.md); 10 us steps at most.
.include $ROOT/cells/pondwake.spice
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vdd VDD 0 PWL(0 0 10u {vdd})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50

.control
set num_threads=1
save all
stop when v(xdut.porb) > 0.6
tran 10u 250m uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
let tpm = 1000 * tpor
echo "t_por_ms = $&tpm"
let ts = tpor + 1.5e-3
set tss = "$&ts"
delete all
stop when time > $tss
resume
set filetype=binary
write powerup_state.raw
.endc
.end
