Synthesis without a delay target
================================

In the first flow runs ABC mapped the logic with no delay target. ORFS takes the target from the
first ``-period`` it finds in the SDC and writes it to ``clock_period.txt``, but our SDC gives
each period as a Tcl variable, so the flow read ``$ref_period``, the shell of its make recipe
expanded that to nothing, and synthesis left out ``abc -D``. Timing still closed with over 1 ns
of setup slack (run flow-dev), because the repair steps work on the placed design. The flow's
``config.mk`` now sets ``ABC_CLOCK_PERIOD_IN_PS`` to 1818, the period of div_clk, the fastest
of the three clocks.
