LOL one register cycle behind the watchdog
==========================================

In the first logic bench run the reference_stopped_high case at ss failed: INJEN and CPEN had
fallen within the 18 register cycles, but LOL still read 0 at the check 16 ns later. The register
clock runs at 50 MHz in that set, and LOL was the sticky bit alone, which the watchdog's ref_lost
sets on the next register clock edge, 20 ns after the controls dropped. At 100 and 200 MHz the
check came after that edge and passed. LOL (the pin and STATUS bit 1) is now the sticky bit or
ref_lost, so it rises in the same cycle as INJEN and CPEN fall and LOCK clears, and it stays set
while the reference is missing even if a start is written meanwhile. The case passes at every set
in both simulators (logic bench, model).
