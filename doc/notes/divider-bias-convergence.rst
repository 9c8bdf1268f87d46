Operating point of the divider bench
====================================

The divider bench first solved an operating point with the start state forced by .ic and the
diode-connected starve biases left free. At ff and tt that point failed with "timestep too small"
(at the clock driver and at VBN), and the bench stopped with an error. The bench now starts the
transient with uic: the chosen A and MOD values are set and every other node starts at 0 V, which
is a power-up state in its own right, and the first 32 input periods are not counted. A script
that reads waveforms must also delete old ones first, since a failed run otherwise leaves the
previous run's data in place.
