*ng_script (an ngspice command script: source runs it in the current circuit)
* rfscale.ctl: sourced by the link and step benches after their circuit, with
* benches/rfscale.inc in it. Runs the fixture (mainon = 0) at 868 MHz, then at
* the bench carrier fc, each from a power-up (uic); leaves the variables
* amp2m (V), the carrier amplitude for rf_mv at 868 MHz, and rfvs (V), rf_mv
* itself (both read from the node RFMV, which the bench holds at
* {rf_mv*1e-3}), and echoes the figures. A ratio that is not positive sets
* amp2m to a value no bench can pass with. fc is 2 MHz unless the bench sets
* the control variable fcarrier (Hz) before sourcing this script.
alterparam mainon=0
alterparam f8on=1
alterparam f2on=0
reset
save vhold#branch v(frfin) v(rfmv)
tran 10p 4.00026m 0 10u uic
meas tran i8_0 avg i(vhold) from=3.5m to=4m
* 87 cycles of 868 MHz: an integer number of periods
meas tran i8_1 avg i(vhold) from=4.00015m to=4.0002502304m
meas tran v8max max v(frfin) from=4.00015m to=4.0002502304m
meas tran v8min min v(frfin) from=4.00015m to=4.0002502304m
let k8 = (i8_1 - i8_0) / ((v8max - v8min) / 2)^2
let v8pk = (v8max - v8min) / 2
set k8s = "$&k8"
set v8s = "$&v8pk"
if $?fcarrier
  let fcv = $fcarrier
else
  let fcv = 2e6
end
set fcs = "$&fcv"
let tstepc = 0.01 / fcv
set tstepcs = "$&tstepc"
* largest step: 10 us at 2 MHz (the step control then follows the sine), a
* twentieth of a period at lower carriers
let tmaxc = 0.05 / fcv
if tmaxc > 10e-6
  let tmaxc = 10e-6
end
if fcv > 1e6
  let tmaxc = 10e-6
end
set tmaxcs = "$&tmaxc"
* the carrier is measured over periods 8 to 16 after it starts (4 us at 2 MHz)
let tw1 = 4e-3 + 8 / fcv
let tw2 = 4e-3 + 16 / fcv
set tw1s = "$&tw1"
set tw2s = "$&tw2"
alterparam fc = $fcs
alterparam f8on=0
alterparam f2on=1
reset
save vhold#branch v(frfin) v(rfmv)
tran $tstepcs $tw2s 0 $tmaxcs uic
meas tran i2_0 avg i(vhold) from=3.5m to=4m
meas tran i2_1 avg i(vhold) from=$tw1s to=$tw2s
meas tran v2max max v(frfin) from=$tw1s to=$tw2s
meas tran v2min min v(frfin) from=$tw1s to=$tw2s
let k2 = (i2_1 - i2_0) / ((v2max - v2min) / 2)^2
set k2s = "$&k2"
let ratio = $k8s / k2
if ratio > 0
  let sc = sqrt(ratio)
else
  let sc = 1e3
end
set scs = "$&sc"
meas tran rfmv_v find v(rfmv) at=4m
let a = rfmv_v * sc
set amp2m = "$&a"
set rfvs = "$&rfmv_v"
alterparam f2on=0
echo "rf_v868_v = $v8s"
echo "rf_k868 = $k8s"
echo "rf_k2m = $&k2"
echo "rf_fc_hz = $fcs"
echo "rfscale = $scs"
let amv = a * 1000
echo "amp2m_mv = $&amv"
