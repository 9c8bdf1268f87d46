Integral bandwidth of a large loop gain
=======================================

The planted slip that makes C1 0.2 pF was not caught in the first whole sign-off run. At tt and ss
the model bench printed an integral bandwidth over 10 MHz, but at ff the loop gain over the plan
reached 0.83, and the bandwidth function refused it: the exact formula's arccos argument,
1 - G^2 / (2 (1 - G)), falls below -1 above G = 2(sqrt(2) - 1). The bench then stopped with an
error at ff instead of printing a figure, and a run without a figure is not a missed row.

Above that gain the response of e[k+1] = (1 - G) e[k] stays within 3 dB up to half the reference
frequency, the highest frequency a sampled loop has, so the function now returns fref / 2 there
(100 MHz at a 200 MHz reference), which fails the 10 MHz row as it should. The change is in
``src/brimdll/loopgain.py`` with a pytest case at the edge and above it. It moves no figure of
the committed circuit, whose largest G over the plan is 0.26 at ff. The sign-off run with the
change was not made before this was written.
