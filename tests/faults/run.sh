#!/usr/bin/env bash
# Planted faults. Each patch here is a deliberate test bug: it is applied to
# a copy of the project (never to the project itself), the copy is built, and
# the gate named below must fail on a value outside its tolerance: its report
# must hold the expected MISS text naming the value and must not say the gate
# could not run (a simulator or tool error is not a catch).
#
# Uses the main job's results (out/results, out/model.json, out/verdicts.json)
# and cache, copied or read, never written by a faulty build except in its own
# folders. The shared cache is content-keyed: a faulty copy's runs land under
# their own keys, and what it did not change comes from the cache. The faults
# the held-out and corner gates judge run `validate` with the faulty copy
# first: the verdicts decide what is left out, so a fault that makes an entry
# miss leaves it out, and the gate must then report it as a MISS that is not
# on UNMET.md's list, naming the entry and its error.
set -u
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
OUT="${OUT:-$ROOT/out}"
CACHE="${CACHE:-$ROOT/cache}"
JOBS="${JOBS:-3}"
# The cells the main job modelled: all, or the CI sample (`make test`).
SAMPLE="${SAMPLE:-all}"
WORK="$(mktemp -d)"
. "$ROOT/tests/faults/match.sh"

# Steps a copy runs before its gate, one word each: `nominal` and `train`
# characterise that point set, `validate` runs with -j, `fit` fits the
# main job's sample, `pairs` makes the pair fits of its pair cells and
# their reports (after `fit`, whose report it adds to), any other word is
# that irsmith command. NOMINAL
# re-characterises the copy's nominal point and writes <out>/lib from that
# run alone (`nominal-lib`: no model, no held-out runs): the Liberty
# written at the nominal point is the characterised run itself, so a
# netlist fault, or a change of what the nominal run is named or written
# as, shows there without a new training set. The gates after it (entries)
# read <out>/lib only.
NOMINAL="nominal nominal-lib"

