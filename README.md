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

RESULTS_TABLE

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

`make sim` runs each bench at the typical corner through `signoff sim` and
prints the rows. `make test` installs nothing; `.ci/run` first installs the
Python packages of `requirements.txt` with pip.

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
