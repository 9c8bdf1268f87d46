Tuning bench missed the period of slow bands
============================================

The first tuning bench measured four periods after 1.5 ns in a 5 ns run. At ss, band 0 at
VCTRL = 0.20 V runs near 1 GHz, so the last edge fell outside the run and the measure failed.
The bench now waits 1.0 ns and measures three periods in a 5.5 ns run, which reads frequencies down
to about 0.7 GHz. The bench stops with an error if a measure is still missing.
