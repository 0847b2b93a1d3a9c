#!/usr/bin/env bash
# ==============================================================================
# model_harness.sh    Command-line checks of the model's harness
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

run=build/model/run_model
params=tests/cases/model_typical.par
pattern=tests/cases/model_pattern.stim
stimulus=tests/cases/model_align.stim
work=build/model/harness
rm -rf "$work"
mkdir -p "$work"

fail() { echo "FAIL  $*"; exit 1; }

# follows STIMULUS OUT: one line a symbol, with its index, its sign and an
# output of that sign
follows() {
  grep -v '^#' "$1" | awk 'NF' > "$work/symbols.txt"
  paste -d ' ' "$work/symbols.txt" "$2" | awk -v count="$(wc -l < "$work/symbols.txt")" '
    NF != 7 || $5 != NR - 1 || $6 != $2 || $2 * $7 < 0 || ($2 != 0 && $7 == 0) { bad = 1 }
    END { exit bad || NR != count }'
}

# shifted STIMULUS SHIFT OUT: clock edges moved by SHIFT seconds
shifted() {
  awk -v shift="$2" '/^#/ || !NF { print; next } { printf "%s %s %s %.9e\n", $1, $2, $3, $4 + shift }' \
    "$1" > "$3"
}

# signed OUT: the first pulse's output times its sign
signed() {
  awk '$2 != 0 { print $2 * $3; exit }' "$1"
}

# ------------------------------------------------------------------------------
# Plain pattern
# ------------------------------------------------------------------------------

vvp -n "$run" +params="$params" +stimulus="$pattern" +out="$work/pattern.txt" > /dev/null
follows "$pattern" "$work/pattern.txt" || fail "pattern outputs do not follow the signs"
echo "pass  $(wc -l < "$work/pattern.txt") pattern symbols, each output of its sign"

# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------

# The first pulse is negative and follows a symbol without one, and the clock
# edges are 20 ps early.
vvp -n "$run" +params="$params" +stimulus="$stimulus" +out="$work/aligned.txt" +align \
  > "$work/aligned.log"
shift=$(sed -n 's/^align_shift_s = //p' "$work/aligned.log")
[ -n "$shift" ] || fail "aligned run printed no align_shift_s"
follows "$stimulus" "$work/aligned.txt" || fail "aligned outputs do not follow the signs"
echo "pass  aligned run, shift $shift s, each output of its sign"

# The aligned run must equal a plain run whose clock edges carry the shift,
# within the filter tails that the trials leave, and 1 ps either side must
# give less.
best=$(signed "$work/aligned.txt")
for step in -1e-12 0 1e-12; do
  shifted "$stimulus" "$(awk -v a="$shift" -v b="$step" 'BEGIN { print a + b }')" "$work/trial.stim"
  vvp -n "$run" +params="$params" +stimulus="$work/trial.stim" +out="$work/trial.txt" > /dev/null
  if [ "$step" = 0 ]; then
    paste "$work/aligned.txt" "$work/trial.txt" | awk '
      { d = $3 - $6; if (d < 0) d = -d; if ($1 != $4 || $2 != $5 || d > 1e-12) bad = 1 }
      END { exit bad }' || fail "aligned run differs from the shifted plain run"
    echo "pass  aligned run equals the plain run with shifted clock edges within 1 pV"
  else
    value=$(signed "$work/trial.txt")
    awk -v a="$value" -v b="$best" 'BEGIN { exit !(a < b) }' \
      || fail "shift $step s from the chosen one gives $value V against $best V"
    echo "pass  shift $step s from the chosen one gives less, $value V against $best V"
  fi
done

# ------------------------------------------------------------------------------
# Faulty inputs
# ------------------------------------------------------------------------------

# expect_failure NAME MESSAGE PARAMS STIMULUS: the run must exit non-zero and
# print MESSAGE.
expect_failure() {
  local status=0
  vvp -n "$run" +params="$3" +stimulus="$4" +out="$work/$1.txt" > "$work/$1.log" 2>&1 || status=$?
  [ "$status" -ne 0 ] || fail "$1: run exited 0"
  grep -q "$2" "$work/$1.log" || fail "$1: no message '$2' in $work/$1.log"
  echo "pass  $1 stops the run: $2"
}

sed '$a frontend_gian 3.5' "$params" > "$work/unknown.par"
sed '/^integrator_c_f/d' "$params" > "$work/missing.par"
sed '/^frontend_q/d' "$params" > "$work/missing_q.par"
sed 's/^\(frontend_gain *\)[^ ]*/\13.5x/' "$params" > "$work/garbled.par"
sed 's/^\(template_peak_v *\)[^ ]*/\1half/' "$params" > "$work/word.par"
sed 's/^\(multiplier_gm_s *\)[^ ]*.*/\1/' "$params" > "$work/empty.par"
sed '$a frontend_gain 3.5' "$params" > "$work/twice.par"
sed 's/^\(noise_seed *\)[^ ]*/\11.5/' "$params" > "$work/seed.par"
sed 's/^\(integrator_c_f *\)[^ ]*/\1-290e-15/' "$params" > "$work/negative.par"
sed 's/^\(frontend_q *\)[^ ]*/\10/' "$params" > "$work/zero_q.par"
sed '4s/^\([^ ]* *\)[^ ]*/\12/' "$stimulus" > "$work/sign.stim"
sed '4s/ [^ ]*$//' "$stimulus" > "$work/short.stim"

expect_failure unknown_name    "unknown parameter frontend_gian"     "$work/unknown.par"  "$stimulus"
expect_failure missing_name    "parameter integrator_c_f missing"    "$work/missing.par"  "$stimulus"
expect_failure missing_q       "parameter frontend_q missing"        "$work/missing_q.par" "$stimulus"
expect_failure garbled_value   "no single number for frontend_gain"  "$work/garbled.par"  "$stimulus"
expect_failure word_value      "no single number for template_peak"  "$work/word.par"     "$stimulus"
expect_failure empty_value     "no single number for multiplier_gm"  "$work/empty.par"    "$stimulus"
expect_failure repeated_name   "frontend_gain given twice"           "$work/twice.par"    "$stimulus"
expect_failure fractional_seed "noise_seed must be a whole number"   "$work/seed.par"     "$stimulus"
expect_failure negative_value  "integrator_c_f must be positive"     "$work/negative.par" "$stimulus"
expect_failure zero_q          "frontend_q must be positive"         "$work/zero_q.par"   "$stimulus"
expect_failure absent_file     "cannot open parameter file"          "$work/none.par"     "$stimulus"
expect_failure wrong_sign      "sign must be 1, -1 or 0"             "$params"            "$work/sign.stim"
expect_failure short_line      "expected source_time_s"              "$params"            "$work/short.stim"
