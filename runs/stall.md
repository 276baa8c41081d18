# Solver-stall repro (make stall): runs/stall/trip_stress.sp at ff_hot, schematic trig

Written by make stall (runs/stall/sim.sh); one line a pattern:

- amp=0.03 per=487u: ok
- amp=0.03 per=503u: ok
- amp=0.04 per=517u: stall at 0.00301925 s
- amp=0.045 per=513u: ok
- amp=0.05 per=509u: stall at 0.0239028 s
- amp=0.06 per=521u: stall at 0.008042 s
