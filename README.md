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
  └────────────┘  └──────┬───────┘   vx    │ M1 bottom │
  ┌────────────┐         │vw               └───────────┘
  │ hutir_trim ├─────────┘
  │ 31 units   │◄── tc4 … tc0
  └────────────┘
  vss ────────────────────────────────────────────────────────────────────
```

The SCM and the mirror are drawn as matched leaf cells (doc/layout.rst).
The output copy M10 sits in the mirror's column beside M4.

## Results

The figures below come from `signoff run signoff/hutir.toml` on this
revision, which runs each bench at each corner. hutir_scm and hutir_mirror
are simulated from the extraction of their layout, the 4T reference, trim,
rail and start-up from their schematics. The corners are tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 70 C), and the worst
corner is named. Rows marked open stand on the pending list
`signoff/pending` with their reasons.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| I_OUT at typical, code 16 | 4.75 to 5.25 nA | 5.10 nA | tt | met |
| I_OUT at each corner, code 16 | 2.5 to 10 nA | 4.33 nA | slow_cold | met |
| TC after trim, 0 to 70 C | at most 300 ppm/C | 54.8 ppm/C (code 17) | tt | met |
| I_REF at 27 C after trim | 3.75 to 6.25 nA | 6.09 nA | fast_hot | met |
| Line sensitivity, 1.62 to 1.98 V | at most 3 %/V | 0.22 %/V | tt | met |
| Supply ripple, 10 Hz to 10 kHz | at most 30 %/V | 13.1 %/V | tt | met |
| Mismatch sigma/mu, 50 samples | at most 4 % | 3.17 % | tt | met |
| Start-up to 99 %, 0 and 70 C | at most 5 ms | 2.45 ms | slow_cold, 0 C | met |
| Supply power | at most 130 nW | 64.9 nW | tt | met |
| Least loop phase margin | at least 45 deg | 56.8 deg | tt | met |
| Model against transistors | at most 3 % | not built | | open |
| TC after trim at typical (stretch) | at most 150 ppm/C | 54.8 ppm/C (code 17) | tt | met |
| Start-up at typical (stretch) | at most 1 ms | 0.80 ms | tt | met |

The trim search picked code 17 at tt and 18 at slow_cold and fast_hot, and
the startup, line, ripple and stability benches ran at those codes. Start-up
takes 1.58 ms at tt and 0.91 ms at fast_hot at 0 C, and 0.22 to 0.60 ms at
70 C. The deep n-well's diodes are not in the simulated netlist (design note
on deep n-well diodes); a private copy with them at their estimated area
gave a start-up of 3.8 ms at slow_cold 0 C and left the vy loop 46.5 deg of
phase margin there, 43.1 deg with 1.5 times the area, so both items stand on
the pending list. The noise bench at tt gives an output current noise of
0.45 pA/sqrt(Hz) at 10 Hz and 0.49 pA/sqrt(Hz) at 1 kHz, an estimate from
.noise. A code step from 16 to 15 and back moves I_OUT by 92 % at its peak
at tt and 241 % at slow_cold, within the first microsecond, and I_OUT is
back within 1 % after 0.72 and 2.5 ms (trim_step bench). The drawn cells
each pass DRC, LVS and their own row in `signoff run signoff/hutir_scm.toml`
and `signoff run signoff/hutir_mirror.toml`.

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
`make sim` then draws the layout of the SCM and the mirror (`make layout`,
GDS in build/gds), runs each bench at the typical corner through `signoff
sim` and prints the rows, and `make test` runs the pytest cases. `make
signoff` runs the whole sign-off of every configuration, as CI does, and
`make crossings` runs the shortest benches at the crossings of the specified
ranges, outside CI (doc/crossings.rst).

## Required tools

- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130A,
  `libs.tech/combined` models).
- Python 3.11 with numpy, scipy, matplotlib, pytest and the klayout module
  (`$PYTHON_EXE` is used for the layout script where it is set).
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
| layout/ | klayout.db script of the drawn SCM and mirror |
| benches/ | ngspice testbenches, one a row group, and the shared settle block |
| hutir/ | measurement code, bench post-processing, trim search, ACM sizing |
| tests/ | pytest cases, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, drawn core, crossing record, design notes and layout pictures |
