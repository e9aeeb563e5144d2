#!/usr/bin/env bash
# seqflow: the sequencer (rtl/seq.sv) from RTL to GDS on ihp-sg13g2 with OpenROAD-flow-scripts,
# the kit's KLayout DRC on the final GDS, and the routed result timed by OpenSTA at the slow and
# fast corners. Prints the bench's figures as "name = value"; exits non-zero if any step fails.
#   usage: flow/seqflow.sh [FOLDER]   (default: $SIGNOFF_DIR under signoff, else build/flow)
# Steps: synth, floorplan, place, cts, route, finish (make, from ORFS at $FLOW_HOME, used where it
# lies; flow/seqroute.sh), then the RTL bench (benches/seqsim) on the routed netlist, then DRC (main and extra rules, no density: a block without fill, one thread), then
# flow/sta.tcl. Logs: FOLDER/flow.log and logs/, gates/, drc/, sta.log.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME (OpenROAD-flow-scripts) is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
python_kl=${PYTHON_EXE:-python3}            # needs the klayout module (DRC)

res=$out/results/ihp-sg13g2/seq/base
drc_dir=$out/drc
# every run starts clean: no result of an earlier run can stand in for this one's (flow/seqroute.sh
# clears the flow's own folders)
rm -rf "$out/gates" "$drc_dir" "$out/sta.log"

echo "# seqflow: ORFS in $out (log: $out/flow.log)"
# the flow itself, and its checks on the files it leaves: flow/seqroute.sh (exits non-zero on failure)
bash "$root/flow/seqroute.sh" "$out"

echo "# seqflow: the RTL bench on the routed netlist (Icarus, the kit's cell models, zero delay)"
cells_v=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out/gates"
# -gno-specify: timing is OpenSTA's business below (Icarus says 'sorry' to the models' specify paths)
iverilog -g2012 -gno-specify -s seq_tb -o "$out/gates/seq_tb.vvp" "$root/benches/seqsim/seq_tb.sv" \
  "$res/6_final.v" "$cells_v/sg13g2_stdcell.v" "$cells_v/sg13g2_udp.v" > "$out/gates/compile.log" 2>&1 \
  || { tail -n 20 "$out/gates/compile.log"; echo "seqflow: the routed netlist did not compile" >&2; exit 1; }
vvp -n "$out/gates/seq_tb.vvp" > "$out/gates/sim.log" 2>&1 \
  || { tail -n 20 "$out/gates/sim.log"; echo "seqflow: the gate-level bench did not run" >&2; exit 1; }
gate_line=$(grep -E '^failures = [0-9]+$' "$out/gates/sim.log" || true)
[ -n "$gate_line" ] || { echo "seqflow: the gate-level bench printed no failure count" >&2; exit 1; }
echo "# routed netlist, RTL bench: $gate_line"
[ "$gate_line" = "failures = 0" ] \
  || { head -n 20 "$out/gates/sim.log"; echo "seqflow: the routed netlist fails the RTL bench" >&2; exit 1; }

echo "# seqflow: KLayout DRC, the kit's deck on one thread (log: $drc_dir/drc.log)"
mkdir -p "$drc_dir"
rc=0
"$python_kl" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$res/6_final.gds" \
  --topcell=seq --run_dir="$drc_dir" --mp=1 --density_thr=1 --no_density > "$drc_dir/drc.log" 2>&1 || rc=$?
# run_drc.py exits 1 on violations too: the count comes from its report, which must be there and
# read; a missing or unreadable report fails the bench, it is never 0 violations
"$python_kl" - "$drc_dir" "$rc" <<'PY'
import glob, sys
import klayout.rdb as rdb
folder, rc = sys.argv[1], int(sys.argv[2])
reports = sorted(glob.glob(folder + "/*_full.lyrdb")) or sorted(glob.glob(folder + "/*.lyrdb"))
if len(reports) != 1:
    sys.exit(f"seqflow: DRC left {len(reports)} reports in {folder} (exit {rc}), expected one")
db = rdb.ReportDatabase("drc")
db.load(reports[0])
if db.num_items() == 0 and rc != 0:
    sys.exit(f"seqflow: DRC exited {rc} with an empty report {reports[0]}")
cats = {}
for item in db.each_item():
    name = db.category_by_id(item.category_id()).name()
    cats[name] = cats.get(name, 0) + 1
for name, n in sorted(cats.items()):
    print(f"# drc {name}: {n}")
print(f"drc_violations = {db.num_items()}")
PY

echo "# seqflow: OpenSTA on the routed result, slow and fast (log: $out/sta.log)"
SEQ_RESULTS=$res SEQ_OUT=$out SEQ_SDC="$root/flow/constraint.sdc" \
  openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta.log" 2>&1 \
  || { tail -n 20 "$out/sta.log"; echo "seqflow: timing failed (see $out/sta.log)" >&2; exit 1; }
grep -E '^(# |[a-z_]+ = )' "$out/sta.log"

# CPU of every step above (this shell's finished children: make, openroad, yosys, klayout)
times > "$out/times.txt"   # a builtin, redirected: not a subshell, so its children are ours
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/);
  printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$out/times.txt"
