#!/usr/bin/env bash
# Gate-level run of the sequencer from its RTL: synthesis, SDF at three Liberty corners, Icarus
set -euo pipefail

bench=${1:?usage: sequencer_bench.sh bench|reset OUT}
out=${2:?usage: sequencer_bench.sh bench|reset OUT}
case "$bench" in
  bench) top=plumwell_sequencer_tb; sources=(model/plumwell_core.sv tb/plumwell_sequencer_tb.sv) ;;
  reset) top=plumwell_sequencer_reset_tb; sources=(tb/plumwell_sequencer_reset_tb.sv) ;;
  *) echo "sequencer_bench: unknown bench $bench" >&2; exit 2 ;;
esac

pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
for tool in yosys sta iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "sequencer_bench: $tool is not installed" >&2; exit 1; }
done
for file in "${sources[@]}" rtl/plumwell_sequencer.sv "$pdk/verilog/sky130_fd_sc_hd.v" "$pdk/verilog/primitives.v"; do
  [ -f "$file" ] || { echo "sequencer_bench: $file is missing" >&2; exit 1; }
done
mkdir -p "$out"

# synthesis from the RTL as it stands, so that a patched copy is what gets simulated
LIBERTY="$pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" SEQUENCER_BUILD="$out" TMPDIR=/tmp \
  yosys -q -l "$out/synth.log" -c scripts/synth_sequencer.tcl

# Icarus cannot choose a value from the empty typical field of the SDF header's voltage, process and
# temperature, so those informative lines are dropped
for corner in tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95; do
  LIBERTY="$pdk/lib/sky130_fd_sc_hd__$corner.lib" NETLIST="$out/plumwell_sequencer_sim.v" SDF="$out/$corner.raw.sdf" \
    sta -no_init -no_splash -exit scripts/sequencer_sdf.tcl > "$out/sta_$corner.log" 2>&1
  grep -v '^ *(\(VOLTAGE\|PROCESS\|TEMPERATURE\) ' "$out/$corner.raw.sdf" > "$out/$corner.sdf"
  grep -q IOPATH "$out/$corner.sdf" || { echo "sequencer_bench: no delays in $corner.sdf" >&2; exit 1; }
done

# kit models with their specify blocks; -s keeps the kit's other cells out of elaboration
iverilog -g2012 -gspecify -ginterconnect -s "$top" -o "$out/$bench.vvp" \
  "$pdk/verilog/primitives.v" "$pdk/verilog/sky130_fd_sc_hd.v" "$out/plumwell_sequencer_sim.v" "${sources[@]}" \
  > "$out/iverilog_$bench.log" 2>&1 || { grep -v "warning: \(Choosing typ\|Timing checks\)" "$out/iverilog_$bench.log" >&2; exit 1; }

vvp -n "$out/$bench.vvp" +sdf_dir="$out" ${SEQUENCER_BENCH_ARGS:-} > "$out/$bench.log" 2>&1 || { tail -20 "$out/$bench.log" >&2; exit 1; }
grep -q '^\(failures\|unknown_outputs\) = [0-9]*$' "$out/$bench.log" || { tail -20 "$out/$bench.log" >&2; exit 1; }
grep -E '^[a-z_]+ = -?[0-9]+$' "$out/$bench.log"
