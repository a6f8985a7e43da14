#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# trim_units.sh: types out the leaker and M8 unit rows of hutir_vref
# -----------------------------------------------------------------------------
# The argument picks the rows: trim (the 31 trim units), m9 (M9's 40 units),
# dummy (the 10 dummies of the leaker array), m8 (M8's 42 units) or m6 (M6's
# 10 strips). Every leaker unit is the same device, so the trim tracks M9
# across corners. Units drawn in pairs share their source, so their as and ps
# are half a single unit's. The source is on vw with the body, so the unit's
# current does not depend on it.

set -euo pipefail

single="sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
paired="sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28"
m8unit="sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58"
m6strip="sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48"

case "${1:-}" in
  trim)
    for bit in 4 3 2 1 0; do
      leaker=$paired
      if ((bit < 2)); then leaker=$single; fi
      for ((unit = 0; unit < (1 << bit); unit++)); do
        printf "xU%d_%-2d d%d vw vw vw %s\n" "$bit" "$unit" "$bit" "$leaker"
      done
    done
    ;;
  m9)
    for ((unit = 0; unit < 40; unit++)); do
      printf "xM9_%-2d vq vw vw vw %s\n" "$unit" "$paired"
    done
    ;;
  dummy)
    for ((unit = 0; unit < 10; unit++)); do
      leaker=$single
      if ((unit >= 6)); then leaker=$paired; fi
      printf "xMD_%-2d vw vw vw vw %s\n" "$unit" "$leaker"
    done
    ;;
  m8)
    for ((unit = 0; unit < 42; unit++)); do
      printf "xM8_%-2d vw vw vy vy %s\n" "$unit" "$m8unit"
    done
    ;;
  m6)
    for ((strip = 0; strip < 10; strip++)); do
      printf "xM6_%-2d vy vx vss vss %s\n" "$strip" "$m6strip"
    done
    ;;
  *)
    echo "usage: trim_units.sh trim|m9|dummy|m8|m6" >&2
    exit 1
    ;;
esac