# patch | steps before the gate | gate | the start of the MISS line that
# must appear | the cell whose model the gate judges (empty: the gate reads
# no model of a cell: the cache, or the nominal library, which holds every
# cell). A row whose cell the main job did not model (the CI sample
# leaves the latch out, README "The CI sample") cannot be judged on its
# outputs: it is counted and named as not run on this model, and
# `make check` (every cell) runs it.
#
# The catch (tests/faults/match.sh, tested by tests/faults/match_test.sh):
# one whole line of the gate's report begins with the row's text, which
# names the cell, the arc (pin and `when`) or pin, and the table (the
# cache gate: the variable and the deck), and that line's value is outside
# its tolerance: its "(allowed A, ratio R)" has R above 1 as printed (or
# "infinite" against an allowed 0). A line of the same pin in another
# table (its capacitance, its input-pin power) does not begin with the
# row's text; an unparsed ratio is no catch.
#
# The held-out and corner gates' rows name the table line under a
# left-out entry's MISS (accuracy::table_misses): the entry left out by
# the faulty copy's verdicts, not on UNMET.md's list, and one table it
# moved past its limit. The entries gate's rows name the arc and table
# of the miss line (sim_gates::miss_line).
#
# The two NMOS-length faults are caught by the entries gate on the arc
# whose pull-down goes through the lengthened device: its cell_fall past
# the tolerance. The netlists gate also reports both (a device size that
# differs from the kit cell's), but a size comparison is no value against
# a limit, so it has no row here.
#
# The latch's hidden-power fault (D's internal_power written `when :
# "GATE&Q"`) changes a name, not a value: the entries gate finds no
# written group for the holding vector its deck measured (D when !GATE&Q:
# "Liberty none", ratio none) and reports the written `when` as one under
# which D moves Q (a state finding, no value). The catch is the gate's
# value line for a written `when` that names no holding vector
# (written_when_power.rs): its input-pin power bench toggles D under
# "GATE&Q" (the enable kept high, D and Q starting at 1, Q following D),
# and the written fall_power, measured with the enable low, is past the
# specification's energy limit against that bench's energy of D's fall.
#
# The specification's "report energy in pJ labelled fJ" is planted in the
# pair-fit reports (pairs.txt, pairs.md): the copy fits and writes them
# again from the main job's runs, and the pairs gate reads every printed
# figure back against pairs.json, whose fits it judges against the direct
# runs. The catch is the MISS line of a nand2_1 energy response with its
# printed value, the value it should print (1000 times it) and the ratio
# past half a unit of the printed last digit.
FAULTS=(
  "beta-negated.patch|fit validate|corners|MISS nand2_1 arc B when A timing, table cell_rise:|nand2_1"
  "cache-key-drops-l.patch||cache|MISS x3 LrP (L ratio P 1.10), deck cell inv_4 / arcs+leakage / point x3 LrP:|"
  "cache-key-drops-w.patch||cache|MISS x5 WrP (W ratio P 1.10), deck cell inv_4 / arcs+leakage / point x5 WrP:|"
  "power-swap.patch|validate|holdout|MISS nand2_1 arc A when B internal_power, table fall_power:|nand2_1"
  "energy-unit.patch|validate|holdout|MISS inv_4 arc A internal_power, table rise_power:|inv_4"
  "nand2-nmos-length.patch|$NOMINAL|entries|miss: nand2_1 B cell_fall, arc B when A,|"
  "timing-sense.patch|validate|holdout|MISS inv_4 arc A timing, table timing_sense: worst error 2.000e0 (allowed 0.000e0, ratio infinite)|inv_4"
  "xnor2-power-swap.patch|validate|holdout|MISS xnor2_1 arc A when B internal_power, table fall_power:|xnor2_1"
  "o21ai1-nmos-length.patch|$NOMINAL|entries|miss: o21ai_1 A1 cell_fall, arc A1 when !A2&B1,|"
  "constraint-change-negated.patch|validate|holdout|MISS dlxtp_1 constraint GATE min_pulse_width, table rise_constraint:|dlxtp_1"
  "latch-state-q-inverted.patch|$NOMINAL|entries|miss: dlxtp_1 D&!GATE&Q leakage_power:|"
  "latch-hidden-power-gate-high.patch|$NOMINAL|entries|miss: dlxtp_1 D fall_power, when \"GATE&Q\",|"
  "pairs-energy-pj-as-fj.patch|fit pairs|pairs|MISS nand2_1 arc A when B rise_power, pairs.txt, |nand2_1"
)

for f in results/nominal.json results/train.json results/holdout.json results/corners.json model.json verdicts.json; do
  [ -f "$OUT/$f" ] || { echo "faults: cannot run: $OUT/$f is missing (run make first)"; echo "faults: 0 passed, ${#FAULTS[@]} failed"; exit 1; }
done

copy_project() {
  mkdir -p "$1" && ( cd "$ROOT" && git ls-files -z | rsync -a --from0 --files-from=- ./ "$1/" )
}

