# Design failures met on the way

Each entry: what failed, where it was seen (the run), its cause and the fix.

## Test mux: transmission gates leaked 2.2 nA into VREF at ff_hot
- Seen: a DC run of the first test mux at ff_hot (1.32 V, 70 C) with TEST = 0
  and ATB0, ATB1 at 0 V: 2.2 nA flowed into VREF; the budget is 50 pA (R9).
- Cause: the NMOS half of each transmission gate. With its gate at 0 V and
  the ATB pin at 0 V it sits at VGS = 0, and the kit's sg13_lv NMOS is far from
  off there at nA levels (0.28 nA at W/L = 1/1, 27 C; 6.9 nA at ff_hot).
- Fix: single long-L PMOS switches (W/L = 0.3/4 um). Every switch works near
  VREF, where a PMOS with its gate at VSS conducts; off, with its gate at VDD,
  it leaked 21 pA at most into VREF at ff_hot (same run, both ATB states).
