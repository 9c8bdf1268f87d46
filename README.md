# brimdll

brimdll is a multiplying delay-locked loop that forwards a 4.0 GHz clock across a die-to-die link.
It multiplies a 250 MHz reference by N = 16 (16 to 19 in use, 3.2 to 4.8 GHz) on ASAP7 FinFETs at
0.7 V. A ring of five current-starved stages runs on its own, and once every N output cycles the
injection counter opens a window in which the first stage, a multiplexer, passes the clean
reference edge in place of the ring's own edge. The ring's accumulated phase error is thrown away
every reference cycle. In the same window a select-gated phase detector compares the two edges,
and a charge pump trims the ring's current on one capacitor until N ring periods equal one
reference period. A 4-bit band DAC sets the coarse current. The injection counter is a chain of
TSPC divide-by-2/3 cells whose modulus gating is merged into the flip-flop stages by sequential
implication (NIMP) logic.

```
 REFIN ─[refbuf]─┬─REF───────────────┐             ┌──────────── ring (five inverting stages) ───────────┐
 (50 Ω, 25 ps)   │                   ├─►[injmux]─N1─►[csinv]─N2─►[csinv]─N3─►[csinv]─N4─►[csinv]─┬─ FB ─┬─►[outbuf]─► CLKOUT
                 │       FB ─────────┘   ▲ SEL, SELB           ▲ VBN, VBP (all five stages)       │      │   (100 fF)
                 │                       │                 [biasgen]◄── B3..B0                   │      └─► injmux FB
                 ├─REF──►[selpd]◄─FB     │                     ▲ VCTRL                           │
                 │   SEL─►│ UP, DN, ERR  │                C1 ══╡                                 │
                 │        ▼              │                     │                                 │
                 │     [cpump]───────────┼─────────────────────┘  TRIM1..0, CPEN, PRESET         │
                 │                       │                                                       │
                 │                  [retime]◄── chain ──[tspc23] x4 ◄── N3 ◄──────────────────────┘
                 │            (clock N4, window N2)        ▲ NSEL1..0 (N = 16 + NSEL)
                 └─REFCLK──► logic: sequencer, band search, lock and loss of lock, registers
```

## Blocks

| cell | ports | function |
|---|---|---|
| refbuf | VDD VSS IN VBN VBP REF REFCLK | inverter chain from the 50 Ω reference input; REF from two ring-stage replicas starved by VBN and VBP, REFCLK sharp for the logic |
| injmux | VDD VSS FB REF SEL SELB VBN VBP OUT | ring stage 1, starved inverting 2:1 multiplexer: each input a starved inverter whose output is always driven, joined to OUT by a pass gate |
| csinv | VDD VSS IN OUT VBN VBP | ring stages 2 to 5, inverter starved top and bottom |
| biasgen | VDD VSS VCTRL B0 B1 B2 B3 VBN VBP | band DAC plus VCTRL transconductance, mirrored to VBN and VBP, which are held by capacitors |
| selpd | VDD VSS REF FB SEL UP UPB DN DNB ERR | tri-state detector armed by SEL, with lock-window flag ERR from an RC window matched by a copy of the comparison path |
| cpump | VDD VSS UP UPB DN DNB TRIM0 TRIM1 CPEN PRESET VBN VBP VCTRL | current-steering pump onto C1, its current mirrored from the ring's bias; PRESET through a pass from a divider powered only under PRESET |
| tspc23 | VDD VSS CKI MODI P CKO MODO | TSPC divide-by-2/3 cell with NIMP modulus gating |
| retime | VDD VSS CK D WIN INJEN VBN VBP SEL SELB | picks the injection cycle and shapes the select window |
| outbuf | VDD VSS IN OUT | tapered inverter chain into the 100 fF line |

Leaf cells are xschem schematics in `xschem/`, netlisted by `make`. The levels above are
hand-written SPICE in `spice/`: `ring.spice`, `divider.spice` and the top `brimdll.spice`, whose
ports are `VDD VSS REFIN CLKOUT REFCLK DIVCLK ERR NSEL0 NSEL1 B0 B1 B2 B3 TRIM0 TRIM1 INJEN CPEN
PRESET`.

## Logic

The logic (`rtl/`, SystemVerilog, top `brimdll_logic`) runs the start-up sequence with band
search, releases injection and the pump, and reports lock and loss of lock. It has three clock
domains: the host's register clock, REFCLK and DIVCLK. `doc/logic.rst` describes its sequence,
watchdog, crossings and its layout from the stock OpenROAD flow (`flow/`). The C bring-up code in
`firmware/` starts the block, waits for lock, relocks and reports a reference that no band
covers; `doc/firmware.rst` gives its functions and return codes.

