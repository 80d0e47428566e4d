#!/bin/sh
# usage: flow/estimate.sh [build folder], from the repository root
set -eu
build=${1:-build/estimate}
lib_source="${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}/platforms/asap7/lib/NLDM"
mkdir -p "$build/lib" "$build/tmp"
build=$(cd "$build" && pwd)

# slow corner, RVT, as in the flow's worst-case library set
libraries=""
for name in AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 SIMPLE_RVT_SS_nldm_211120; do
  gzip -dc "$lib_source/asap7sc7p5t_$name.lib.gz" > "$build/lib/$name.lib"
  libraries="$libraries $build/lib/$name.lib"
done
cp "$lib_source/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib" "$build/lib/SEQ_RVT_SS_nldm_220123.lib"
sequential="$build/lib/SEQ_RVT_SS_nldm_220123.lib"
libraries="$libraries $sequential"

abc_libraries=""
for library in $libraries; do
  abc_libraries="$abc_libraries -liberty $library"
done

# abc writes its scratch files under TMPDIR
TMPDIR="$build/tmp" yosys -q -l "$build/yosys.log" -p "
  read_slang --top rovic_logic $(ls rtl/*.sv | tr '\n' ' ')
  synth -flatten -booth -extra-map +/choices/kogge-stone.v -top rovic_logic
  rename -wire -suffix _reg t:\$_*DFF*
  dfflibmap -liberty $sequential -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
  abc -D 1800 $abc_libraries -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
  setundef -zero
  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
  opt_clean -purge

  stat $(for library in $libraries; do printf -- '-liberty %s ' "$library"; done)
  write_verilog -noattr -noexpr -nohex -nodec $build/rovic_logic.v
"

cat > "$build/estimate.tcl" <<TCL
foreach library [list $libraries] { read_liberty \$library }
read_verilog $build/rovic_logic.v
link_design rovic_logic
source flow/estimate.sdc
source flow/estimate_report.tcl
TCL
sta -no_init -no_splash -exit "$build/estimate.tcl" > "$build/sta.log" 2>&1 || {
  tail -n 20 "$build/sta.log"
  exit 1
}
grep -v '^Warning' "$build/sta.log"
grep -q '^half_cycle_slack_ps = ' "$build/sta.log"
grep -q '^code_slack_ps = ' "$build/sta.log"
