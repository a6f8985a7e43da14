#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# trim_units.sh: types out the leaker unit rows of hutir_trim
# -----------------------------------------------------------------------------
for bit in 4 3 2 1 0; do
  for ((unit = 0; unit < (1 << bit); unit++)); do
    printf "xU%d_%-2d d%d vw vw vw sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58\n" "$bit" "$unit" "$bit"
  done
done
