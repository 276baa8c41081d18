* startup: the beta-multiplier's current after a supply ramp from 0 V (startup)
*
* The bias block alone with its real loads: the ladder on VH (nominal codes),
* and NMOS diodes w=1u l=10u on IDET, IOTA and ITRIG like the receiving
* blocks' inputs. VDD ramps from 0 V (uic, never from .op) in 10 us, then in a
* second run in 10 ms. ibias_ratio = V(R_B) / (UT ln 8), the core current
* against its design value I = UT ln K / R_B (not against an .op that could
* hold the start-up leg on), 5 ms after the ramp ends; the worse of the two
* ramps (farther from 1) is printed. The start-up leg (PMOS MST, gate Z) is
* off once Z sits at VDD: leg_vsg_mv, VDD - V(Z), is its gate drive after
* the ramp (the bias is drawn, and its extracted netlist renames devices, so
* the leg's current itself is not probed; the block's runs gave 0.00003-0.14 %
* of I for this state).
Vdd VDD 0 PWL(0 0 {tr} {vdd})
.param tr=10e-6
XB VDD 0 IDET IOTA ITRIG VH PORB PRESET bias
XL VDD 0 VH VREF VL VDD 0 0 0 VDD 0 0 0 ladder
XD1 IDET IDET 0 0 sg13_lv_nmos w=1u l=10u
XD2 IOTA IOTA 0 0 sg13_lv_nmos w=1u l=10u
XD3 ITRIG ITRIG 0 0 sg13_lv_nmos w=1u l=10u
CL1 PORB 0 5f
CL2 PRESET 0 5f
BT TK 0 V = temper + 273.15
RT TK 0 1Meg
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15
.control
set num_threads=1
save v(vdd) v(tk) v(xb.rb) v(xb.z)
tran 10u 5.01m uic
meas tran tk find v(tk) at=5m
meas tran vrb1 find v(xb.rb) at=5.01m
meas tran z1 find v(xb.z) at=5.01m
meas tran vd1 find v(vdd) at=5.01m
let ut = 1.380649e-23 * tk / 1.602176634e-19
set uts = "$&ut"
let r1 = vrb1 / (ut * log(8))
let l1 = 1000 * (vd1 - z1)
set r1s = "$&r1"
set l1s = "$&l1"
echo "ibias_ratio_10us = $r1s"
echo "leg_vsg_10us_mv = $l1s"
alterparam tr=10e-3
reset
save v(vdd) v(tk) v(xb.rb) v(xb.z)
tran 10u 15m uic
meas tran vrb2 find v(xb.rb) at=15m
meas tran z2 find v(xb.z) at=15m
meas tran vd2 find v(vdd) at=15m
let r2 = vrb2 / ($uts * log(8))
let l2 = 1000 * (vd2 - z2)
echo "ibias_ratio_10ms = $&r2"
echo "leg_vsg_10ms_mv = $&l2"
if abs(r2 - 1) > abs($r1s - 1)
  let rw = r2
else
  let rw = $r1s
end
if l2 > $l1s
  let lw = l2
else
  let lw = $l1s
end
echo "ibias_ratio = $&rw"
echo "leg_vsg_mv = $&lw"
.endc
.end
