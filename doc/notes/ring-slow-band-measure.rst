Tuning bench missed the period of slow bands
============================================

The first tuning bench measured four periods after 1.5 ns in a 5 ns run. At ss, band 0 at
VCTRL = 0.20 V runs near 1 GHz, so the last edge fell outside the run and the measure failed.
The bench then waited 1.0 ns and measured three periods in a 5.5 ns run. Since the band DAC was
revised, band 0 at ss runs near 1.9 GHz, so the bench now waits 0.8 ns and measures three periods
in a 3.6 ns run, which reads frequencies down to about 1.45 GHz and keeps a corner near 4 minutes.
The bench stops with an error if a measure is still missing.
