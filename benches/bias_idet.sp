bias_idet: the bias alone, output current into IDET after a power-up
* VDD ramps from 0 V in 10 us (uic, no .op); IDET, IOTA and ITRIG each feed an
* NMOS diode w=1u l=10u like the receiving blocks' inputs, VH feeds a 0.55 V
* source (the ladder's top at the nominal code). The currents are read through
* 0 V sources, averaged from 2.5 to 3 ms (the core settles in ~0.1 ms, the
* reset releases after 2.6-5.6 ms and does not touch the mirror).
* Prints idet_na, iota_na, itrig_na, ilad_na.
Vdd vdd 0 PWL(0 0 10u {vdd})
XB vdd 0 idet iota itrig vh porb preset bias
Vi1 idet i1 0
Vi2 iota i2 0
Vi3 itrig i3 0
XD1 i1 i1 0 0 sg13_lv_nmos w=1u l=10u
XD2 i2 i2 0 0 sg13_lv_nmos w=1u l=10u
XD3 i3 i3 0 0 sg13_lv_nmos w=1u l=10u
Vh vh 0 0.55
CL1 porb 0 5f
CL2 preset 0 5f
.option method=gear
.control
set num_threads=1
save i(vi1) i(vi2) i(vi3) i(vh)
tran 10u 3m uic
meas tran i1 avg i(vi1) from=2.5m to=3m
meas tran i2 avg i(vi2) from=2.5m to=3m
meas tran i3 avg i(vi3) from=2.5m to=3m
meas tran ih avg i(vh) from=2.5m to=3m
let a1 = 1e9*i1
let a2 = 1e9*i2
let a3 = 1e9*i3
let ah = 1e9*ih
echo "idet_na = $&a1"
echo "iota_na = $&a2"
echo "itrig_na = $&a3"
echo "ilad_na = $&ah"
.endc
.end
