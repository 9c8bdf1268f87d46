Band 0 too fast at ff
=====================

The unit current comes from a 1-fin pfet pair with its gate at VSS, so it follows supply and process
and is about 2.3 times larger at ff than at ss. With an offset of k0 = 4 units, band 0 at
VCTRL = 0.20 V ran at 4.2 GHz at ff, above the 2.9 GHz target, while band 15 at ss had margin. The
offset is now 2 units and the unit is smaller (20-fin reference diode), which gives 2.2 GHz at ff
and 6.5 GHz at ss. The price is that 4.0 GHz falls in band 0 at ff, band 2 at tt and band 5 at ss,
and the fine range (and Kvco) is wider than the two band steps that are needed. A unit current that
depends less on supply and process would centre the bands and lower Kvco.
