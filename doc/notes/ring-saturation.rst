Ring speed saturated below the band 15 target
=============================================

The first ring had 4-fin switches and 4-fin starve devices (two in series). With the band DAC fully
on it saturated at 4.4 GHz at tt and 2.8 GHz at ss, because the three-high stack and the fixed loads
(wire and next-stage inverters) limited the stage before the starve current did. Band steps then
shrank to nothing at the top codes. The stages now have 160-fin switches and 2 x 240-fin starve
devices, so the fixed loads matter little and band 15 at VCTRL = 0.50 V reaches 5.8 GHz at ss
(tuning bench, ss, schematic). Band steps still shrink toward band 15 because the switches share
the edge there, which also keeps Kvco low at the top.
