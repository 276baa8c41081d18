* idle: supply current of the whole macro with no carrier (idd, idd_hot)
*
* Whole macro from a real power-up (10 us ramp, uic), nominal codes, TEST = 0,
* RFIN returned to VSS through the L-match inductor's DC path (50 ohm here),
* DOUT loaded by 200 fF. The current is averaged over 5 ms, starting 5 ms after
* the power-on reset releases, so the slow loops have settled and no reset
* transient is counted (a .op could leave the comparator metastable).
* The run goes on to 800 ms (the reset releases within ~120 ms; then >= 5
* time constants of TRIG's restore, 124 ms at ss_cold) and trig_rest_mv,
* |TRIG - VREF| averaged over its last 20 ms, is where TRIG rests in run mode
* with no carrier (R16); dout_max_mv is DOUT's highest level from 5 ms after
* the release to the end.
.include $ROOT/cells/pondwake.spice
* backward Euler (gear, order 1): with trap and with gear-2 the whole-macro
* power-up stopped at the bias core gate G at tt in some runs (failures.md)
.option klu method=gear maxord=1 reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15
Vdd VDD 0 PWL(0 0 10u {vdd})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
.control
set num_threads=1
save v(xdut.porb) i(vdd) v(dout) v(xdut.trig) v(xdut.vref)
tran 20u 800m uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
let ta = tpor + 5e-3
let tb = tpor + 10e-3
set tas = "$&ta"
set tbs = "$&tb"
meas tran iavg avg i(vdd) from=$tas to=$tbs
meas tran doutmax max v(dout) from=$tas to=800m
let idd = -1e9 * iavg
echo "idd_na = $&idd"
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran trest avg vtr from=780m to=800m
let trm = 1000 * abs(trest)
let trs = 1000 * trest
echo "trig_rest_signed_mv = $&trs"
echo "trig_rest_mv = $&trm"
let dm = 1000 * doutmax
echo "dout_max_mv = $&dm"
let tpm = 1000 * tpor
echo "t_por_ms = $&tpm"
.endc
.end
