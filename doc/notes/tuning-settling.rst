Tuning bench read the ring before its bias had settled
======================================================

The first tuning bench measured three FB periods from 0.8 ns after the start. At that time the
ring was still pulling VBN away from its operating point. The first edges after the start couple
through the starve gates and lift VBN by about 7 mV at tt, and that kick decays with the pole of
the bias mirrors. The starve current was therefore too high during the measure, and every tuning
figure read about 2 % fast.

The bench now starts VBN below its operating point by the kick, measured once in a 0.3 ns run
from the operating point, and reads the periods from 3.5 ns to the end of a 6 ns run. The period
is the time from the first rising FB edge after 3.5 ns to the last one, over the whole number of
periods between them, so a band near 2 GHz still gives four periods.

The check point is band 5 at VCTRL = 0.318 V at tt, the 4.0 GHz point of the first cut. The
development deck ``benches/dev/ring_settling.sp`` runs the bench's own sequence and then a plain
10 ns run from the operating point. It was run with the first cut's mux and band DAC (run folder
``build/ring/settle-tt``) and again with the present mux and the band DAC with hold capacitors on
VBN and VBP (``build/ring/settle2-tt``), both from the schematic:

=================================================  ===========  ===========
reading                                            first cut    present
=================================================  ===========  ===========
plain start, three periods from 0.8 ns              237.57 ps    237.51 ps
plain start, four periods from 3.5 ns                242.36 ps    238.71 ps
plain start, periods from 8 to 10 ns                 242.48 ps    238.86 ps
the tuning bench (offset start, 3.5 to 6 ns)         242.48 ps    238.88 ps
=================================================  ===========  ===========

The bench's figure agrees with the 10 ns run within 0.02 ps (0.01 %), against 4.9 ps (2.0 %)
for the first cut's reading. VBN averages 309.13 mV from 8 to 10 ns against 309.12 mV at the
operating point. At the 4.0 GHz points of ss (band 7, 0.295 V) and ff (band 3, 0.347 V) the
bench reads 250.03 ps and 249.96 ps against 249.91 ps and 249.96 ps from 8 to 10 ns (runs
``build/ring/settle-ss`` and ``settle-ff``). The 0.05 % between the two at ss may partly be the
plain run's own settling, which still moves by 0.27 ps between 3.5 ns and 8 ns. This check
must be repeated whenever the bias generator's output stage changes, with ``stop`` and
``settle`` lengthened if the two readings part by more than 0.1 %.
