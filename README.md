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

The SCM, the mirror, the 4T reference with the trim's units, the rail, the
start-up and the trim's switches are drawn as leaf cells (doc/layout.rst). The output copy M10 sits in the mirror's column
beside M4.

## Results

The figures below come from `signoff run signoff/hutir.toml` on the
revision before the rail, the start-up and the trim were drawn, which runs
each bench at each corner. hutir_scm and hutir_mirror were simulated
from the extraction of their layout, the 4T reference, trim, rail and
start-up from their schematics, and the deep n-well's junctions sit in
every netlist at 1.5 times their estimated area. Figures marked S+E
come from these transistor netlists, and those marked M from the model
bench of the same run. The corners are tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, 0 C) and fast_hot (ff, 1.98 V, 70 C), and the worst corner is
named. The datasheet (doc/datasheet.rst) gives every corner.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| I_OUT at typical, code 16 | 4.75 to 5.25 nA | 5.03 nA | tt | S+E | met |
| I_OUT at each corner, code 16 | 2.5 to 10 nA | 4.26 nA | slow_cold | S+E | met |
| TC after trim, 0 to 70 C | at most 300 ppm/C | 70.8 ppm/C (code 16) | slow_cold | S+E | met |
| I_REF at 27 C after trim | 3.75 to 6.25 nA | 5.84 nA | fast_hot | S+E | met |
| Line sensitivity, 1.62 to 1.98 V | at most 3 %/V | 0.21 %/V | tt | S+E | met |
| Supply ripple, 10 Hz to 10 kHz | at most 30 %/V | 13.8 %/V | fast_hot | S+E | met |
| Mismatch sigma/mu, 50 samples | at most 4 % | 2.85 % | tt | S+E | met |
| Start-up to 99 %, 0 and 70 C | at most 5 ms | 3.72 ms | slow_cold, 0 C | S+E | met |
| Supply power | at most 130 nW | 64.1 nW | tt | S+E | met |
| Least loop phase margin | at least 45 deg | 54.4 deg | fast_hot | S+E | met |
| Model against transistors | at most 3 % | 0.36 % | slow_cold | M against S+E | met |
| TC after trim at typical (stretch) | at most 150 ppm/C | 62.9 ppm/C (code 15) | tt | S+E | met |
| Start-up at typical (stretch) | at most 1 ms | 1.50 ms | tt | S+E | missed |

The run also holds three rows of the design: a code step from 16 to 15 and
back settles within 1 % after 3.85 ms at worst (slow_cold, at most 5 ms)
and leaves I_OUT within 0.03 % of its level, and the project's junction
models agree with the kit's diodes at every corner. The trim search picked
code 15 at tt and 16 at slow_cold and fast_hot, and the startup, line,
ripple, stability and model benches ran at those codes. The model picks the
same codes, its end-to-end error e(70 C) - e(0 C) is -0.04 to -0.08 %, and
its output noise estimate from .noise at 27 C is 0.35 to 0.58 pA/sqrt(Hz) at
10 Hz. The rail's positive loop peaks at a gain of 0.84 at slow_cold, above
the 0.5 that the architecture allows, and stands on the pending list with
its attempts (design note on the rail loop gain). The code step's peak is
192.9 % at slow_cold (design note on the code step). The drawn cells each
pass DRC, LVS and their own row in `signoff run signoff/hutir_scm.toml`
and `signoff run signoff/hutir_mirror.toml`. `signoff run
signoff/hutir.toml` took 5 min 21 s on 8 cores.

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
`make sim` then draws the layout of the SCM, the mirror and the 4T (`make
layout`, GDS in build/gds and the 4T's own extraction in build/own), runs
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
