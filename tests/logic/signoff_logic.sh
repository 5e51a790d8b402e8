#!/bin/sh
# The readout's Icarus bench for signoff (bench "logic"): builds tests/logic/tb_readout.sv with
# rtl/readout.sv in $SIGNOFF_DIR, runs it, and prints the reset test's count as the figure
# unknown_after_reset. The bench's check count is printed as a note only: the specification's
# logic_bench row asks for the sequencer around the column model, which is not built yet.
# Exits non-zero when the build or the run fails or a count is missing.
set -eu
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -s tb_readout -o "$out/tb_readout.vvp" rtl/readout.sv tests/logic/tb_readout.sv 2>"$out/iverilog.log" || { cat "$out/iverilog.log"; exit 1; }
vvp -n "$out/tb_readout.vvp" >"$out/tb_readout.log" 2>&1 || { cat "$out/tb_readout.log"; exit 1; }
fails=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/tb_readout.log")
unk=$(sed -n 's/^unknown_after_reset = \([0-9][0-9]*\)$/\1/p' "$out/tb_readout.log")
[ -n "$fails" ] && [ -n "$unk" ] || { echo "logic: counts missing from the bench's output" >&2; exit 1; }
echo "# readout bench (behavioural column stand-in): $fails failed checks"
echo "unknown_after_reset = $unk"
