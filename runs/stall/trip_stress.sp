* trip_stress: the trigger alone, its comparator tripped ~70 times in 40 ms
* (a repro of the whole macro's "timestep too small" stalls, which come at
* DOUT's edges; failures.md, pending: solver-stall-nan). Outside CI:
* runs/stall/sim.sh runs it at ff_hot for six patterns and prints "stall" or
* "ok" for each; runs/stall.md records what it printed.
* The trig cell (schematic) with its bias current from an ideal source at the
* bias block's ff_hot current (benches/bias_corner.inc), VH, VREF and VL from
* ideal sources at the ladder's ff_hot levels at code 8/8, PRESET released at
* 2 ms, DOUT loaded by 200 fF. AMP: a trapezoid of +-amp about 0.5 V (40 us
* edges, period per) from 3 ms, so TRIG crosses VH and VL with a small
* overdrive at each edge. Trapezoidal integration, 1 us steps at most, as in
* the receiver's carrier frames. Parameters: amp (V), per (s).
.include $ROOT/cells/trig.spice
.include $ROOT/benches/bias_corner.inc
.param per=503u amp=0.03
Vdd VDD 0 {vdd}
Vref VREF 0 0.453
Vh VH 0 0.4673
Vl VL 0 0.4387
Iitrig VDD ITRIG {ib}
Vporb PORB 0 {vdd}
Vpre PRESET 0 PWL(0 {vdd} 2m {vdd} 2.01m 0)
Vamp AMP 0 PULSE({0.5-amp} {0.5+amp} 3m 40u 40u {per/2-40u} {per})
XDUT VDD 0 AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT trig
CL DOUT 0 200f
.control
set num_threads=1
option method=trap
tran 1u 40m uic
meas tran rises find v(dout) at=40m
meas tran t_last_rise when v(dout)=0.66 rise=last
echo "stress_done = 1"
.endc
.end
