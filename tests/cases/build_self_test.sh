#!/usr/bin/env bash
# Build the self-test VVP image for d_cosim
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"

# Compile the RTL with Icarus
mkdir -p build/rtl
echo "iverilog: rtl/self_test.sv -> build/rtl/self_test.vvp"
iverilog -g2012 -o build/rtl/self_test.vvp rtl/self_test.sv
echo "built build/rtl/self_test.vvp"
