* rfscale: the carrier amplitude of a frame, run once for each frame bench
* and corner by benches/frame.py before the frame
*
* The fixture benches/rfscale.inc (R5) at 868 MHz and at the frame's carrier
* ($CARRIER_HZ, which frame.py writes in from the frame's table), in trap as
* the frames run: the carrier amplitude for rf_mv at 868 MHz, echoed as
* frame_amp_v, with rf_mv itself as frame_rfv_v (the step bench's unscaled
* tone). The top wiring is included for the cells' place in the deck (the
* fixture is a copy of det); the macro itself is not instantiated here: its
* power-up is benches/powerup.sp, which carries no carrier.
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/rfscale.inc
* mainon = 0: the fixture's own supply is on (rfscale.inc)
.param mainon=0
.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e15

Vrfmv RFMV 0 {rf_mv*1e-3}
Rrfmv RFMV 0 1Meg

.control
set num_threads=1
set fcarrier = $CARRIER_HZ
source $ROOT/benches/rfscale.ctl
echo "frame_amp_v = $amp2m"
echo "frame_rfv_v = $rfvs"
.endc
.end