The datasheet, `doc/datasheet.rst`, collects pins, registers, operating conditions, every row
of the specification with its margin and run, power by block, the fin count and the bring-up
sequence.

| port | direction | clock | meaning |
|---|---|---|---|
| reg_clk, reg_rst_n | in | | register clock (50 to 200 MHz), reset of the block (active low) |
| reg_we, reg_addr[1:0], reg_wdata[7:0] | in | reg_clk | register write |
| reg_rdata[7:0] | out | reg_clk | read data of reg_addr |
| ref_clk, div_clk | in | | REFCLK and DIVCLK of the analog top |
| err | in | ref_clk | ERR of the detector, sampled on REFCLK's falling edge |
| lock, lol | out | reg_clk | LOCK and LOL, as in STATUS |
| nsel[1:0], band[3:0], trim[1:0] | out | ref_clk | NSEL, band code and pump trim of the analog top |
| injen, cpen, preset | out | ref_clk | INJEN, CPEN and PRESET; the watchdog clears INJEN and CPEN and sets PRESET at once |

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | 0 | 0 | start (reads 0) |
| 0 | CTRL | 1 | 0 | band override enable |
| 0 | CTRL | 2 | 0 | automatic relock |
| 1 | N | 7:0 | 16 | N, 16 to 19; any other value is refused, N kept and BADWR set |
| 2 | BAND | 3:0 | 8 | band override code; reads the current band without override |
| 2 | TRIM | 5:4 | 1 | pump trim, 25 % steps of the pump current, 1 nominal; only 1 is accepted, another code refuses the whole write and sets BADWR |
| 3 | STATUS | 0 | 0 | LOCK |
| 3 | STATUS | 1 | 0 | LOL, sticky until a start is written |
| 3 | STATUS | 2 | 0 | FAIL: no band covers the reference, or no lock |
| 3 | STATUS | 3 | 0 | BUSY |
| 3 | STATUS | 4 | 0 | BADWR: the last write to N or BAND/TRIM was refused |

## Results

Every figure below comes from the schematic (ASAP7 transistors, ideal passives, estimated wire
loads), simulated in ngspice 45, or from the real-number model fitted to it. The tt, ss and ff
columns are the whole CI run on a clean clone of commit 89f604c (sign-off run folders
`build/signoff/brimdll/spec/<bench>/<corner>`, not committed). The 2x column is the doubled-wire
study (`make -j8 wires` in the same clean clone after its CI run, `doc/wire_loads.rst`), except
the lock window, which the study does not run. Limits are the specification's. Rows that are not met yet, and every bench, cell and
fault not built yet, are listed with their reasons in `signoff/pending`. The random jitter is an
estimate from simulated sensitivities and device noise.

