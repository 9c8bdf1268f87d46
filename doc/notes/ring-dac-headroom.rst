Band DAC lost headroom at the top codes
=======================================

The DAC cells and the VCTRL transconductor first summed their currents straight into the VBP diode
(two pfets in series). At band 15 VBP fell to 0.05 to 0.15 V, which pushed the unit cells and the
transconductor into triode. The fine range fell from 1.7 band steps at band 0 to 1.2 at band 14 (ss,
development deck). The currents now sum into their own pfet diode (PD, 16 fins), whose drop is small,
and a copy of that current feeds the VBN diode and, through an nfet copy, the VBP diode. The same
headroom is why the VCTRL device is an slvt nfet over a resistor, since its source then stays low enough
that it still conducts at VCTRL = 0.5 V with PD near 0.42 V. The fine range holds at 2.3 to 2.7
band steps from band 0 to band 15 (tuning bench, tt, ss and ff, schematic).
