# The planted-fault matcher, sourced by tests/faults/run.sh and by its own
# test (tests/fault_matcher.rs runs tests/faults/match_test.sh).
#
# fault_caught REPORT EXPECT: true when the gate's report REPORT holds a
# catch of EXPECT, and then prints the caught line on stdout. A catch is
#   - one whole line of the report (leading blanks dropped) that begins
#     with EXPECT, EXPECT itself a MISS line's start ("MISS " or "miss: ")
#     naming the cell, the arc or pin, and the table (or the variable and
#     deck): a line of the same pin but of another table (its
#     capacitance, its input-pin power) begins otherwise and is no catch;
#   - whose value is outside its tolerance: the line holds the gate's
#     "(allowed A, ratio R)" with A a number and R a decimal number above
#     1 (as printed: 1.000 is within, 1.001 past) or the word "infinite"
#     (an error against an allowed error of 0). An unparsable ratio (cut,
#     garbled, "inf", "NaN") is no catch;
#   - in a report that does not say the gate could not run (a simulator
#     or tool error is not a catch).
# A missing or empty report is no catch. On no catch it prints why on
# stderr.

# fault_ratio_past LINE: true when LINE's "(allowed A, ratio R)" shows a
# value outside its tolerance (R > 1 or "infinite").
fault_ratio_past() {
  local line="$1" num='[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
  local re="\\(allowed ($num), ratio ([^)]*)\\)"
  [[ "$line" =~ $re ]] || return 1
  local r="${BASH_REMATCH[4]}"
  [ "$r" = infinite ] && return 0
  [[ "$r" =~ ^[0-9]+\.[0-9]+$ ]] || return 1
  awk -v r="$r" 'BEGIN { exit !(r + 0 > 1) }'
}

fault_caught() {
  local report="$1" expect="$2" line
  case "$expect" in
    "MISS "?*|"miss: "?*) ;;
    *) echo "the expected text '$expect' is not the start of a MISS line" >&2; return 1 ;;
  esac
  if [ ! -s "$report" ]; then
    echo "the report $report is missing or empty" >&2; return 1
  fi
  if grep -q "could not run" "$report"; then
    echo "the gate could not run" >&2; return 1
  fi
  local seen=0
  while IFS= read -r line || [ -n "$line" ]; do
    line="${line#"${line%%[![:space:]]*}"}"
    [ "${line:0:${#expect}}" = "$expect" ] || continue
    seen=1
    if fault_ratio_past "$line"; then
      printf '%s\n' "$line"
      return 0
    fi
  done < "$report"
  if [ "$seen" = 1 ]; then
    echo "a line begins with the expected text but none shows a value past its limit (allowed, ratio above 1)" >&2
  else
    echo "no line begins with the expected text" >&2
  fi
  return 1
}
