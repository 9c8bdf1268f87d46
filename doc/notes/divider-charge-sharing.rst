Charge sharing in the tspc23 first stage
========================================

The first cut of tspc23 put the clock PMOS of flop A next to VDD, with the A, MODO and P devices
between it and the first-stage node S1A. When MODO fell during the clock-high phase, the
precharged node inside the stack shared its charge with S1A and lifted it to about 0.35 V. That
partly discharged the second stage, so A rose one period early and the cell divided by 2 in
place of 3 (6 GHz at ss, found with a single cell in /3). The clock PMOS now sits next to S1A, so
the stack is cut off from S1A whenever the clock is high.
