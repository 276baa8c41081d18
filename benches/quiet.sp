* quiet: no carrier, the output stays low (quiet_toggles, quiet_low; R6, R7)
*
* 1. Run A: VDD ramps 0 -> vdd in 10 ms (uic, never from .op).
* 2. Run B: VDD ramps in 10 us, every node starting at 0 but the trigger's own
*    state node, which starts at vdd: the wrong state (R6).
* Each run is one transient to 450 ms, at least 300 ms after the power-on
* reset releases (>= 2.4 time constants of the slowest loop, TRIG's restore:
* 124 ms at ss_cold, 64 ms at tt; the release comes at 56-123 ms): a run
* whose release comes later than 150 ms stops the bench without a figure.
* Each prints the peak of |TRIG - VREF| from 1 ms after the release (R7).
* quiet_post.py counts DOUT edges after VDD has reached 95 % (hysteresis
* 30/70 % of vdd) over both runs and prints the highest DOUT level over the
* same windows.
* How it is run: benches/quiet.py (a command bench) writes two decks from
* this one, quiet_a.sp and quiet_b.sp, each this text with the .control
* block's part of the other run left out (the parts begin at the lines
* '* run A:' and '* run B:'), and $SIGNOFF_HEADER and $SIGNOFF_NETLIST placed
* before the include of the top wiring; it runs them side by side, one
* ngspice process (one thread) each, then quiet_post.py. Each run writes its
* own files (quiet_a.txt, quiet_params_a.txt; quiet_b.txt,
* quiet_params_b.txt). As a plain deck (ngspice -b, the cells included by
* hand) it still runs A, then B.
* The chain's own noise is not injected here: a sampled gaussian source
* coupled into TRIG made each run >10x longer (failures.md). Its size sits
* in the noise row (2.2-2.8 mV rms at 70 C against VH - VREF ~ 19 mV).
.include $ROOT/cells/pondwake.spice
.param tramp=10e-3 wrong=0
* backward Euler (gear, order 1): with trap and with gear-2 the whole-macro
* power-up stopped at the bias core gate G at tt in some runs (failures.md)
.option method=gear maxord=1 reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15
Vdd VDD 0 PWL(0 0 {tramp} {vdd})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
.ic v(xdut.xtrig.s)={vdd*wrong}

.control
set num_threads=1
* run A: 10 ms ramp
alterparam tramp=10e-3
alterparam wrong=0
reset
save v(dout) v(xdut.porb) v(xdut.trig) v(xdut.vref)
tran 10u 450m uic
meas tran tpa when v(xdut.porb)=0.6 rise=1
if tpa > 150e-3
  echo "run A: the reset released after 150 ms: no quiet figure"
  quit 1
end
let tpam = 1000 * tpa
echo "t_por_a_ms = $&tpam"
let ta = tpa + 1e-3
set tas = "$&ta"
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran trmax_a max vtr from=$tas to=450m
meas tran trmin_a min vtr from=$tas to=450m
let tpk = 1000 * max(abs(trmax_a), abs(trmin_a))
echo "trig_peak_a_mv = $&tpk"
echo "tramp = 10e-3" > quiet_params_a.txt
echo "tend_a = 450e-3" >> quiet_params_a.txt
linearize v(dout)
wrdata quiet_a.txt v(dout)
* run B: 10 us ramp, trigger state high
alterparam tramp=10e-6
alterparam wrong=1
reset
save v(dout) v(xdut.porb) v(xdut.trig) v(xdut.vref) v(vdd)
tran 10u 450m uic
meas tran tpb when v(xdut.porb)=0.6 rise=1
if tpb > 150e-3
  echo "run B: the reset released after 150 ms: no quiet figure"
  quit 1
end
let tpbm = 1000 * tpb
echo "t_por_b_ms = $&tpbm"
let tb = tpb + 1e-3
set tbs = "$&tb"
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran trmax_b max vtr from=$tbs to=450m
meas tran trmin_b min vtr from=$tbs to=450m
let tpk = 1000 * max(abs(trmax_b), abs(trmin_b))
echo "trig_peak_b_mv = $&tpk"
meas tran vddv find v(vdd) at=450m
echo "tend_b = 450e-3" > quiet_params_b.txt
echo "vdd = $&vddv" >> quiet_params_b.txt
linearize v(dout)
wrdata quiet_b.txt v(dout)
.endc
.end
