#!/bin/sh
# ----------------------------------------------------------------------------
# run_corner.sh: a block deck at one corner, plain ngspice
# ----------------------------------------------------------------------------
set -eu
deck=$1; corner=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
case $corner in
  tt)          sec=tt;    vdd=1.8;  temp=27 ;;
  ss_hot)      sec=ss_hh; vdd=1.71; temp=85 ;;
  ss_cold)     sec=ss_hh; vdd=1.71; temp=-40 ;;
  ff_hot)      sec=ff_ll; vdd=1.89; temp=85 ;;
  ss_cold_low) sec=ss_ll; vdd=1.71; temp=-40 ;;
  ff_hot_lowv) sec=ff_hh; vdd=1.71; temp=85 ;;
  sf)          sec=sf;    vdd=1.8;  temp=27 ;;
  fs)          sec=fs;    vdd=1.8;  temp=27 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
ddir=$(cd "$(dirname "$deck")" && pwd)
name=$(basename "$deck" .sp)
tag=$corner
for kv in "$@"; do tag="${tag}_$(echo "$kv" | tr '=' '-')"; done
outdir=${BLOCKS_OUT:-$root/build/blocks}
out=$outdir/$name.$tag
mkdir -p "$outdir"
# the deck's .lib, .temp, .param vdd and PARAM lines set to the corner; includes absolute
{
  echo "s|^\.lib .*sky130\.lib\.spice tt\$|.lib $root/benches/blocks/corners.lib $sec|"
  echo "s|^\.temp .*|.temp $temp|"
  echo "s|^\.param vdd=.*|.param vdd=$vdd|"
  echo "s|^\.include \.\./|.include $ddir/../|"
  for kv in "$@"; do
    k=${kv%%=*}; v=${kv#*=}
    grep -q "^\.param $k=" "$deck" || { echo "no .param $k in $deck" >&2; exit 2; }
    echo "s|^\.param $k=.*|.param $k=$v|"
  done
} > "$out.sed"
sed -f "$out.sed" "$deck" > "$out.sp"
grep -q "corners.lib $sec" "$out.sp" || { echo "no '.lib ... tt' line replaced in $deck" >&2; exit 2; }
cd "$(dirname "$out")"
# fails on an ngspice error or when no figure is printed
ngspice -b "$out.sp" > "$out.log" 2>&1 || { echo "ngspice failed: $out.log" >&2; exit 1; }
if grep -qiE "^error|[^a-z]error[: ]|Transient op|no such (vector|variable)|timestep too small|singular matrix|aborted" "$out.log"; then
  grep -iE "error|Transient op|no such|failed" "$out.log" | head -5 >&2
  echo "ngspice reported an error: $out.log" >&2; exit 1
fi
grep -E '^[a-z0-9_]+ = ' "$out.log" | sed "s/^/$corner $*: /" || { echo "no figures in $out.log" >&2; exit 1; }
