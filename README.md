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
loads), simulated in ngspice 45, or from the real-number model fitted to it, and names the bench
and the run that made it (run folders under `build/`, not committed). The sign-off run in CI
makes every bench figure again. Limits are the specification's. Rows that are
not met yet, and every bench, cell and fault not built yet, are listed with their reasons in
`signoff/pending`. The random jitter is an estimate from simulated sensitivities and device noise.

| row (specification's limit) | tt | ss | ff | margin at the worst corner | 2x wires, worst corner | bench |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 at VCTRL 0.20 V (at most 3.2 GHz) | 2.110 GHz | 1.897 GHz | 2.293 GHz | 0.907 GHz, 28 % (ff) | 2.220 GHz (ff) | tuning |
| highest frequency, band 15 at VCTRL 0.50 V (at least 4.8 GHz) | 7.561 GHz | 6.287 GHz | 8.604 GHz | 1.487 GHz, 31 % (ss) | 5.914 GHz (ss) | tuning |
| least overlap of adjacent bands (at least 20 %) | 58.8 % | 63.1 % | 58.3 % | 38.3 points (ff) | 58.27 % (ff) | tuning |
| ratios 16 to 19 miscounted at 6 GHz (none) | 0 | 0 | 0 | highest input that counts 9 GHz at ss, 50 % over 6 GHz | 0 (ss) | divider |
| lock residual over the last 32 reference cycles (at most 3 ps) | 2.075 ps | 0.962 ps | 2.040 ps | 0.93 ps, 31 % (tt) | 0.814 ps (ss) | lock |
| reference spur after settling (at most -35 dBc) | -37.96 dBc | -40.53 dBc | -38.26 dBc | 2.96 dB (tt) | -40.42 dBc (ss) | lock |
| least select-window margin against FB and REF over 3.2, 4.0 and 4.8 GHz (each of four at least 15 ps) | 33.04 ps | 20.52 ps | not run | 5.52 ps, 37 % (ss) | 20.30 ps (ss) | selwindow |
| period just after injection against the median period (at most 1 ps, design review) | **1.237 ps** | **2.567 ps** | **1.317 ps** | **missed at every corner** | **1.646 ps (ss)** | selwindow |
| mux skew, REF to OUT against FB to OUT at 4.0 GHz (at most 0.5 ps, design review) | 0.068 ps | 0.203 ps | 0.211 ps | 0.289 ps (ff) | 0.247 ps (ss) | offset |
| lock window W, early and late over 3.2 to 4.8 GHz (25 to 50 ps, design review) | 35.5 ps | 36.5 to 37.5 ps | 32.5 to 33.5 ps | 7.5 ps over the floor (ff) | 44.5 to 45.5 ps (ss) | lockwindow |
| ERR with REF 150 ps late and 150 ps early (both 1) | 1, 1 | 1, 1 | 1, 1 | | | lockwindow |
| spur from the static offset of detector, pump and mux, worst of 32 mismatch seeds (stretch, at most -35 dBc) | **-29.57 dBc** | **-29.60 dBc** | **-28.63 dBc** | **missed, 6.4 dB over (ff)** | **-28.88 dBc (ss)** | offset |
| peak period jitter from 20 mV of 10 MHz supply ripple (stretch, at most 5 ps) | **no figure: CLKOUT drops an edge** | **91.08 ps** | **no figure: CLKOUT drops an edge** | **missed at every corner** | **101.6 ps (ff)** | ripple |
| power in lock at 4.0 GHz, 100 fF load included (at most 6 mW at tt; stretch 4 mW) | 0.718 mW | 0.637 mW | 0.865 mW | 5.28 mW, 88 % (tt) | 0.668 mW (ss) | lock |
| settling into 3 ps from the start (stretch, no limit) | 92 ns | 136 ns | 56 ns | | 120 ns (ss) | lock |
| duty at 4.8 GHz over 30 mismatch seeds (45 to 55 %) | 48.68 to 51.26 % | 48.14 to 50.38 % | 48.88 to 51.69 % | 3.14 points of 5 (ss) | 48.03 % (ss) | duty |
| random jitter, 100 kHz to 125 MHz (at most 4 ps rms, estimate) | 1.939 ps | 1.825 ps | 1.961 ps | 2.04 ps, 51 % (ff) | not run | model |
| lock from reset over the frequency plan, from an empty C1 and from the supply (at most 3 us) | 2.415 us | 2.435 us | 2.385 us | 0.565 us, 19 % (ss) | not run | model |
| integral bandwidth over bands, N, reference and accepted TRIM codes (at most 10 MHz) | 4.655 MHz | 3.331 MHz | 9.297 MHz | 0.703 MHz, 7 % (ff) | not run | model |
| model against transistors on a 20 ps step (at most 20 %) | 7.21 % | 14.38 % | 3.85 % | 5.62 points (ss) | not run on the merged circuits | compare |
| logic bench failures (none), cases, in Icarus and Verilator over every parameter set | 0 of 360 cases, 2 listed misses | | | | not wire-dependent | logic |
| output bits unknown after reset (none) | 0 | | | | not wire-dependent | logic |
| bring-up code failures (none) and cases (at least 5), C through Verilator against the logic and the model, every parameter set | 0 of 36 cases | | | | not wire-dependent | firmware |
| router violations in the logic's layout (none) | 0 | | | | not wire-dependent | flow |
| worst setup slack of the logic, slow and fast Liberty, 5 % derate (at least 0) | 0.994 ns (slow) | | | 0.994 ns | not wire-dependent | flow |
| worst hold slack of the logic, slow and fast Liberty, 5 % derate (at least 0) | 0.019 ns (fast) | | | 0.019 ns | not wire-dependent | flow |

Every figure of this table comes from development runs of one bench at one corner on the
merged circuits (the divider sized for doubled wires, the always-driven mux, the matched lock
window and the switched preset), schematic, except where the table says model, and no whole CI
run has yet made them together. The runs: tuning mux-tuning-tt, -ss, -ff and, at 2x,
integ-tuning-ss-2x and -ff-2x; divider div-tt-1x, div-ss-1x, div-ff-1x and div-ss-2x; lock
integ-lock-tt, integ-lock-ss, slip-lock-ff and slip-lock-ss-2x (the last two with the counter slip counted); selwindow integ-selwin-tt, mux-selwin-ss (on the mux's
branch, before the matched window) and selwindow-ss-2x (on the divider's branch); offset mux-offset-tt, -ss, -ff
and -ss-2x; lockwindow lw-tt, lw-ss, lw-ff and lw-ss-w2; duty mux-duty-ss, mux-duty-ff and
integ-duty-ss-2x; the model rows fit-tt, fit-ss and fit-ff (the runs that made the committed
parameter sets, model, the random jitter an estimate from simulated sensitivities and device
noise); logic integ-logic, where the only two failures were the persistent-error case at ss in
both simulators, since made listed misses of the bench (logic-persist-ss on the pending list;
the bench with its listed misses has run only in CI); firmware integ-firmware; flow flow-lol8.
The ripple row at ss from development run base-ripple-ss and the compare row at tt from
development run base2-compare-tt; the ripple bench at tt on the merged circuits (run main-ripple-tt), and at ff in the whole CI run of commit 496f717, refuses
its runs because CLKOUT drops an edge under the ripple (`doc/notes/ripple-supply.rst`); the compare row at ss and ff comes from the whole CI run of commit 496f717 in a clean
clone (sign-off run folders spec/compare/ss and spec/compare/ff), where it read 7.21, 14.38 and
3.85 % at tt, ss and ff. Rows marked "not run" were not run on the merged circuits in a development
run; CI makes every one. The ff lock figures, the ff stretch and the tt duty come from the
whole CI run of commit 93846a5 in a clean clone, stopped before its end (sign-off run folders
spec/lock/ff, spec/selwindow/ff, spec/duty/tt); in that run the selwindow stretch read 0.937,
1.911 and 1.317 ps at tt, ss and ff. The 2x figures of rows not named above come from the doubled-wire
study of commit 008fad3 and are in `doc/wire_loads.rst`.

The lock bench tunes its own band and VCTRL for 4.0 GHz, starts the ring slow with VCTRL 15 mV
(5 % of the 0.20 to 0.50 V fine range) below the tuned value, and places the first reference edge
100 ps before the first select window opens. The loop gain read from the settling is 0.097 at tt,
0.055 at ss and 0.188 at ff (before the C1 change at tt and ff). Of the 16 periods after each
injected edge none deviates from their mean by more than 0.6 ps at tt and 1.0 ps at ff, while at
ss the first is 2.7 ps short, over the plan's 1 ps budget though the spur is met
(`doc/notes/lock-corners.rst`). From the late side (`make lock-late`, ring fast, reference after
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

Each bench's time at each corner in the whole CI run on a clean clone of commit 496f717 (8 cores,
the benches of the spec group side by side, first file to last file of each run folder; the
spec group took 4985 s). These are wall times on a loaded machine, where up to 18 ngspice
processes shared the 8 cores, so a reference cycle of the top cost 39.6 s at tt and ss and
62.7 s at ff (the lock bench's cycle_seconds). The flow bench printed its own CPU time in an
earlier run, 8.5 minutes on three threads. The sign-off's log gives no CPU time for the other
benches.

| bench | tt | ss | ff |
|---|---|---|---|
| tuning | 7.8 min | 6.8 min | 8.4 min |
| divider | 8.7 min | 8.7 min | 9.4 min |
| lock | 47.0 min | 57.1 min | 60.0 min |
| duty | 10.8 min | 10.4 min | 13.2 min |
| model | 29.4 min | 27.6 min | 39.3 min |
| compare | 22.9 min | 20.2 min | 36.0 min |
| offset | 10.2 min | 9.7 min | 17.9 min |
| selwindow | 11.7 min | 10.8 min | 12.8 min |
| lockwindow | 5.6 min | 5.6 min | 4.1 min |
| ripple | 18.5 min | 16.5 min | 37.4 min |
| logic (no corners) | 10.2 min | | |
| firmware (no corners) | 1.2 min | | |
| flow (no corners) | 9.3 min | | |

CPU time of one bench at one corner, measured with `/usr/bin/time` (user time) on runs made alone
or beside a few others. The benches marked "not measured" have no CPU figure for the committed
design yet, because the sign-off's log gives none and they were not run alone:

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| model | 15.4 min | 14.8 min | 19.5 min | fit-tt, fit-ss, fit-ff (the merged circuits; user and system time, three side by side) |
| logic (no corners) | 4.2 min | | | integ-logic (the merged circuits' sets) |
| firmware (no corners) | 1.0 min | | | integ-firmware |
| flow (no corners) | 8.5 min | | | whole CI run of commit 2ae71cd, printed by the bench |
| lock | 19.3 min | 22.5 min | 28.3 min | integ-lock-tt, integ-lock-ss, slip-lock-ff (the merged circuits; ff the bench's printed run time, mostly one ngspice) |
| divider | 6.3 min | 6.0 min | 6.7 min | div-tt-1x, div-ss-1x, div-ff-1x (the divider sized for doubled wires) |
| selwindow | 11.9 min | 10.3 min | not measured | integ-selwin-tt (the merged circuits), selwindow-ss-1x (the mended divider) |
| tuning | 2.8 min | 2.7 min | 3.1 min | mux-tuning-tt, -ss, -ff (the always-driven mux) |
| duty | not measured | 4.7 min | 5.0 min | mux-duty-ss, mux-duty-ff |
| offset | 8.1 min | 7.7 min | 14.5 min | mux-offset-tt, -ss, -ff |
| lockwindow | 2.3 min | 2.4 min | 2.3 min | lw-tt, lw-ss, lw-ff |
| compare | 26.7 min | not measured | not measured | base2-compare-tt (the merged circuits; user and system time, its two top runs and fit side by side) |
| ripple | not measured | 17.9 min | not measured | base-ripple-ss (the merged circuits; user and system time, its two top runs side by side) |

The whole CI run of commit 2ae71cd used 539 CPU-minutes of user time in all, so the spec group is far over its 180
CPU-minutes and the faults over their 30; that stands on the pending list as ci-run-time.

The whole CI run of commit 496f717 took 7074 s (118 minutes), the faults 2070 s of it. The spec group took 4985 s in that run, 3792 s in that of commit 2ae71cd and
3520 s in that of commit 008fad3 before the flow and firmware benches. The lock bench misses its 25 minutes and the compare bench its 10 at
every corner (`doc/notes/lock-run-time.rst`); both stand on the pending list with the split that
is not built, and so does the whole run's time against the 30 minutes that CI aims at. A run of
commit ee8f725 with a `make -j3 datasheet` beside it lost the model and compare benches at ff to
their 30-minute time-outs (`doc/notes/ci-bench-timeouts.rst`).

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
`make -j8 wires` runs the doubled-wire study after `make test` and writes `doc/wire_loads.csv`
against the 1x figures of the sign-off run that `make test` leaves in `build/signoff/brimdll`; it
took 57 minutes in a clean clone of commit 008fad3 after its CI run, with runs of 4 to 38 minutes
each.

The sign-off run plants four faults in copies of the project, each a patch in `tests/faults/`
that says on its first lines that it is a deliberate test bug: the logic's watchdog synchronised
to REFCLK (the logic bench must fail), the pump's up mirror at 16 fins in place of 12 (the
integral bandwidth must fail, through the pump current that the model's fit measures), the tspc23 cell's first-stage modulus term wired to the next cell's modulus (the
divider bench must fail), and the logic's SDC without its clock-domain crossing bounds (the flow
bench's setup slack must fail). No analog block is drawn on ASAP7, so the layout fault is the
one in the logic's layout flow. The CI run of commit 2ae71cd caught all four in 1516 s; with the
crossings left unconstrained the flow bench printed a setup slack of -0.268 ns.
