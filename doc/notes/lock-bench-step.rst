Time step of the closed-loop runs
=================================

Eight nanoseconds of the whole top at tt took 68 s with a 1 ps step and 33 s with 2 ps. Against
the 1 ps run, FB's rising edges moved by under 1 ps over 25 periods with 2 ps. With 3 ps they
moved by 5 ps and then a select window fell one cycle differently, 27 ps away, so 2 ps is the
largest step used in the closed loop. KLU gave no speed-up at this size.
