Model and compare benches past their time-out at ff
===================================================

The whole CI run on a clean clone of commit ee8f725 ended its specification group in error: the
model and compare benches at ff had not finished after their 30 minutes, so the jitter, lock
time, integral bandwidth, fit drift and model agreement rows had no figure at ff. In the CI run
of commit 008fad3 the same benches took 28.1 and 28.6 minutes. This run had the flow and
firmware benches beside them, and a ``make -j3 datasheet`` in another clone took three cores for
its first 41 minutes, so every bench ran slower (the lock bench at ff took 57.6 minutes against
its 60 and 39.3 before). The time-outs of the benches that run the whole transistor top are now
set with room for a loaded machine (lock 80 minutes, model and compare 45, ripple 55). Their cost
itself is what the pending rows lock-run-time, compare-run-time and ci-run-time stand for.

With one ngspice process a bench, the compare bench's two top runs go one after the other. At ff
they took 38.3 minutes of wall time for 31.6 CPU-minutes on a shared machine (run
cc-compare-ff-1), so its time-out is now 60 minutes.
