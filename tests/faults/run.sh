#!/usr/bin/env bash
# Planted faults. Each patch here is a deliberate test bug: it is applied to
# a copy of the project (never to the project itself), the copy is built, and
# the gate named below must fail on a value outside its tolerance: its report
# must hold a MISS line and must not say the gate could not run (a simulator
# or tool error is not a catch).
#
# Uses the main job's results (out/results, out/model.json) and cache, copied
# or read, never written by a faulty build except in its own folders.
set -u
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
OUT="${OUT:-$ROOT/out}"
CACHE="${CACHE:-$ROOT/cache}"
WORK="$(mktemp -d /tmp/irsmith-faults.XXXXXX)"
export CARGO_TARGET_DIR="$WORK/target"

# patch | commands before the gate | gate | report text that must appear
FAULTS=(
  "beta-negated.patch|fit|corners|cell_fall        MISS"
  "cache-key-drops-l.patch||cache|MISS"
  "power-swap.patch||holdout|rise_power       MISS"
  "energy-unit.patch||holdout|rise_power       MISS"
  "nand2-nmos-length.patch||netlists|MISS nand2_1"
  "timing-sense.patch||holdout|timing_sense     MISS"
)

for f in results/nominal.json results/train.json results/holdout.json results/corners.json model.json; do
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
  cp -r "$OUT/results" "$OUT/model.json" "$fout/"
  args=(--root "$src" --out "$fout" --cache "$CACHE")
  if [ -n "$pre" ]; then
    "$bin" "${args[@]}" $pre > "$WORK/$name.pre" 2>&1 || { echo "  MISSED: '$pre' failed before the gate"; tail -5 "$WORK/$name.pre"; missed=$((missed+1)); continue; }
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
