# Test cases

Small ngspice `wrdata` tables written by hand in the simulator's own layout (two vectors, so
four columns of time and value). `two_vectors.txt` is clean, and every other file breaks it in
one way that `load_wrdata` must refuse: a row cut short, a line of simulator text, time that
steps back, a NaN, time columns that disagree, and no data at all.

The other files are written for this project too, each small enough to read whole:

| files | read by | what they hold |
|---|---|---|
| `fit_cells.spice`, `fit_top.spice`, `rc_step.sp` | the model's fit and the runner tests | short netlists and a deck with a known answer |
| `flow_*` | `brimdll.flowreports` | excerpts in the layout of the OpenROAD and OpenSTA reports and the flow's metrics, one clean of each and the rest cut short, unconstrained or in other units |
| `firmware_*` | `brimdll.firmware_log` | harness output of the firmware bench, one clean run of a set and the rest truncated, garbled or with totals and verdicts that disagree |
| `datasheet_*` | `brimdll.fins`, `brimdll.supplysplit`, `brimdll.tuningruns` | a small hierarchy with a known fin count, netlists that are garbled or unended, and tuning-run logs |
| `params_*.svh` | the logic bench's parameter file for its run-time builds | parameter sets cut down to a few lines, one with a value given as an expression and one with a name declared twice |
| `selwindow_points.json`, `offset_placement.json` | the select-window and offset benches | a committed tuning point and a committed placement, which the tests cut short, rename or spoil |
