Flow under make -j
==================

``make -j3 datasheet`` in a fresh clone stopped in the flow bench: the stock flow's make found no
rule for ``2_1_floorplan.sdc`` while its synthesis was still running. The bench's own make had
inherited MAKEFLAGS from the outer make, so it joined that job server and ran the flow's steps
side by side, which the flow is not written for. ``make test`` runs the sign-off without -j, so
CI never met it. The bench now starts the flow's make without MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES, and the flow runs its steps one after another with NUM_CORES threads, however the
bench is started.