# The builds: every patched build runs in one source folder ($BUILD_SRC)
# and one target folder, with rustc's incremental compilation, so that a
# patch recompiles only what it changes. The source folder takes each copy
# by content (rsync --checksum, without keeping times): a file whose text
# differs from the last build's is written anew, with a new time, so cargo
# rebuilds from it (a patched file, or one a previous patch changed and
# this copy restores; a deck compiled in with include_str! counts too);
# files of no copy are deleted. Each binary is copied out of the target
# folder for the rows that run it. The project's own release build seeds
# the target folder: the crates it depends on are the same (Cargo.lock) and
# keep the release profile, so only irsmith is compiled, at opt-level 1
# (`--config`): a fault's binary is built for its patch, not for speed, and
# irsmith compiles in about 70 % of the time there (2026-12-20, 2 cores: a
# whole build 103 s against 143 s at opt-level 3, a one-file patch 40 s
# against 55 s; `irsmith validate` on the CI sample's cached runs 7.8 s
# against 5.9 s). No optimisation level changes a floating-point result in
# Rust (no fast-math, no contraction), so the values a gate judges are
# the same.
BUILD_SRC="$WORK/build"
BUILD_TARGET="$WORK/target"
BUILD_OPT=(--config "profile.release.package.irsmith.opt-level=1")
if [ -d "$ROOT/target/release/deps" ]; then
  mkdir -p "$BUILD_TARGET" && cp -a "$ROOT/target/release" "$BUILD_TARGET/release"
  rm -rf "$BUILD_TARGET"/release/irsmith "$BUILD_TARGET"/release/irsmith.d "$BUILD_TARGET"/release/libirsmith.* \
    "$BUILD_TARGET"/release/deps/irsmith-* "$BUILD_TARGET"/release/deps/libirsmith-* \
    "$BUILD_TARGET"/release/.fingerprint/irsmith-* "$BUILD_TARGET"/release/build/irsmith-* "$BUILD_TARGET"/release/incremental
fi

# fresh_binary <binary> <dep-info> <source root>: fails naming the file when
# a file the binary is built from (cargo's dep-info of it: every source and
# compiled-in deck under the source root) is newer than the binary.
fresh_binary() {
  local bin="$1" depinfo="$2" src="$3" deps f
  [ -x "$bin" ] || { echo "no binary $bin"; return 1; }
  [ -f "$depinfo" ] || { echo "no dep-info $depinfo"; return 1; }
  deps="$(sed 's/^[^:]*: //' "$depinfo" | tr ' ' '\n' | grep "^$src/")"
  [ -n "$deps" ] || { echo "no source of $bin under $src in its dep-info"; return 1; }
  for f in $deps; do
    [ "$f" -nt "$bin" ] && { echo "$f is newer than the binary $bin built from it"; return 1; }
  done
  return 0
}

# build_copy <copy> <binary out> <log>: the copy's binary, built in
# $BUILD_SRC. Fails when the copy does not build, or when the binary is
# older than a file it is built from: a build that should have compiled
# and did not.
build_copy() {
  local copy="$1" out="$2" log="$3"
  mkdir -p "$BUILD_SRC" "$(dirname "$out")"
  rsync -r --checksum --delete --exclude=/target "$copy/" "$BUILD_SRC/" || return 1
  CARGO_INCREMENTAL=1 CARGO_TARGET_DIR="$BUILD_TARGET" cargo build -q --release --locked "${BUILD_OPT[@]}" -j "$JOBS" --manifest-path "$BUILD_SRC/Cargo.toml" 2> "$log" || return 1
  fresh_binary "$BUILD_TARGET/release/irsmith" "$BUILD_TARGET/release/irsmith.d" "$BUILD_SRC" >> "$log" || return 1
  cp -p "$BUILD_TARGET/release/irsmith" "$out"
}

# The unpatched binary, for the patches that touch only cells/ (read at run
# time, never compiled in): the project's own release build (`make`
# builds it before this script runs), which must be no older than any
# file it is built from.
BASE_BIN="$ROOT/target/release/irsmith"
if ! why="$(fresh_binary "$BASE_BIN" "$ROOT/target/release/irsmith.d" "$ROOT")"; then
  echo "faults: cannot run: the project's release build is not there or is older than its sources ($why): run \`cargo build --release\` (make does)"
  echo "faults: 0 passed, ${#FAULTS[@]} failed"; exit 1
fi

step() {
  local bin="$1" word="$2"; shift 2
  case "$word" in
    nominal|train) "$bin" "$@" characterise --set "$word" -j "$JOBS" ;;
    validate) "$bin" "$@" validate -j "$JOBS" ;;
    fit) "$bin" "$@" fit --sample "$SAMPLE" ;;
    pairs) "$bin" "$@" pairs --sample "$SAMPLE" ;;
    *) "$bin" "$@" "$word" ;;
  esac
}

