#!/bin/bash
# Writes core_tt.txt and core_mismatch_tt.txt from the core benches at tt into OUT
# (tests/cases/analysis when not given)
set -euo pipefail

cd "$(git rev-parse --show-toplevel)"

config=signoff/biasgen.toml
runs=build/signoff
out=${1:-tests/cases/analysis}
mkdir -p "$out"

commit=$(git describe --always --dirty --abbrev=7)

# names that a deck prints, from its echo and meas lines
figures() {
  sed -n -e 's/^echo "\([a-z0-9_]*\) = .*/\1/p' \
         -e 's/^meas [a-z]* \([a-z0-9_]*\) .*/\1/p' "$1"
}

# name = number lines of a run log
printed() {
  awk '$2 == "=" && NF == 3 && $1 ~ /^[a-z][a-z0-9_]*$/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
    print $1 " = " $3
  }' "$1"
}

# every name of the deck exactly once in a list of figures
complete() {
  local list=$1 deck=$2 names name
  names=$(figures "$deck")
  if [ -z "$names" ] || [ ! -s "$list" ]; then
    echo "run_core: no figure from $deck" >&2
    return 1
  fi
  for name in $names; do
    if [ "$(grep -c "^$name = " "$list")" -ne 1 ]; then
      echo "run_core: $name missing from $list" >&2
      return 1
    fi
  done
}

temp=$(mktemp -d)
trap 'rm -rf "$temp"' EXIT

# generator core at tt
command="signoff sim $config core --corner tt"
$command
printed "$runs/biasgen.sim.core/spec/core/tt/run.log" > "$temp/core"
complete "$temp/core" benches/core.sp
{
  echo "# $command, at commit $commit"
  cat "$temp/core"
} > "$temp/core_tt.txt"

# mirror ratios over 50 samples at tt
# The samples run two at a time to keep to two cores.
command="signoff sim $config core_mismatch --corner tt --samples 50 -j 2"
$command
samples=0
for run in "$runs"/biasgen.sim.core_mismatch/spec/core_mismatch/tt_sample_*; do
  seed=$(sed -n 's/^\.option seed=\([0-9]*\).*/\1/p' "$run/run.sp")
  printed "$run/run.log" > "$temp/sample"
  complete "$temp/sample" benches/core_mismatch.sp
  sed "s/^/$seed /" "$temp/sample" >> "$temp/mismatch"
  samples=$((samples + 1))
done
if [ "$samples" -ne 50 ]; then
  echo "run_core: $samples mismatch samples, not 50" >&2
  exit 1
fi

{
  echo "# $command, at commit $commit"
  for name in $(figures benches/core_mismatch.sp); do
    awk -v name="$name" '$2 == name { print $1, $2, $3, $4 }' "$temp/mismatch" \
      | sort -n -k1,1 | cut -d' ' -f2-
  done
  for name in $(figures benches/core_mismatch.sp); do
    awk -v name="$name" -v sigma="${name%_pct}_sigma_pct" '$2 == name {
      value[++n] = $4; sum += $4
    }
    END {
      mean = sum / n
      for (i = 1; i <= n; i++) squares += (value[i] - mean) ^ 2
      printf "%s = %.6g\n", sigma, sqrt(squares / (n - 1))
    }' "$temp/mismatch"
  done
} > "$temp/core_mismatch_tt.txt"

mv "$temp/core_tt.txt" "$temp/core_mismatch_tt.txt" "$out/"
