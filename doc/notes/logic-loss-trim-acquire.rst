Loss of lock on 8 of 16, refused TRIM codes and the acquisition time-out
=========================================================================

The lock detector now sets LOL when ERR is 1 in 8 of the last 16 samples, where it used 4. To keep
a real loss within 8 reference cycles, the loss count takes the falling-edge sample itself and the
sequencer acts on the count that the next rising edge stores. A stuck ERR then drops INJEN and CPEN
exactly 8 reference cycles after the REFCLK rise at which it came, at every set in both simulators
(runs logic-final and logic-saturated). The price is a half-cycle path from the falling-edge flop
through a 5-bit adder into the sequencer. The flow bench has not been run on this logic, so the
slack and size figures in the logic document are still those of the earlier logic.

The register block refuses every TRIM code but 1, the whole write with it, and sets BADWR. The
accepted codes are one mask (``TRIM_ACCEPTED``). The firmware's self-test takes each code as
either accepted or cleanly refused, so it needs no change when the mask grows.

The sequencer already had its acquisition time-out of 4096 reference cycles. The new case
acquire_timeout holds the ring off target from the testbench after a passing search, and the
loop timed out with FAIL at 4096 cycles at every set.

In the first run with the new cases (run logic-k9, 0 failures, 357 cases) the refused-TRIM case
came before the first search case and ended locked. The search at ss that followed then kept
band 6 instead of 7 and locked in 1.99 us instead of 1.73 us, because it started with VCTRL
away from the preset voltage. The first bias wait of the search is 16 reference cycles, and the
preset time constant is 81 to 219 ns. Both bands are within the pair the bench accepts, and
the lock stayed within 3 us. The case now runs last, so the earlier cases keep the history they
had (run logic-final gave the same lock times as run logic-confirm). A search right after a lock,
as in a relock without override, can therefore keep the neighbouring band at ss. This has not
been studied further.

The detector model's ERR was checked window by window in every release case, including the windows
in which REF comes later than the DN bound, and no window was wrong (runs logic-final and
logic-saturated). The check was also tried, in a development run of two release cases at ss in
Icarus, on a copy of the model whose ERR used the DN bound in place of W. Both cases failed there,
with ERR 0 after windows 23 to 75 ps apart, so the check does see a wrong ERR.

A locked ring forced 2.2 % fast (case saturated_lol) put REF later than the DN bound in 9 of the
10 windows that followed, ERR was 1 after each of them, and the loop dropped 9 reference cycles
after the force (run logic-saturated). The detector model leaves ERR as it was after a window in
which neither input started, where the transistor detector sets it. No window of any case was of
that kind, so this was never exercised.

Still open: the flow bench on the present logic, and the relock search at ss right after a lock.
