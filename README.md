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
| injmux | VDD VSS FB REF SEL SELB VBN VBP OUT | ring stage 1, starved inverting 2:1 multiplexer with its select devices next to OUT |
| csinv | VDD VSS IN OUT VBN VBP | ring stages 2 to 5, inverter starved top and bottom |
| biasgen | VDD VSS VCTRL B0 B1 B2 B3 VBN VBP | band DAC plus VCTRL transconductance, mirrored to VBN and VBP, which are held by capacitors |
| selpd | VDD VSS REF FB SEL UP UPB DN DNB ERR | tri-state detector armed by SEL, with lock-window flag ERR |
| cpump | VDD VSS UP UPB DN DNB TRIM0 TRIM1 CPEN PRESET VBN VBP VCTRL | current-steering pump onto C1, its current mirrored from the ring's bias |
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
watchdog and crossings.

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
| 2 | TRIM | 5:4 | 1 | pump trim, 25 % steps of the pump current, 1 nominal |
| 3 | STATUS | 0 | 0 | LOCK |
| 3 | STATUS | 1 | 0 | LOL, sticky until a start is written |
| 3 | STATUS | 2 | 0 | FAIL: no band covers the reference, or no lock |
| 3 | STATUS | 3 | 0 | BUSY |
| 3 | STATUS | 4 | 0 | BADWR |

## Results

Every figure below comes from the schematic (ASAP7 transistors, ideal passives, estimated wire
loads), simulated in ngspice 45, and names the bench that made it. Limits are the
specification's. Rows that are not met yet, and every bench, cell and fault not built yet, are
listed with their reasons in `signoff/pending`.

| row (specification's limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| lowest frequency, band 0 at VCTRL 0.20 V (at most 3.2 GHz) | 2.09 GHz | 1.91 GHz | 2.33 GHz | tuning |
| highest frequency, band 15 at VCTRL 0.50 V (at least 4.8 GHz) | 7.00 GHz | 5.79 GHz | 8.21 GHz | tuning |
| least overlap of adjacent bands (at least 20 %) | 58.2 % | 60.7 % | 55.4 % | tuning |
| ratios 16 to 19 miscounted at 6 GHz (none) | 0 | 0 | 0 | divider |
| highest input that still counts (7.2 GHz planned at ss) | 12 GHz | 8 GHz | 12 GHz | divider |
| lock residual over the last 32 reference cycles (at most 3 ps) | 1.58 ps | not settled | run stops | lock |
| reference spur after settling (at most -35 dBc) | -28.0 dBc | not settled | run stops | lock |
| power in lock at 4.0 GHz, 100 fF load included (at most 6 mW, stretch 4 mW) | 0.69 mW | | | lock |
| settling into 3 ps from the preset start (stretch) | 192 ns | | | lock |

The lock bench at tt started from band 5 with VCTRL 30 mV (a tenth of the 0.20 to 0.50 V fine
range) below the 0.318 V that its own tuning run found for 4.0 GHz, and with the reference 100 ps
ahead of the first window, an error of 123 ps at the first window. Over the held cycles the select
window opened 30.5 ps before the edges and 92.3 ps after FB fell, and closed 97.3 ps after the
edges and 29.9 ps before FB fell again (each at least 15 ps). Two ring periods set the spur for now: the one
after each injected edge is 7.3 ps long and the one that ends where REF falls 8.8 ps short
(`doc/notes/spur-period-pattern.rst`). At ss the loop pulls in more slowly (loop gain near 0.04)
and reaches 3 ps only in the last 5 of the 90 reference cycles. At ff the tuning points stop
with a time step too small (`doc/notes/lock-bench-step.rst`). `doc/lock_tt.png` shows the
transient at tt.

![lock transient at tt](doc/lock_tt.png)

The figures were made by `signoff run signoff/brimdll.toml` on the schematic. Rows of the
model, compare, duty, offset, ripple, logic, firmware and flow benches are not built yet and
stand on the pending list.

Run time of the closed loop (DR9): ten reference cycles of the whole top take about 165 s of CPU
at tt with the 2 ps largest step (8 ns of the top took 33 s, 436 devices). The lock bench at tt
(tuning points, first-window run and 90 reference cycles) takes about 30 minutes alone and took
37 minutes in the whole sign-off run, where nine bench runs share eight cores. That is three
times the plan's 10 minutes and at the 30-minute bound above which the plan splits the run in two
(settling on a behavioural ring and divider, then ten cycles on transistors); the split needs the
fitted model and comes with it. The tuning bench takes about 4 minutes a corner and the divider
bench about 5.5.

## Using the project

The project needs the machine's ngspice 45, xschem, Icarus Verilog, Verilator, the ASAP7 kit
under `PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command, which the project uses as a
tool and does not contain. Only the last line of a sign-off run, `SIGNOFF PASS`, is signed off.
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
sets, and `make phase-noise` draws the noise budget at tt. `make lock` exits with an error while
a row of the lock bench is missed, and writes the plot all the same. `make lock-late` starts the
lock bench from the other side, with the ring fast and the reference after the window.
