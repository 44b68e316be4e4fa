#!/usr/bin/env bash
# usage: rtl/run_bench.sh sequencer|sequencer_reset, from the project root
set -euo pipefail

bench=$1
root=$PWD
out=${SIGNOFF_DIR:-build/$bench}

case $bench in
    sequencer)
        sources=(rtl/sequencer.sv model/channel.sv rtl/sequencer_tb.sv)
        figures=(failures checks)
        ;;
    sequencer_reset)
        sources=(rtl/sequencer.sv rtl/sequencer_reset_tb.sv)
        figures=(unknown_outputs)
        ;;
    *)
        echo "run_bench: no bench named $bench" >&2
        exit 2
        ;;
esac

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s "${bench}_tb" -o "$out/$bench.vvp" "${sources[@]}"

cd "$out"
vvp -n "$bench.vvp" +params="$root/tests/cases/model_bench.params" +seed=1 | tee "$bench.log"

# a run that stops early prints no figure
for figure in "${figures[@]}"; do
    if [ "$(grep -cE "^$figure = [0-9]+$" "$bench.log")" != 1 ]; then
        echo "run_bench: $bench did not print $figure once" >&2
        exit 1
    fi
done
