#!/usr/bin/env bash
# Run the review cases and the bench
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
cd "$here"
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
corners=("tt 27 1.8" "ss -40 1.6" "ss 125 1.6")

# case 1 at every corner
for corner in "${corners[@]}"; do
    echo "== case 1, $corner"
    ./run_bench.sh case1_charge_share.sp $corner latch_unbuf.cdl mux2_unbuf.cdl mux4_unbuf.cdl
done

# case 2 at tt with both drivers
echo "== case 2, minimum inverter"
RUN_TAG=min ./run_bench.sh case2_sta_split.sp tt 27 1.8 mux2_unbuf.cdl drv_min.cdl
echo "== case 2, sky130_fd_sc_hd__inv_1"
RUN_TAG=inv1 ./run_bench.sh case2_sta_split.sp tt 27 1.8 mux2_unbuf.cdl drv_inv1.cdl "$hd"

# bench at every corner
for corner in "${corners[@]}"; do
    echo "== latch_mux_load, $corner"
    ./run_bench.sh ../../../benches/latch_mux_load.sp $corner
done
