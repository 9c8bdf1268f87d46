Uncovered reference taken for covered at band 15
================================================

The firmware bench's first runs (``build/signoff/firmware-dev``, model) showed the fail test of
the band search letting a reference two band steps above band 15 through at tt
(``firmware-uncovered-tt.rst``). The test compares the kept band's distance from M with one band
step, the difference of the pair's counts, and both come from counts of M = 64 that are each good
to one cycle. At the top of the range a band step is only about 1.8 counts, so the reference two
steps out lies 3.6 counts from M. Counted as 61 and 58 (expected 60.2 and 58.4), the distance
read 3 and the step 3, and about one start in eight at that phase of the reference would have
passed. Lowering the bar to "at least one step" does not help, because a plan end half a step
beyond band 15 (the logic bench's slow end set) would then fail about half the time.

Only an end band can fail, so we count the kept band once more when it is 0 or 15, over 2M = 128
cycles, and set FAIL when that count lies further from 2M than twice the pair's step. The doubled
count halves the rounding of the distance against the step. With the tt figures above the
uncovered reference reads 7 or 8 against at most 6, and the slow end's plan point 1 or 2 against
at least 2, so neither can flip. The middle bands keep the old test. The extra count adds 16 + 128
reference cycles to a start that keeps an end band, which at the fast end set's 200 MHz point
brings the lock time from about 2.1 to 2.8 us, and leaves every other start as it was.

After the change the firmware bench passed all 33 cases (``build/signoff/firmware-confirm``) and
the logic bench all of its cases (``build/signoff/logic-confirm``), both on the model.
