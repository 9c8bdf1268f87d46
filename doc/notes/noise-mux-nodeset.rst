Noise budget: operating points of the always-driven mux
=======================================================

With the always-driven injection mux, the model bench's noise budget at ss and ff gave a random
jitter of 198 ps and 13,632 ps (runs fit-ss and fit-ff, schematic, 21:11 UTC). The impulse
sensitivity of N1 came out near 6e6 and the charge per rise of the stages near 1.6e8 fC, where
tt gave 1.2 and 16 fC. The stage deck holds every ring node at points of its cycle and solves an
operating point at each. It gives each inner net of a held cell a .nodeset near the rail of the
device that drives it. The new mux's inner nets FBINV and REFINV are inverter outputs, driven by a
p and an n device, and the rule guessed them at VDD, the wrong level for half the cycle. At ss and
ff gmin stepping then failed at some points (stage.log), and those points gave wrong currents.

Fix (model/noise.py, nodesets): a net that both a p and an n device drive gets no guess. The
noise budget alone, at the model bench's lock points, then gives 1.767 ps at ss (band 6, VCTRL
0.3753 V) and 1.99 ps at ff (band 3, VCTRL 0.3709 V) (model/noise.py --corner ss and ff with
--band and --vctrl, schematic; an estimate from simulated sensitivities and device noise).
