# Test case of pondwake/trimrecord.py: a short trim record (hand-written)

Three made-up samples in the format of runs/trim/report.py (runs/trim.md);
not a run. Sample 1 chose a pair it ran in the search, sample 2 a pair it
ran once more to confirm, sample 3 does not land (hi 16.4 mV at code 15).
Tree: 0123abc.

| seed | TH | TL | hi | lo | residue hi | residue lo | lands | runs | c | s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 9 | 7 | 19.530 | 20.070 | -0.470 | +0.070 | yes | 8/8: 18.200, 21.400; 9/7: 19.530, 20.070; 10/6: 20.860, 18.740 |  | 100 |
| 2 | 7 | 10 | 19.772 | 19.948 | -0.228 | -0.052 | yes | 8/8: 21.100, 17.300; 7/9: 19.770, 18.620; 6/10: 18.440, 19.950; 8/11: 21.105, 21.280; 7/10: 19.772, 19.948 | c | 200 |
| 3 | 15 | 8 | 16.400 | 20.310 | -3.600 | +0.310 | NO | 8/8: 9.000, 20.300; 15/8: 16.400, 20.310; 14/7: 15.080, 18.990; 15/9: 16.402, 21.610 |  | 300 |

Summary:

- samples landed: 2 of 3; not landed: 1; failed: 0
- hi after trim: 16.400 to 19.772 mV; lo: 19.948 to 20.310 mV; largest residue 3.600 mV
