Integral bandwidth over 10 MHz at ff
====================================

On the repaired mux, reference buffer and band DAC the model bench meets the integral-bandwidth
row at tt and ss and misses it at ff: 10.51 MHz against at most 10, at N = 16 and a 200 MHz
reference, where G reaches 0.279 (model bench, ff, schematic, run folder
``build/signoff/model-ff-f``). The loop gain over the frequency plan at the default trim, from
the fitted parameter sets:

======  ==============  ====================  ================  ==========
corner  G over the plan  G at 250 MHz, N = 16  largest bandwidth  DET_GAIN
======  ==============  ====================  ================  ==========
tt      0.080 to 0.148  0.097 to 0.111        5.10 MHz          1.19
ss      0.045 to 0.102  0.054 to 0.070        3.43 MHz          1.24
ff      0.158 to 0.279  0.189 to 0.214        10.51 MHz         1.49
======  ==============  ====================  ================  ==========

G spreads by a factor of 6.2 from ss to ff, against the plan's 0.058 to 0.195 (a factor of 3.4).
Rf and C1 account for 1.56 of it at ff, as planned. The rest comes from the detector and pump
near lock: the slope of the width table at the offset (DET_GAIN) is 1.49 at ff against 1.19 at
tt, and the pump gives 21.5 uA at ff against 19.5 uA at ss. At ff, trim code 0 would give
7.4 MHz. With trim 1, C1 must be at least 0.63 pF (times cspread) for 10 MHz, and 0.68 pF
gives 9 MHz, with G at ss down to 0.040 (the bandwidth formula applied to the fitted gains). Both are changes to the pump or its default trim, outside the model. The
model, its fit and the bandwidth formula are as in the model document.

C1 is now 0.65 pF (times cspread). Refitted on it, the model bench gives 4.68, 3.15 and 9.56 MHz at
tt, ss and ff (runs c1-model-tt, c1-model-ss and c1-model-ff, schematic), and G over the plan
0.074 to 0.137 at tt and 0.042 to 0.094 at ss. The lock bench at ss on 0.65 pF settled with G
0.055 from its settling to a residual of 2.41 ps and a spur of -43.2 dBc (run c1-lock-ss).

The margin left at ff is 0.445 MHz, 4.5 % of the limit (whole CI run of commit 4231e3a, model
bench at ff, schematic), under the 10 % that we hold binding rows to. We have not widened it. A
larger C1 lowers G at ss, which at 0.055 is already under the plan's 0.058, and a lower trim at ff
needs the corner to be known on the die, which the logic does not know. Narrowing the spread of
the detector's gain near lock between ss and ff is the change we would try next, since it sets both margins.
