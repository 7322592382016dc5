#!/usr/bin/env bash
# each block's shortest bench at every crossing corner, one run at a time
set -u -o pipefail
cd "$(dirname "$0")/../.."
config=benches/crossings/crossings.toml
status=0
for corner in ss_hot ff_hot_low fs_hot sf_cold res_high res_low; do
    for bench in block_charge_reference block_sl_driver block_write_driver block_row_decoder block_rbl_sense block_out_latch disturb search_row; do
        signoff sim "$config" "$bench" --corner "$corner" 2>&1 | grep -E "^($bench|row) " || status=1
    done
done
exit $status
