Select window opened too late for the pull-in
=============================================

In the first closed loop at tt the select window opened only 18 ps before FB rose and closed
96 ps after it, because the starved NOR in retime (4-fin starve devices) and its two 2-fin
inverters took about 48 ps from N2's fall to SEL's rise against the ring's 160-fin stages. With
the reference early, the mux moves the ring's edge only by the time between SEL's rise and FB's
rise, and UP lasts as long, so the pull was 18 ps a cycle against a start-up drift of 72 ps a
cycle (VCTRL a tenth of the fine range low). The phase slipped by 60 ps a cycle and VCTRL rose by
only 0.4 mV a cycle. The window gate now has 16- and 12-fin starve devices with 8- and 6-fin
stacks, and 6-fin SEL and SELB drivers for the 32 fins of mux select. The window then opens
35 ps before FB rises and closes 30 ps before FB falls again (development run, tt, 4.0 GHz).