| row (specification's limit) | tt | ss | ff | margin at the worst corner | 2x wires, worst corner | bench |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 at VCTRL 0.20 V (at most 3.2 GHz) | 2.110 GHz | 1.897 GHz | 2.293 GHz | 0.907 GHz, 28 % (ff) | 2.220 GHz (ff) | tuning |
| highest frequency, band 15 at VCTRL 0.50 V (at least 4.8 GHz) | 7.561 GHz | 6.287 GHz | 8.604 GHz | 1.487 GHz, 31 % (ss) | 5.914 GHz (ss) | tuning |
| least overlap of adjacent bands (at least 20 %) | 58.81 % | 63.07 % | 58.27 % | 38.27 points (ff) | 58.27 % (ff) | tuning |
| ratios 16 to 19 miscounted at 6 GHz (none) | 0 | 0 | 0 | highest input that counts 9 GHz at ss (`make divider-fmax`, run divider-fmax-ss) | 0 (every corner) | divider |
| lock residual over the last 32 reference cycles (at most 3 ps) | 2.126 ps | 0.959 ps | 2.040 ps | 0.874 ps, 29 % (tt) | 1.882 ps (ff) | lock |
| reference spur after settling (at most -35 dBc) | -38.12 dBc | -40.63 dBc | -38.26 dBc | 3.12 dB (tt); **fails at ss, -40 °C, 0.665 V, outside the CI corners: the loop locks with a larger static error (pending row crossings)** | -38.97 dBc (ff) | lock |
| least select-window margin against FB and REF over 3.2, 4.0 and 4.8 GHz (each of four at least 15 ps) | 33.02 ps | 26.64 ps | 36.72 ps | 11.64 ps, 78 % (ss) | 19.30 ps (ss) | selwindow |
| period just after injection against the median period (at most 1 ps, design review) | 0.937 ps | **1.911 ps** | **1.317 ps** | **missed at ss and ff** | **1.540 ps (ff)** | selwindow |
| mux skew, REF to OUT against FB to OUT at 4.0 GHz (at most 0.5 ps, design review) | 0.069 ps | 0.189 ps | 0.212 ps | 0.288 ps (ff) | 0.300 ps (ss) | offset |
| lock window W, early and late over 3.2 to 4.8 GHz (25 to 50 ps, design review) | 35.5 ps | 36.5 to 37.5 ps | 32.5 to 33.5 ps | 7.5 ps over the floor (ff) | 44.5 to 45.5 ps (ss, run lw-ss-w2) | lockwindow |
| ERR with REF 150 ps late and 150 ps early (both 1) | 1, 1 | 1, 1 | 1, 1 | | | lockwindow |
| spur from the static offset of detector, pump and mux, worst of 32 mismatch seeds (stretch, at most -35 dBc) | **-29.61 dBc** | **-29.99 dBc** | **-29.05 dBc** | **missed, 5.96 dB over (ff)** | **-28.48 dBc (ff)** | offset |
| peak period jitter from 20 mV of 10 MHz supply ripple (stretch, at most 5 ps) | **no figure: CLKOUT drops an edge** | **95.26 ps** | **no figure: CLKOUT drops an edge** | **missed at every corner** | **103.8 ps (tt); no figure at ff** | ripple |
| power in lock at 4.0 GHz, 100 fF load included (at most 6 mW at tt; stretch 4 mW) | 0.719 mW | 0.637 mW | 0.865 mW | 5.28 mW, 88 % (tt) | 0.746 mW (tt) | lock |
| settling into 3 ps from VCTRL 15 mV below its lock value (stretch, no limit) | 92 ns | 136 ns | 56 ns | | 124 ns (ss) | lock |
| duty at 4.8 GHz over 30 mismatch seeds (45 to 55 %) | 48.68 to 51.26 % | 48.14 to 50.38 % | 48.88 to 51.69 % | 3.14 points of 5 (ss) | 48.03 to 51.65 % (ss, ff) | duty |
| random jitter, 100 kHz to 125 MHz (at most 4 ps rms, estimate) | 1.939 ps | 1.825 ps | 1.961 ps | 2.04 ps, 51 % (ff) | 1.903 ps (ff); **no figure at ss** | model |
| lock from reset over the frequency plan, from an empty C1 and from the supply (at most 3 us) | 2.415 us | 2.435 us | 2.385 us | 0.565 us, 19 % (ss) | 2.335 us (tt); **no figure at ss** | model |
| integral bandwidth over bands, N, reference and accepted TRIM codes (at most 10 MHz) | 4.655 MHz | 3.331 MHz | 9.297 MHz | 0.703 MHz, 7 % (ff) | 9.163 MHz (ff); **no figure at ss** | model |
| model against transistors on a 20 ps step (at most 20 %) | 7.21 % | 14.38 % | 3.85 % | 5.62 points (ss) | **22.61 % (ss), missed** | compare |
| logic bench failures (none), cases, in Icarus and Verilator over every parameter set | 0 of 360 cases, 2 listed misses | | | | not wire-dependent | logic |
| output bits unknown after reset (none) | 0 | | | | not wire-dependent | logic |
| bring-up code failures (none) and cases (at least 5), C through Verilator against the logic and the model, every parameter set | 0 of 36 cases | | | | not wire-dependent | firmware |
| router violations in the logic's layout (none) | 0 | | | | not wire-dependent | flow |
| worst setup slack of the logic, slow and fast Liberty, 5 % derate (at least 0) | 0.994 ns (slow) | | | 0.994 ns | not wire-dependent | flow |
| worst hold slack of the logic, slow and fast Liberty, 5 % derate (at least 0) | 0.019 ns (fast) | | | 0.019 ns | not wire-dependent | flow |

The same CI run met the project's fit_drift row (0 % at every corner) and its one-corner rows
integral_bandwidth_ff and divider_ff, on which the pump-mirror and modulus-stage faults are aimed.
The only failed row was sel_stretch at ss and ff, which stands on the pending list; the stretch
rows spur_mismatch and ripple_jitter are missed and listed as well. The lock run at ff counted one
counter slip before its held cycles (`doc/notes/counter-slip-early-reference.rst`).
With doubled wires two binding rows lose their figure or miss at ss: the compare bench reads
22.61 % there, because it sets the committed 1x model against the 2x top, and the model bench's
detector sweep (out to 32 ps) never sees ERR set once W widens to about 45 ps, so it gives no
jitter, lock time or bandwidth at ss (`doc/wire_loads.rst`, pending rows wires-compare-ss and
wires-model-ss).

The lock bench takes its band from the committed line table of its corner, tunes VCTRL for
4.0 GHz on the top itself, starts the ring slow with VCTRL 15 mV (5 % of the 0.20 to 0.50 V fine
range) below the tuned value, and places the first reference edge 100 ps before the first select
window opens. In the CI run of commit 89f604c the loop gain read from the settling was 0.092 at
tt, 0.064 at ss and 0.169 at ff, and the first period after the injected edge differed from the
16 periods' mean by 2.15 ps at tt, 1.21 ps at ss and 1.99 ps at ff, over the plan's 1 ps budget
though the spur is met (pending row lock-period-pattern, `doc/notes/lock-corners.rst`). From the late side (`make lock-late`, ring fast, reference after
the window) the loop locked at tt to 2.75 ps, -40.2 dBc, in 20.7 minutes (run lock-late-tt). A
run whose first window opens 20 ps after REF falls, so that the mux halts the ring for 1.9 ns,
locked at tt too (`doc/notes/lock-late-start.rst`), and `make lock-r2` repeats it with the lock
bench's own figures.

The ends of the range were locked on transistors at tt with `make -j2 lock-ends` and the late
start with `make lock-r2`, all three side by side on the commit that added the targets (runs
`build/signoff/lock-3g2-tt`, `lock-4g8-tt` and `lock-r2-tt`, schematic):

| run | band, VCTRL | residual | spur | power | settling | loop gain | run time |
|---|---|---|---|---|---|---|---|
| 3.2 GHz, N = 16, 200 MHz, ring slow, REF early | 2, 0.3215 V | 1.118 ps | -42.23 dBc | 0.577 mW | 110 ns | 0.130 | 27.0 min |
| 4.8 GHz, N = 19, 252.63 MHz, ring slow, REF early | 7, 0.3183 V | 1.266 ps | -59.41 dBc | 0.828 mW | 87.1 ns | 0.102 | 24.5 min |
| 4.0 GHz, first window 20 ps after REF falls | 4, 0.3693 V | 1.143 ps | -42.65 dBc | 0.705 mW | 40 ns | | 24.9 min |

Every run held its last 32 cycles without ERR. The period after injection differs from the median
period by -0.67 ps at 3.2 GHz and -2.08 ps at 4.8 GHz. The late start's loop gain from the settling
(0.58) is left out of the table: its first two windows' errors, -16.2 and +8.3 ps, come from the
halted window, and the fit takes that step in. The errors after it shrink by 8 to 12 % a cycle
(`errors.csv` of the run). `doc/lock_tt.png` shows the transient at tt,
and `doc/phase_noise_tt.png` the phase noise by source (`doc/noise.rst`).

![lock transient at tt](doc/lock_tt.png)

![phase noise by source at tt](doc/phase_noise_tt.png)

### Run times

Each bench prints its CPU time (user and system time of the bench and of every simulation it
ran) as `cpu_minutes`, and `.ci/run` adds them up by group from the sign-off's bench logs. Every
bench runs one simulation at a time, within the one core that the sign-off gives it, so no more
ngspice processes run than there are cores. The figures below are CPU-minutes from the whole CI
run on a clean clone of commit 89f604c (8 cores), against the architecture's budget for the
three corners together.

| bench | tt | ss | ff | three corners | budget |
|---|---|---|---|---|---|
| lock | 17.8 | 21.1 | 21.9 | 60.8 | 30 |
| compare | 17.3 | 15.9 | 30.1 | 63.3 | 22 |
| model | 16.0 | 15.6 | 20.7 | 52.3 | 25 |
| offset | 9.4 | 9.0 | 16.3 | 34.6 | 18 |
| ripple | 7.8 | 6.8 | 15.1 | 29.7 | 16 |
| selwindow | 6.5 | 6.0 | 8.6 | 21.1 | 20 |
| divider | 4.1 | 4.0 | 4.1 | 12.2 | 12 |
| duty | 3.9 | 3.8 | 4.3 | 12.0 | 14 with tuning and lockwindow |
| tuning | 2.3 | 2.0 | 2.4 | 6.6 | |
| lockwindow | 2.3 | 2.3 | 2.4 | 6.9 | |
| flow (no corners) | 6.3 | | | 6.3 | 14 with logic and firmware |
| logic (no corners) | 2.8 | | | 2.8 | |
| firmware (no corners) | 0.3 | | | 0.3 | |
| specification's group | | | | 308.8 | 180 |

The faults' group reran each planted fault's row at one corner in the same run:

| fault | bench, corner | figure under the fault | CPU-minutes |
|---|---|---|---|
| the pump's up mirror at 16 fins | model, ff | int_bw_mhz 10.989 (at most 10) | 19.7 |
| the tspc23 modulus stage | divider, ff | count_errors 3 (none) | 3.9 |
| the watchdog synchronised to REFCLK | logic | failures 578 (none) | 2.7 |
| the crossings left unconstrained | flow | setup_slack_ns -0.248 (at least 0) | 5.8 |
| faults' group | | | 32.0 (budget 30) |

A reference cycle of the closed loop took 15.9 s at tt, 15.3 s at ss and 23.8 s at ff in that
run (the lock bench's cycle_seconds, the wall time of its closed-loop run on a core of its own,
with a 1.5 ps largest step at tt and ss and 1 ps at ff), against the plan's 12 s of CPU. The
specification's group took 3103 s and the faults 1189 s, and the whole CI run 4302 s (72
minutes, against 7074 s for commit 496f717). The last 15 minutes of the specification's group
ran the compare bench at ff alone, whose two top runs take 30 CPU-minutes one after the other. What is
over budget stands on the pending list (lock-run-time, compare-run-time, bench-cpu and
ci-run-time); the levers tried on each bench, failures too, are in the notes on the lock bench's
run time, on the model bench's cost, on the compare bench on the committed parameter set, on the
ripple bench in one run, on the select-window and offset benches' cost and on the divider,
tuning and duty benches' cost.

