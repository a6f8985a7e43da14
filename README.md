# HUTIR

HUTIR is a 5 nA current reference for the always-on domain of a SKY130
microcontroller, trimmed in temperature coefficient by a 5-bit code. It
biases the RTC oscillator and the brown-out monitor from the 1.8 V rail
(1.62 to 1.98 V, 0 to 70 C). A self-cascode MOSFET (SCM) converts the
voltage V_X into the current. V_X is the output of a four-transistor
ultra-low-power reference (4T), whose M7 is forward body-biased in an
isolated p-well by the 2T pair M8 and M9, buffered onto the SCM by the
source follower M5. A 1:3 pMOS mirror closes the loop, a pfet mirror
delivers the current, a quiet rail vq feeds the picoampere leakers, and a
leakage-seeded injector starts the loop. The design follows M. Lefebvre and
D. Bol, "A 2.5-nA Area-Efficient Temperature-Independent 176-/82-ppm/C
CMOS-Only Current Reference in 0.11-um Bulk and 22-nm FD-SOI", IEEE Journal
of Solid-State Circuits, 2024, Section II.

```
  vdd ──┬──────────────────────┬───────────────────────┬──────────────────
        │                      │                       │
  ┌─────┴──────┐        ┌──────┴─────────┐      ┌──────┴───────┐
  │ hutir_rail │        │  hutir_mirror  │      │ hutir_output │
  │ pfet copy, ├─vq─┐   │ M4 (1)  M3 (3) ├─vp───┤ pfet copy    ├──► iout
  │ stack, lvt │    │   │ M5 buffer      │      └──────────────┘
  │ follower   │    │   └──┬───┬──────┬──┘
  └─────┬──────┘    │      │   │      │vg
        vb          │      │   │vy    │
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

## Results

The figures below come from one `signoff run signoff/hutir.toml` on the
schematic netlists (no layout exists yet), at the typical corner tt (1.8 V,
27 C), slow_cold (ss, 1.62 V, 0 C) and fast_hot (ff, 1.98 V, 70 C), with the
worst corner named. Rows marked open stand on the pending list
`signoff/pending` with their reasons.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| I_OUT at typical, code 16 | 4.75 to 5.25 nA | 5.12 nA | tt | met |
| I_OUT at each corner, code 16 | 2.5 to 10 nA | 4.27 nA | slow_cold | met |
| TC after trim, 0 to 70 C | at most 300 ppm/C | 661 ppm/C (code 31) | slow_cold | open |
| I_REF at 27 C after trim | 3.75 to 6.25 nA | 5.52 nA | tt | met |
| Line sensitivity, 1.62 to 1.98 V | at most 3 %/V | 1.85 %/V | slow_cold | met |
| Supply ripple, 10 Hz to 10 kHz | at most 30 %/V | 30.5 %/V | slow_cold | open |
| Mismatch sigma/mu, 50 samples | at most 4 % | 3.3 % | tt | met |
| Start-up to 99 %, 0 and 70 C | at most 5 ms | 131 ms | slow_cold, 0 C | open |
| Supply power | at most 130 nW | 55.5 nW | tt | met |
| Least loop phase margin | at least 45 deg | 84 deg | fast_hot | met |
| Model against transistors | at most 3 % | not built | | open |
| TC after trim at typical (stretch) | at most 150 ppm/C | 76 ppm/C (code 25) | tt | met |
| Start-up at typical (stretch) | at most 1 ms | 3.5 ms | tt | missed |

The trim search picked code 25 at tt, 31 at slow_cold and 5 at fast_hot.
Start-up takes 46 ms at tt and 0 C and 14 ms at fast_hot and 0 C, against
1.2 ms and 0.7 ms at 70 C. The reported benches at tt (`make sim`,
schematic) give an output current noise of 0.78 pA/sqrt(Hz) at 10 Hz and
0.50 pA/sqrt(Hz) at 1 kHz, an estimate from .noise, and a peak I_OUT
excursion of 24 % with 5.2 ms of recovery for a code step from 16 to 15 and
back. The whole sign-off run takes about 90 s on 8 cores.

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
`make sim` then runs each bench at the typical corner through `signoff sim`
and prints the rows, and `make test` runs the pytest cases. `make signoff`
runs the whole sign-off of every configuration, as CI does.

## Required tools

- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130A,
  `libs.tech/combined` models).
- Python 3.11 with numpy, scipy, matplotlib and pytest.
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
| benches/ | ngspice testbenches, one a row group |
| hutir/ | measurement code, bench post-processing, trim search, ACM sizing |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
