Output buffer duty skew from the P/N ratio and the first stage
==============================================================

The first cut of outbuf was four inverters tapered by about 2.5 from 2+2 to 30+30 fins, every stage
with equal P and N fins. At 4.8 GHz it put -7.8 % of duty error on the output at ss and only +0.1 %
at ff, because the last stage carried most of the delay into the 100 fF load and its weak PMOS at
125 C was not offset by any stage of similar delay. We tapered the chain by about 4 up to 130+116
fins, so the last two stages have comparable delay and their skews cancel across corners.

That left a constant +1.3 % at every corner. The cause is the 2+2 input stage, whose trip point
sits 6 to 18 mV below VDD/2 and so shifts both crossings of the slow FB edges. Making that stage
wider would load the ring, so the second stage is skewed the other way (8 P and 10 N fins)
instead. The nominal error is now +0.13 % at tt, -0.29 % at ss and +0.37 % at ff, and it moves
by less than 0.6 % when the FB edge changes from 21 to 42 ps (20-80 %). These are schematic figures
from the buffers_outbuf deck at each corner.

The input stages were widened later to 6+6 and 16+20 fins to bring their mismatch down, which
replaced the skewed 8+10 stage (see the note on the output buffer's mismatch).