## Using the project

The project needs the machine's ngspice 45, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD
with the stock flow under `FLOW_HOME`, the klayout Python module of `PYTHON_EXE`, gcc, the ASAP7
kit under `PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command, which the project uses
as a tool and does not contain. `.ci/run` installs the Debian compilers, make and patch where
they are missing. Only the last line of a sign-off run, `SIGNOFF PASS`, is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`,
which says why for each row.

```
make lock     # the lock bench at the typical corner, and doc/lock_tt.png
make test     # pytest, then signoff run on every configuration in signoff/
```

Both targets install the Python packages that the benches and tests import (numpy, scipy,
pytest, matplotlib) on first use, so they are the whole set-up on a fresh machine. `make tuning`,
`make divider`, `make model` and `make compare` run one bench at one corner (`CORNER=ss` picks
another), `make logic` runs the logic bench, `make fit` refits the committed model parameter
sets, and `make phase-noise` draws the noise budget at tt. `make firmware` runs the bring-up code
against the model (about a minute), `make flow` takes the logic through the OpenROAD flow and
draws `doc/logic_layout.png` (about 5 minutes on 3 cores), and `make -j3 datasheet` remakes every
plot and table of the datasheet, running the tuning bench at three corners, a power-by-block run,
the lock bench, the noise budget and the flow (about 40 minutes). `make lock` exits with an
error while a row of the lock bench is missed, and writes the plot all the same. `make lock-late` starts the
lock bench from the other side, with the ring fast and the reference after the window.
`make -j2 lock-ends` locks at 3.2 and 4.8 GHz, and `make lock-r2` from a first window that opens
just after REF falls (about 25 minutes each at tt).
`make divider-fmax` finds the highest input at which the divider still counts, which no row
judges. The select-window and offset benches start from committed tuning points and placements
(`benches/points/`), which they keep only while their own runs repeat them; after a circuit
change `make selwindow-points` and `make offset-placement` make them again for `CORNER`.
`make -j8 wires` runs the doubled-wire study after `make test` and writes `doc/wire_loads.csv`
against the 1x figures of the sign-off run that `make test` leaves in `build/signoff/brimdll`; it
took 55 minutes in a clean clone of commit 89f604c after its CI run, with runs of 2 to 29 minutes
each.

The sign-off run plants four faults in copies of the project, each a patch in `tests/faults/`
that says on its first lines that it is a deliberate test bug: the logic's watchdog synchronised
to REFCLK (the logic bench must fail), the pump's up mirror at 16 fins in place of 12 (the
integral bandwidth at ff must pass 10 MHz, through the pump current that the model's fit
measures), the tspc23 cell's first-stage modulus term wired to the next cell's modulus (the
divider bench must miscount at ff), and the logic's SDC without its clock-domain crossing bounds
(the flow bench's setup slack must fail). Each circuit fault is aimed at a row of the project's
configuration at the one corner where it shows most cheaply (integral_bandwidth_ff and
divider_ff), while the locked rows still judge every corner. No analog block is drawn on ASAP7,
so the layout fault is the one in the logic's layout flow. The whole CI run of commit 89f604c caught all four in 1189 s.
