Band DAC lost headroom at the top codes
=======================================

The DAC cells and the VCTRL transconductor first summed their currents straight into the VBP diode
(two pfets in series). At band 15 VBP fell to 0.05 to 0.15 V, which pushed the unit cells and the
transconductor into triode. The fine range fell from 1.7 band steps at band 0 to 1.2 at band 14 (ss,
development deck). The currents now sum into their own 8-fin pfet diode (PD), whose drop is small,
and a copy of that current feeds the VBN diode and, through an nfet copy, the VBP diode. The fine
range is now 4.2 band steps or more at ss at every band (tuning bench, ss, schematic).
