# HUTIR

HUTIR is a 5 nA current reference for the always-on domain of a SKY130
microcontroller, trimmed in temperature coefficient by a 5-bit code. It
biases the RTC oscillator and the brown-out monitor from the 1.8 V rail
(1.62 to 1.98 V, 0 to 70 C). A self-cascode MOSFET (SCM) converts the
voltage V_X into the current. V_X is the output of a four-transistor
ultra-low-power reference (4T), whose M7 is forward body-biased in an
isolated p-well by the 2T pair M8 and M9, buffered onto the SCM by the
source follower M5 and its cascode M5c. A 1:3 pMOS mirror closes the loop, a
pfet mirror delivers the current, a rail vq that follows vw feeds the
picoampere leakers, and a leakage-seeded injector starts the loop. The
design follows M. Lefebvre and D. Bol, "A 2.5-nA Area-Efficient
Temperature-Independent 176-/82-ppm/C CMOS-Only Current Reference in 0.11-um
Bulk and 22-nm FD-SOI", IEEE Journal of Solid-State Circuits, 2024, Section
II.

```
  vdd ──┬──────────────────────┬───────────────────────────────────────────
        │                      │
  ┌─────┴──────┐        ┌──────┴──────────────┐
  │ hutir_rail │        │    hutir_mirror     │
  │ followers  ├─vq─┐   │ M4 (1)  M3 (3)      │
  │ from vw,   │    │   │ M10 output copy (1) ├──► iout
  │ sink       │    │   │ M5 buffer, M5c      │
  └─────┬──────┘    │   └──┬───┬──────┬───────┘
        vw          │      │   │vy    │vg
  ┌─────┴──────┐  ┌─┴──────┴───┴─┐    │    ┌───────────┐
  │ hutir_     │  │  hutir_vref  │    │    │ hutir_scm │
  │ startup    ├vw┤ M6 M7 M8 M9  ├────┴────┤ M2 top    │
  └────────────┘  │ 31 trim units│   vx    │ M1 bottom │
                  └──────┬───────┘         └───────────┘
                         │d4 … d0, n4 … n0
                  ┌──────┴───────┐
                  │  hutir_trim  │◄── tc4 … tc0
                  │ switches     │
                  └──────────────┘
  vss ────────────────────────────────────────────────────────────────────
```

The whole reference is drawn by layout/draw.py: six leaf cells and the top
cell hutir that places them and joins them by typed routes (doc/layout.rst).

## Results

The figures below come from `signoff run signoff/hutir.toml` on this
revision, which ran each bench at each corner on the whole reference
simulated flat from the extraction of its drawn top level. The deep n-well's
junctions are capacitors at the drawn area and perimeter, at their tt, 27 C
value (design note on drawing the 4T). Figures marked E come from that
extracted netlist and those marked M from the model bench of the same run.
The signed-off netlist can hold the junctions only as fixed capacitors, so
the trim and start-up benches run a second time as the --wells benches of
the same run, with the junctions as diodes that follow the corner and leak.
Their figures are marked E+D. The corners are tt (1.8 V, 27 C), slow_cold
(ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 70 C), and the worst corner is
named. The datasheet (doc/datasheet.rst) gives every corner.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| I_OUT at typical, code 16 | 4.75 to 5.25 nA | 5.14 nA | tt | E | met |
| I_OUT at each corner, code 16 | 2.5 to 10 nA | 4.41 nA | slow_cold | E | met |
| TC after trim, 0 to 70 C | at most 300 ppm/C | 96.2 ppm/C (code 19) | slow_cold | E | met |
| I_REF at 27 C after trim | 3.75 to 6.25 nA | 5.97 nA | fast_hot | E | met |
| Line sensitivity, 1.62 to 1.98 V | at most 3 %/V | 0.18 %/V | slow_cold | E | met |
| Supply ripple, 10 Hz to 10 kHz | at most 30 %/V | 20.7 %/V | fast_hot | E | met |
| Mismatch sigma/mu, 50 samples | at most 4 % | 3.34 % | tt | E | met |
| Start-up to 99 %, 0 and 70 C | at most 5 ms | 5.16 ms, junctions as diodes | slow_cold, 0 C | E+D | missed, pending |
| Supply power | at most 130 nW | 65.3 nW | tt | E | met |
| Least loop phase margin | at least 45 deg | 53.7 deg | fast_hot | E | met |
| Model against transistors | at most 3 % | 0.34 % | slow_cold | M against E | met |
| TC after trim at typical (stretch) | at most 150 ppm/C | 84.5 ppm/C (code 17) | tt | E | met |
| Start-up at typical (stretch) | at most 1 ms | 1.50 ms | tt | E | missed |

