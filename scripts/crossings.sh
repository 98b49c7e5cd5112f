#!/usr/bin/env bash
# ============================================================================
# crossings.sh  -  shortest bench of a block at the range crossings
# ============================================================================
# usage: scripts/crossings.sh BENCH   (figures in build/crossings/BENCH.txt)
set -euo pipefail
bench=$1
config=signoff/epicol.toml
out=build/crossings
runs=$out/sim.$bench
sim=$runs/spec/$bench
mkdir -p "$out"
log=$out/$bench.txt
: > "$log"

# ----------------------------------------------------------------------------
# Supply crossings, which signoff sets directly
# ----------------------------------------------------------------------------

# A missed row makes signoff sim exit non-zero; that is a result to record.
# A run that prints no figure at all could not run, and stops the script.
run_signoff() {
  local name=$1; shift
  echo "== $bench $name: signoff sim $config $bench $*" >> "$log"
  local text status=0
  text=$(signoff sim "$config" "$bench" --out "$runs" "$@" 2>&1) || status=$?
  echo "$text" >> "$log"
  [ "$status" = 0 ] || echo "(signoff sim exit $status)" >> "$log"
  grep -q "^$bench " <<< "$text" || { echo "crossings: $bench $name printed no figure" | tee -a "$log"; exit 1; }
}

run_signoff "ss_cold_vdda_3.6" --corner ss_cold --at vdd=3.6
run_signoff "ff_hot_vdda_3.0"  --corner ff_hot  --at vdd=3.0

# ----------------------------------------------------------------------------
# Devices against passives
# ----------------------------------------------------------------------------

# res and cap follow the corner in signoff, so the deck that signoff writes
# for the corner is run again by hand with the opposite rescap files.
swap_rescap() {
  local corner=$1 from=$2 to=$3 name=$4
  echo "== $bench $name: signoff sim $config $bench --corner $corner, rescap $from -> $to" >> "$log"
  signoff sim "$config" "$bench" --out "$runs" --corner "$corner" > /dev/null 2>&1 || true
  local dst=$out/$bench.$name src
  src=$( (ls -d "$sim/$corner" "$sim/${corner}_"* 2>/dev/null || true) | head -n 1)
  [ -n "$src" ] && [ -f "$src/run.sp" ] || { echo "crossings: no deck for $corner in $sim" | tee -a "$log"; exit 1; }
  rm -rf "$dst"
  cp -r "$src" "$dst"
  grep -q "rescap/$from" "$dst/run.sp" || { echo "crossings: no $from in $dst/run.sp" | tee -a "$log"; exit 1; }
  sed -i "s|rescap/$from|rescap/$to|" "$dst/run.sp"
  (cd "$dst" && ngspice -b run.sp > run.log 2>&1) || { echo "crossings: ngspice failed in $dst" | tee -a "$log"; exit 1; }
  grep -E '^[a-z_0-9]+ = ' "$dst/run.log" >> "$log" || true
  if [ -s "$dst/post.log.cmd" ]; then
    post=$(sed -n 's/^cd [^&]* && //p' "$dst/post.log.cmd")
    SIGNOFF_DIR=$dst bash -c "$post" >> "$log" 2>&1 || { echo "crossings: post failed in $dst" | tee -a "$log"; exit 1; }
  fi
}

swap_rescap ss_cold res_high__cap_high res_low__cap_low  ss_cold_rc_low
swap_rescap ss_hot  res_high__cap_high res_low__cap_low  ss_hot_rc_low
swap_rescap ff_cold res_low__cap_low   res_high__cap_high ff_cold_rc_high
swap_rescap ff_hot  res_low__cap_low   res_high__cap_high ff_hot_rc_high
echo "crossings: $bench done, figures in $log"
