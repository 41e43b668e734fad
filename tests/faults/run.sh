#!/usr/bin/env bash
# Planted faults. Each patch here is a deliberate test bug: it is applied to
# a copy of the project (never to the project itself), the copy is built, and
# the gate named below must fail on a value outside its tolerance: its report
# must hold a MISS line and must not say the gate could not run (a simulator
# or tool error is not a catch).
#
# Uses the main job's results (out/results, out/model.json, out/verdicts.json)
# and cache, copied or read, never written by a faulty build except in its own
# folders. The faults the held-out and corner gates judge run `validate` with
# the faulty copy first: the verdicts decide what is left out, so a fault
# that makes an entry miss leaves it out, and the gate must then report it as
# a MISS that is not on UNMET.md's list, naming the entry and its error.
set -u
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
OUT="${OUT:-$ROOT/out}"
CACHE="${CACHE:-$ROOT/cache}"
WORK="$(mktemp -d /tmp/irsmith-faults.XXXXXX)"
export CARGO_TARGET_DIR="$WORK/target"

# patch | commands before the gate (comma-separated) | gate | report text that must appear
LEFT="MISS left out (its verdict misses), not on UNMET.md:"
FAULTS=(
  "beta-negated.patch|fit,validate -j 2|corners|$LEFT nand2_1 arc B timing: worst error"
  "cache-key-drops-l.patch||cache|MISS"
  "power-swap.patch|validate -j 2|holdout|$LEFT nand2_1 arc A internal_power: worst error"
  "energy-unit.patch|validate -j 2|holdout|$LEFT inv_4 arc A internal_power: worst error"
  "nand2-nmos-length.patch||netlists|MISS nand2_1"
  "timing-sense.patch|validate -j 2|holdout|$LEFT inv_4 arc A timing: worst error 2.000e0 (allowed 0.000e0, ratio infinite)"
)

for f in results/nominal.json results/train.json results/holdout.json results/corners.json model.json verdicts.json; do
  [ -f "$OUT/$f" ] || { echo "faults: cannot run: $OUT/$f is missing (run make first)"; echo "faults: 0 passed, ${#FAULTS[@]} failed"; exit 1; }
done

caught=0; missed=0
for row in "${FAULTS[@]}"; do
  IFS='|' read -r patch pre gate expect <<<"$row"
  name="${patch%.patch}"
  src="$WORK/$name"
  echo "==== fault $name (gate $gate)"
  mkdir -p "$src"
  ( cd "$ROOT" && git ls-files -z | rsync -a --from0 --files-from=- ./ "$src/" ) || { echo "  could not copy the project"; missed=$((missed+1)); continue; }
  if ! patch -s -p1 -d "$src" < "$ROOT/tests/faults/$patch"; then
    echo "  MISSED: the patch does not apply"; missed=$((missed+1)); continue
  fi
  if ! cargo build -q --release --locked --manifest-path "$src/Cargo.toml" 2> "$WORK/$name.build"; then
    echo "  MISSED: the faulty copy does not build"; tail -5 "$WORK/$name.build"; missed=$((missed+1)); continue
  fi
  bin="$CARGO_TARGET_DIR/release/irsmith"
  fout="$WORK/out-$name"
  mkdir -p "$fout"
  cp -r "$OUT/results" "$OUT/model.json" "$OUT/verdicts.json" "$fout/"
  args=(--root "$src" --out "$fout" --cache "$CACHE")
  failed_pre=""
  IFS=',' read -r -a steps <<<"$pre"
  for step in "${steps[@]}"; do
    "$bin" "${args[@]}" $step >> "$WORK/$name.pre" 2>&1 || { failed_pre="$step"; break; }
  done
  if [ -n "$failed_pre" ]; then
    echo "  MISSED: '$failed_pre' failed before the gate"; tail -5 "$WORK/$name.pre"; missed=$((missed+1)); continue
  fi
  "$bin" "${args[@]}" check "$gate" > "$WORK/$name.gate" 2>&1
  st=$?
  if [ $st -ne 0 ] && grep -q -- "$expect" "$WORK/$name.gate" && ! grep -q "could not run" "$WORK/$name.gate"; then
    echo "  caught: $(grep -m1 -- "$expect" "$WORK/$name.gate" | sed 's/^ *//')"
    caught=$((caught+1))
  else
    echo "  MISSED: gate exit $st; expected '$expect' in its report"
    sed 's/^/    /' "$WORK/$name.gate" | head -40
    missed=$((missed+1))
  fi
done
echo "faults: $caught passed, $missed failed"
[ "$missed" -eq 0 ]
