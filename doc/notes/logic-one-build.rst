One Verilator build for every parameter set
===========================================

The logic bench built its testbench in Verilator once for each of its five parameter sets (tt,
ss, ff and the two end sets), and the firmware bench built its harness five times in the same
way. In run ``build/signoff/cost-logic-before-1`` (logic, model with the committed sets) each
Verilator build took 28 to 29 s, almost all of it in the C++ compiler, against 3 to 4 s for the
run it served. The five builds were 143 s of the bench's 292 s, and the bench printed 4.78
CPU-minutes. The firmware bench (run ``build/signoff/cost-logic-fw-before-1``) spent 63 s of its
67 s in five builds of 12 to 13 s, and printed 1.03 CPU-minutes.

Both benches now build Verilator once and give the model its set at run time. The model's files
still include ``BRIM_PARAMS``, and in these builds it names ``benches/logic/runtime_params.svh``,
which imports the package ``runtime_params`` (``benches/logic/runtime_params.sv``). The package
holds every parameter as a variable and fills them from the file named by ``+brim_params``.
The bench writes that file from the set's ``.svh``, one line per parameter with every number as
the set's file gives it, and a set it cannot write whole stops the bench. The package is loaded
by a variable's initialiser, which runs before every initial and always process, so the model's
own initial blocks see the set's values. The table sizes (four points of the line, nine of the
detector) stay fixed in the build. A file with other sizes, an unknown name, a name given twice,
too few values or a missing parameter stops the run with ``$fatal``, which was tried on the built
harness for each of these cases. Icarus builds in well under a second, so it keeps the set at
compile time as before, and the model bench, which builds with ``BRIM_PARAMS`` naming the set's
``.svh``, is unchanged.

Results
-------

Run ``build/signoff/cost-logic-after-2`` (logic, model with the committed sets) built Verilator
once in 24 s and printed 2.56 CPU-minutes. The case lists were the same files byte for byte, and
the run logs of both simulators at every set were identical to those of cost-logic-before-1 apart
from Verilator's lines of wall time and speed, so every case, check and printed time is the same.
Both runs gave failures 0, cases 360, reset_unknowns 0 and the two listed misses of
persistent_error_lol at ss (23.8 reference cycles against at most 22, in each simulator). The
Icarus runs take most of what is left, 110 to 140 s for the five sets depending on the load of
the machine.

Run ``build/signoff/cost-logic-fw-after-2`` (firmware) built its harness once in 13 s and printed
0.25 CPU-minutes against 1.03. Its 36 cases passed, and every run log was the same as in
cost-logic-fw-before-1 apart from the wall times.

A copy of the tree with ``tests/faults/logic-watchdog-sync.patch`` applied (run
``cost-logic-fault-1`` in that copy) still failed the logic_failures row, with 578 failures, and
printed 2.76 CPU-minutes.

What did not help
-----------------

The first version put the variables and the loader into the include itself, so each of the five
model modules carried its own copy. The logic build stayed at 29 s, but the firmware harness
took 20 s to build against 12 s before (run ``cost-logic-fw-after-1``), and the bench printed
0.36 CPU-minutes. One package for all five modules brought it back to 13 s.

Compiling the generated C++ at ``-O0`` cut the logic build to 21 s of CPU, but the tt run took
16 s instead of 2.5 s. At ``-O1`` the build took 25 s and the tt run 3.0 s, about what ``-Os``
gives together, so the default stays. Both gave the same run log as ``-Os``.
