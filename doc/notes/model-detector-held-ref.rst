Detector model: a REF already high when the window opens
========================================================

With the matched lock window, the logic bench's case persistent_error_lol failed at ss in Icarus
and Verilator (run integ-logic, model from the parameter sets of the merged circuits): LOL never
rose. The case makes the reference's periods alternate long and short by 2.5 W, 97 ps at ss with
W at 38.8 ps. On the early side REF rises before SEL does, and the model started UP at SEL's
rise, so the error it judged was the select lead, less than the new W, and ERR stayed clear. The
transistor detector latches REF at SEL's rise and reads ERR = 1 for such a window (the
lockwindow bench's err_ref_early_150 row).

Fix: the detector model holds ERR set for a window that opens on an input already high, and the
logic bench's per-window ERR rule expects the same. The structural detector model has the same
rule.

With that fix the case still fails at ss, now by a little: LOL rises 23.8 reference cycles after
the wobble starts, against the case's 22 (run integ-logic). The early windows open on a REF
already high and read ERR, but the pump sees their error clipped at the select lead (40.8 ps),
so the loop re-centres until the late windows' error is 33 to 38 ps, inside W (38.8 ps), and
ERR is set in every other window only. The case stays in as a listed miss of the logic bench
(logic-persist-ss on the pending list); no mend of the lead against W is tried yet.

On the structural detector's sets the case still fails at ss in both simulators, again 23.8
reference cycles against 22 (run sdet-logic). The ss set's W is now 40.4 ps, the mean of the
select lead (38.6 ps), which stands for W on the early side, and 42.1 ps on the late side (run
fit-ss, schematic). The re-centring above was traced on the earlier sets and not again on these.
