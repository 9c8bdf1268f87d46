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
| refbuf | VDD VSS IN REF REFCLK | inverter chain from the 50 Ω reference input |
| injmux | VDD VSS FB REF SEL SELB VBN VBP OUT | ring stage 1, starved inverting 2:1 multiplexer |
| csinv | VDD VSS IN OUT VBN VBP | ring stages 2 to 5, inverter starved top and bottom |
| biasgen | VDD VSS VCTRL B0 B1 B2 B3 VBN VBP | band DAC plus VCTRL transconductance, mirrored to VBN and VBP |
| selpd | VDD VSS REF FB SEL UP UPB DN DNB ERR | tri-state detector armed by SEL, with lock-window flag ERR |
| cpump | VDD VSS UP UPB DN DNB TRIM0 TRIM1 CPEN PRESET VCTRL | current-steering pump onto C1 |
| tspc23 | VDD VSS CKI MODI P CKO MODO | TSPC divide-by-2/3 cell with NIMP modulus gating |
| retime | VDD VSS CK D WIN INJEN VBN VBP SEL SELB | picks the injection cycle and shapes the select window |
| outbuf | VDD VSS IN OUT | tapered inverter chain into the 100 fF line |

Leaf cells are xschem schematics in `xschem/`, netlisted by `make`. The levels above are
hand-written SPICE in `spice/`: `ring.spice`, `divider.spice` and the top `brimdll.spice`, whose
ports are `VDD VSS REFIN CLKOUT REFCLK DIVCLK ERR NSEL0 NSEL1 B0 B1 B2 B3 TRIM0 TRIM1 INJEN CPEN
PRESET`.

## Results

RESULTS_TABLE

## Using the project

The project needs the machine's ngspice 45, xschem, the ASAP7 kit under `PDK_ROOT`, Python 3.11
with numpy (matplotlib for plots), and `signoff`, the sign-off command. Only the last line of a
sign-off run, `SIGNOFF PASS`, is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`, which says why for each row.

```
make lock     # the lock bench at the typical corner, and doc/lock_tt.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`make tuning` and `make divider` run those benches at one corner (`CORNER=ss` picks another).
