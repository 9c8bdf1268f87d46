Delayed assignments in the model under Verilator
================================================

The line model first scheduled each FB edge with ``arrival <= #(delay) edge_count`` from one
``always @(selected)`` process. Icarus ran it as a transport delay. Verilator 5 (``--timing``)
suspended the process for the delay instead and took the right-hand side when it resumed, so an
edge that arrived while the process waited was lost, the next one carried the wrong level, and
in the phase-step testbench VCTRL stopped moving after the third window while Icarus locked.

Every delayed assignment in the model now goes through the macro ``BRIM_AFTER``, which is a
``fork ... join_none`` with the delay and value held in automatic variables under Verilator, and
the plain intra-assignment delay under Icarus, which has no automatic variables in static
processes. Both simulators now give the same VCTRL samples to the last printed digit in
``model/step_tb.sv``, with and without the detector's jitter. Verilator also wakes every
``always`` process once at time 0, so the ring's processes ignore events at time 0.
