*ng_script (an ngspice command script: source runs it in the current circuit)
* rfscale.ctl: sourced by the link and step benches after their circuit, with
* benches/rfscale.inc in it. Runs the fixture (mainon = 0) at 868 MHz, then at
* 2 MHz, each from a power-up (uic); leaves the variable amp2m (V), the
* 2 MHz amplitude for rf_mv at 868 MHz (read from the node RFMV, which the
* bench holds at {rf_mv*1e-3}), and echoes the figures. A ratio that
* is not positive sets amp2m to a value no bench can pass with.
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
alterparam f8on=0
alterparam f2on=1
reset
save vhold#branch v(frfin) v(rfmv)
tran 5n 4.008m 0 10u uic
meas tran i2_0 avg i(vhold) from=3.5m to=4m
meas tran i2_1 avg i(vhold) from=4.004m to=4.008m
meas tran v2max max v(frfin) from=4.004m to=4.008m
meas tran v2min min v(frfin) from=4.004m to=4.008m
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
alterparam f2on=0
echo "rf_v868_v = $v8s"
echo "rf_k868 = $k8s"
echo "rf_k2m = $&k2"
echo "rfscale = $scs"
let amv = a * 1000
echo "amp2m_mv = $&amv"
