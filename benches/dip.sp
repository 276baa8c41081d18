* dip: the power-on reset fires again after a supply dip (R20)
*
* Whole macro from a real power-up (10 us ramp, uic), no carrier, nominal
* codes, TEST = 0, RFIN on 50 ohm, DOUT loaded by 200 fF. A first run finds
* the reset's release; the second dips the supply 5 ms after it: vdd -> 0.5 V
* in 10 us, 1 ms at 0.5 V, back to vdd in 10 us, then 250 ms more (the
* reset holds ~50-110 ms after the supply is back). Printed:
* preset_refired (1 when PRESET rose above vdd/2 after the dip began, else 0),
* t_rerelease_ms (PORB's second release after the supply came back),
* dout_max_mv (DOUT's highest level from the dip's start to the end: DOUT must
* stay low through the dip and the second power-up).
.include $ROOT/cells/pondwake.spice
.param td=20e-3
* backward Euler (gear, order 1): with trap and with gear-2 the whole-macro
* power-up stopped at the bias core gate G at tt in some runs (failures.md)
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15
Vdd VDD 0 PWL(0 0 10u {vdd} {td} {vdd} {td+10e-6} 0.5 {td+1.01e-3} 0.5 {td+1.02e-3} {vdd})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
.control
set num_threads=1
save v(xdut.porb) v(vdd)
tran 20u 250m uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
let td = tpor + 5e-3
set tds = "$&td"
let tup = td + 1.02e-3
set tups = "$&tup"
let tend = td + 1.02e-3 + 250e-3
set tends = "$&tend"
* the first run's figures, printed before the next run makes a new plot
let tpm = 1000 * tpor
echo "t_por_ms = $&tpm"
alterparam td = $tds
reset
save v(xdut.porb) v(xdut.preset) v(dout) v(vdd)
tran 10u $tends uic
meas tran pre_max max v(xdut.preset) from=$tds to=$tends
meas tran dout_max max v(dout) from=$tds to=$tends
meas tran vddv find v(vdd) at=$tends
let refired = pre_max gt (vddv / 2)
echo "preset_max_v = $&pre_max"
echo "preset_refired = $&refired"
let dm = 1000 * dout_max
echo "dout_max_mv = $&dm"
meas tran trel when v(xdut.porb)=0.6 rise=1 from=$tups
let trm = 1000 * (trel - $tups)
echo "t_rerelease_ms = $&trm"
.endc
.end
