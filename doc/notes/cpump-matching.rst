Up and down matching in the pump
================================

Without feedback the up and down currents differ by well over 10 % between VCTRL = 0.2 V and
0.5 V, because 20 nm devices with 0.15 V of headroom have little output resistance. The pump
therefore steers the idle currents into a dummy node, and a small amplifier trims part of the down
sink until the dummy node sits at VCTRL, so the currents match at the present VCTRL and the
switches see no drain-source voltage when off.

The first amplifier used a two-fin PMOS pair, which ran out of headroom above VCTRL = 0.45 V and
left the dummy node 50 mV off at 0.5 V. Wide low-threshold pairs in weak inversion help, but at
VCTRL = 0.5 V with the highest trim the adjustable leg still runs into its lower limit, so the
fixed part of the sink was cut from 5 to 4 fins. The range at 0.5 V is still open: the schematic
at tt (pulses into a held VCTRL) leaves the dummy node 35 to 65 mV above VCTRL and the up current
6 to 8 % above the down current there, against 0.4 to 3 % at 0.2 V and 2.5 to 7 % at 0.35 V.
