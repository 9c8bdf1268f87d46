Ring starved too hard for its noise budget
==========================================

The ring with 16-fin switches and 2 x 32-fin starve devices drew 0.071 mW at 4.0 GHz together
with its band DAC. The starve devices set every edge, and flicker in them sets the ring's phase
noise, while the plan gives the ring about 1.2 mW. The stages are now scaled up so that the
same 4.0 GHz costs more charge per edge: 160-fin switches and 2 x 240-fin starve devices, with
the band DAC copied 1:30 into the starve devices. The ring alone, starve devices fully on, runs
near 11 GHz at tt, so at 4.0 GHz the starving is moderate and the switch shares the edge.

Two 80-fin switches in series were also tried for a longer gate. Band 15 then saturated at
4.8 GHz at ss, below the 5.3 GHz target, so the switches stay single and only the starve devices
are two in series. In the mux the select devices stay at 16 fins, the most that SEL and SELB may
drive, so the mux stage is slower than the inverter stages.

At tt and 4.0 GHz the ring and band DAC draw about 0.34 mW (tuning bench, tt, schematic).
