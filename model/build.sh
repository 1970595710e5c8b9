#!/bin/sh
# ==============================================================================
# build.sh : Verilator build of the model runs with the control logic
# ==============================================================================
set -eu

if [ $# -ne 1 ]; then
    echo "usage: model/build.sh OUTDIR   (RTL=folder overrides rtl/)" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out=$1
rtl=${RTL:-$root/rtl}

if [ ! -f "$rtl/pitquad_ctrl.sv" ]; then
    echo "build.sh: no pitquad_ctrl.sv in $rtl" >&2
    exit 1
fi
command -v verilator >/dev/null || { echo "build.sh: verilator not found" >&2; exit 1; }

mkdir -p "$out"

# Package first, then the blocks, the plant top and the testbench
models="$here/model_params.sv $here/vco_model.sv $here/ampdet_model.sv $here/div_model.sv \
        $here/pfd_model.sv $here/cp_model.sv $here/lpf_model.sv $here/pitquad_model.sv"
logic=$(ls "$rtl"/*.sv)

# -O1 for the C++ keeps the build near a minute on one core; -march=native is never used
verilator --binary --timing -Wno-fatal -Wno-ZERODLY \
    --top-module tb_model --Mdir "$out/obj" -o ../model_run --build-jobs 1 \
    -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1" \
    -I"$rtl" $models $logic "$here/tb_model.sv"

echo "build.sh: $out/model_run"