# The cells the main job's model holds (model.json's header).
MODELLED="$(grep -o '"cells":\[[^]]*\]' "$OUT/model.json" | head -1 | tr -d '"[]' | sed 's/^cells://')"
[ -n "$MODELLED" ] || { echo "faults: cannot run: no cell list in $OUT/model.json"; echo "faults: 0 passed, ${#FAULTS[@]} failed"; exit 1; }

caught=0; missed=0; notrun=0; notrun_names=""
for row_index in "${!FAULTS[@]}"; do
  row="${FAULTS[$row_index]}"
  IFS='|' read -r patch pre gate expect cell <<<"$row"
  name="${patch%.patch}-$gate"
  src="$WORK/$name"
  if [ -n "$cell" ] && ! tr ',' '\n' <<<"$MODELLED" | grep -qx "$cell"; then
    echo "==== fault ${patch%.patch} (gate $gate): NOT RUN on this model: its cell $cell is not modelled (sample $SAMPLE: $MODELLED); make check runs it"
    notrun=$((notrun+1)); notrun_names="$notrun_names ${patch%.patch}"
    continue
  fi
  echo "==== fault ${patch%.patch} (gate $gate${pre:+, after: $pre})"
  fault_t0=$SECONDS
  copy_project "$src" || { echo "  MISSED: could not copy the project"; missed=$((missed+1)); continue; }
  if ! patch -s -p1 -d "$src" < "$ROOT/tests/faults/$patch"; then
    echo "  MISSED: the patch does not apply"; missed=$((missed+1)); continue
  fi
  # One build per patch: rows of the same patch (a copy with the same
  # files) share its binary, built from the first row's copy. A patch that
  # touches only cells/ (netlists and descriptions, read at run time, never
  # compiled in) runs the unpatched build: its binary would be the same.
  bin="$WORK/bin-${patch%.patch}/irsmith"
  touched="$(grep '^+++ ' "$ROOT/tests/faults/$patch" | awk '{print $2}' | sed 's#^b/##')"
  if [ -n "$touched" ] && ! grep -qv '^cells/' <<<"$touched"; then
    bin="$BASE_BIN"
  elif [ ! -x "$bin" ]; then
    if ! build_copy "$src" "$bin" "$WORK/$name.build"; then
      echo "  MISSED: the faulty copy does not build"; tail -5 "$WORK/$name.build"; missed=$((missed+1)); continue
    fi
  fi
  fout="$WORK/out-$name"
  mkdir -p "$fout"
  cp -r "$OUT/results" "$OUT/model.json" "$OUT/verdicts.json" "$fout/"
  args=(--root "$src" --out "$fout" --cache "$CACHE")
  failed_step=""
  for word in $pre; do
    if ! step "$bin" "$word" "${args[@]}" >> "$WORK/$name.pre" 2>&1; then
      failed_step="$word"; break
    fi
  done
  if [ -n "$failed_step" ]; then
    echo "  MISSED: step '$failed_step' failed before the gate"; tail -5 "$WORK/$name.pre"; missed=$((missed+1)); continue
  fi
  "$bin" "${args[@]}" check "$gate" -j "$JOBS" > "$WORK/$name.gate" 2>&1
  st=$?
  if [ $st -ne 0 ] && line="$(fault_caught "$WORK/$name.gate" "$expect" 2> "$WORK/$name.why")"; then
    echo "  caught ($((SECONDS - fault_t0)) s wall): $line"
    caught=$((caught+1))
  else
    echo "  MISSED: gate exit $st; expected a line beginning '$expect' with a value past its limit (allowed, ratio above 1): $(cat "$WORK/$name.why")"
    sed 's/^/    /' "$WORK/$name.gate" | head -40
    missed=$((missed+1))
  fi
done
echo "faults: $caught passed, $missed failed, $notrun not run on this model${notrun_names:+ (their cell is not modelled:$notrun_names)} (logs in $WORK)"
[ "$missed" -eq 0 ]