The run also holds rows of the design. A code step from 16 to 15 and back is
back within 1 % after 5.008 ms at slow_cold, 8 us over its 5 ms, and stands
on the pending list after three recorded attempts (design note on the code
step clamp); I_OUT returns within 0.01 % of its level. With the junctions as
diodes (E+D) the trimmed TC is 79.7 ppm/C at worst. The trim search picked
code 17 at tt and fast_hot and 19 at slow_cold. The model picks the same
code at tt and fast_hot and 18 at slow_cold, and its error e(70 C) - e(0 C)
is -0.05 to 0.12 %. The rail's positive loop peaks at a gain of 0.83 at
slow_cold, above the 0.5 that the architecture allows, on the pending list
with its attempts. The three planted faults of the layout are caught: a MIM
on vw on startup_time, M7's sources drawn deep on tc_trimmed, and a trim
unit on the wrong bit by LVS of hutir_vref. `signoff run signoff/hutir.toml`
took 16 min 30 s on 8 cores.

## Status

Each block is a hand-written subcircuit in spice/, drawn by layout/draw.py
and signed off by its own configuration, which runs Magic's and KLayout's
DRC, netgen LVS, the extraction and one row of that block in the whole
reference at the three corners. The table below gives the state of each
block on this revision and the run that shows it.

| Block | Schematic | Simulated at corners | Drawn | DRC | LVS | Extracted and re-simulated | Run |
|---|---|---|---|---|---|---|---|
| hutir_scm | yes | yes | yes | pass | match | S_IREF row met | `signoff run signoff/hutir_scm.toml` |
| hutir_mirror | yes | yes | yes | pass | match | mirror line row met | `signoff run signoff/hutir_mirror.toml` |
| hutir_vref | yes | yes | yes | pass | match | trim LSB row met, own extraction | `signoff run signoff/hutir_vref.toml` |
| hutir_trim | yes | yes | yes | pass | match | code step row met | `signoff run signoff/hutir_trim.toml` |
| hutir_rail | yes | yes | yes | pass | match | headroom row met | `signoff run signoff/hutir_rail.toml` |
| hutir_startup | yes | yes | yes | pass | match | start-up met at five of six points, slow_cold 0 C open | `signoff run signoff/hutir_startup.toml` |
| hutir (top) | yes | yes | yes | pass | match | I_OUT row met, own extraction | `signoff run signoff/hutir_top.toml` |
| whole reference | | | | | | every row above, three open | `signoff run signoff/hutir.toml` |

## Area

Area is reported, not bound. The table below gives each drawn cell's
outline (`make layout`).

| Cell | Outline | Area |
|---|---|---|
| hutir_scm | 33.05 x 35.65 um | 1178 um2 |
| hutir_mirror | 27.66 x 67.39 um | 1864 um2 |
| hutir_vref | 63.83 x 33.78 um | 2156 um2 |
| hutir_trim | 73.36 x 16.89 um | 1239 um2 |
| hutir_rail | 93.43 x 34.37 um | 3211 um2 |
| hutir_startup | 39.00 x 22.85 um | 891 um2 |
| hutir, top level with rings | 240.91 x 110.16 um | 26537 um2 |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with switching logic |
| vss | ground | substrate and return |
| iout | output | sources I_REF into the next stage, compliance 0 to vdd - 0.6 V |
| tc4 to tc0 | input | TC trim code, binary, default 16 (10000) |

## Set-up

Two commands set up and run everything on a machine with the tools below.

```
make sim     # typical-corner benches and their table
make test    # unit tests of the measurement code and the ACM equations
```

Both first install the Python packages of `requirements.txt` with pip.
`make sim` then draws every cell and the top level (`make layout`, GDS in
build/gds, and the own extractions of the 4T and the top level in
build/own), runs
each bench at the typical corner through `signoff sim` and prints the rows,
and `make test` draws the layout too and runs the pytest cases. `make
signoff` runs the whole sign-off of every configuration, as CI does,
`make crossings` runs the shortest benches at the crossings of the specified
ranges, outside CI (doc/crossings.rst), and `make plots` makes the
datasheet's curves in doc/plots from named runs.

## Required tools

- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130A,
  `libs.tech/combined` models).
- Python 3.11 with numpy, scipy, matplotlib, pytest and the klayout module
  (`$PYTHON_EXE` is used for the layout script where it is set). Raw files
  are read by the project's own reader, hutir/rawfile.py, because the
  spicelib package failed its cases (design note on the raw file reader).
- Magic, netgen and KLayout, which signoff runs for DRC, LVS and extraction.
- `signoff`, the project's sign-off command. `signoff run
  signoff/hutir.toml` runs every bench at the typical, slow and fast corners
  and judges each row of the specification. Only a last line of
  `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means
  that every failing item is on the pending list `signoff/pending`, which
  CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level hutir.spice |
| layout/ | klayout.db script of the drawn leaves and the top level, and the configuration of Magic's extraction |
| benches/ | ngspice testbenches, one a row group, and the shared settle block |
| hutir/ | measurement code, bench post-processing, trim search, ACM sizing |
| tests/ | pytest cases, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review table, drawn core, crossing record, design notes and layout pictures |
