#!/usr/bin/env bash
# The planted-fault matcher (tests/faults/match.sh, the code run.sh
# sources) on made-up gate reports: a value just past its limit on the
# expected arc and table is caught, one at or within it is not, a line of
# the same pin but another table is not, and a garbled, cut or empty
# report is not. Exits non-zero on the first case that goes the wrong way.
set -u
. "$(dirname "$0")/match.sh"
T="$(mktemp -d)"
trap 'rm -rf "$T"' EXIT
fails=0
n=0

# case NAME WANT(caught|missed) EXPECT REPORT-TEXT (printf'd as is; an
# empty REPORT-TEXT writes an empty file, "-" writes none).
case_() {
  local name="$1" want="$2" expect="$3" text="$4" got
  n=$((n+1))
  local f="$T/report-$n"
  [ "$text" = - ] || printf '%s' "$text" > "$f"
  if fault_caught "$f" "$expect" > "$T/out" 2> "$T/err"; then got=caught; else got=missed; fi
  if [ "$got" != "$want" ]; then
    echo "FAIL $name: $got, wanted $want (stdout: $(cat "$T/out"); stderr: $(cat "$T/err"))"
    fails=$((fails+1))
  else
    echo "ok   $name: $got"
  fi
}

# The entries gate's miss of an arc's table, and the same pin's other
# entries: capacitance and input-pin power.
E="miss: o21ai_1 A1 cell_fall, arc A1 when !A2&B1,"
entries() {
  printf 'Liberty entries ...\nMISS o21ai_1: 120 of 130 entries agree\n    miss: o21ai_1 A1 capacitance: Liberty 2.4000e-15 vs independent 2.0000e-15, error 4.0000e-16 (allowed 1.0000e-16, ratio 4.000): past\n    miss: o21ai_1 A1 input_rise_power, pin A1 when !A2&!B1, slew point 0: Liberty 1.0000e-15 vs independent 5.0000e-16, error 5.0000e-16 (allowed 1.0000e-16, ratio 5.000): past\n    miss: o21ai_1 A1 cell_fall, arc A1 when !A2&B1, grid point (0,0): Liberty 3.5790e-11 vs independent 2.7100e-11, error 8.6900e-12 (allowed 2.7100e-13, ratio %s): past\n' "$1"
}
case_ "ratio 1.001 on the arc's table" caught "$E" "$(entries 1.001)"
case_ "ratio 1.000 on the arc's table" missed "$E" "$(entries 1.000)"
case_ "ratio 0.999 on the arc's table" missed "$E" "$(entries 0.999)"
case_ "ratio 32.066 on the arc's table" caught "$E" "$(entries 32.066)"
case_ "ratio infinite (allowed 0)" caught "$E" "$(entries infinite)"
for bad in inf NaN "" "1.0.1" "-2.000" "2,000" "1e3"; do
  case_ "ratio '$bad' unparsable" missed "$E" "$(entries "$bad")"
done
# Only the same pin's capacitance and input-pin power lines miss: an
# expected arc-and-table line is not found in them, nor is a capacitance
# expectation found in an input-pin power line.
case_ "same pin, capacitance only" missed "$E" "$(entries 1.001 | grep -v cell_fall)"
case_ "the pin alone matches the capacitance line, but is no MISS start" missed "o21ai_1 A1" "$(entries 2.000)"
case_ "control: a capacitance expectation finds the capacitance line" caught "miss: o21ai_1 A1 capacitance:" "$(entries 2.000)"
case_ "another arc of the same table" missed "miss: o21ai_1 A1 cell_fall, arc A1 when A2&!B1," "$(entries 2.000)"
case_ "another table of the same arc" missed "miss: o21ai_1 A1 cell_rise, arc A1 when !A2&B1," "$(entries 2.000)"
# The expected text in the middle of a line is not that line's start.
case_ "expected text inside another line" missed "$E" "$(printf '    note: %s grid point (0,0): error 1 (allowed 0.1, ratio 10.000)\n' "$E")"
# A PASS line that holds the words is not a catch.
case_ "expected text is not a MISS line's start" missed "PASS o21ai_1" "PASS o21ai_1: 130 of 130 entries agree (allowed 1.0, ratio 2.000)"

# Garbled reports: cut lines, a missing ratio, an empty or missing file, a
# gate that could not run.
full="$(entries 4.000 | grep cell_fall)"
case_ "control: the uncut line" caught "$E" "$full"
case_ "line cut before the ratio" missed "$E" "${full%%, ratio 4.000*}"
case_ "line cut inside the ratio" missed "$E" "${full%%.000): past*}"
case_ "line cut inside the ratio's parenthesis" missed "$E" "${full%%): past*}"
case_ "line cut right after the expected text" missed "$E" "$E"
case_ "no allowed error" missed "$E" "$(entries 4.000 | sed 's/(allowed [^,]*, /(/')"
case_ "allowed is not a number" missed "$E" "$(entries 4.000 | sed 's/allowed 2.7100e-13/allowed none/')"
case_ "error none, ratio none (a missing value)" missed "$E" "$E grid point (0,0): Liberty none vs independent 2.7100e-11, error none (allowed 2.7100e-13, ratio none): Liberty has no value"
case_ "empty report" missed "$E" ""
case_ "no report" missed "$E" -
case_ "the gate could not run" missed "$E" "$(entries 4.000; printf '\nentries: could not run: ngspice exited 1\n')"
case_ "binary garbage" missed "$E" "$(printf '\001\002\377 miss: o21ai_1 \376')"

# The held-out gate's left-out table line and the cache gate's line.
H="MISS nand2_1 arc A when B internal_power, table fall_power:"
case_ "held-out table line past" caught "$H" "  $H worst error 4.910e-14 (allowed 1.000e-15, ratio 49.100) at hold-09 nand2_1 A when B->Y fall_power (6,4); 40 of 49 items past the limit"
case_ "held-out table line at the limit" missed "$H" "  $H worst error 1.000e-15 (allowed 1.000e-15, ratio 1.000) at hold-09 nand2_1 A when B->Y fall_power (6,4); 0 of 49 items past the limit"
C="MISS x3 LrP (L ratio P 1.10), deck inv_4"
case_ "cache line past (exact equality)" caught "$C" "  $C at x3 LrP: 586 of 688 records differ between the run through the cache and the fresh run; first of them with a value on both sides: A.0.0.cell_fall: cached 1.9e-11, fresh 2.1e-11, error 2.000e-12 (allowed 0.000e0, ratio infinite)"
case_ "cache line, only a record on one side" missed "$C" "  $C at x3 LrP: 1 of 688 records differ between the run through the cache and the fresh run; none with a value on both sides (first: leak.s0 only in the cached run)"

echo "match_test: $((n - fails)) of $n cases as wanted"
[ "$fails" -eq 0 ]
