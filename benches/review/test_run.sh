#!/usr/bin/env bash
# =============================================================================
# test_run.sh: figure checks of run.sh on made-up logs
# =============================================================================

set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
misses=0

expect() {
    local want=$1 label=$2 log=$3 kind=$4
    if "$here/run.sh" parse "$log" "$kind" > /dev/null 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$want" ]; then
        echo "ok    $label"
    else
        echo "MISS  $label (wanted $want, got $got)"
        misses=$((misses + 1))
    fi
}

# -----------------------------------------------------------------------------
# Made-up logs
# -----------------------------------------------------------------------------

dice_log() {
    local search
    echo "figure profile_charge_fc 200"
    for search in 0101_x1lift 0101_x2pull 0101_x1lift_x2pull 0101_x2pull_x3lift \
                  0101_x3lift_x4pull 0101_x4pull_x1lift 0101_x1lift_x3lift 1010_x1pull_x2lift \
                  1010_x2lift_x3pull 1010_x3pull_x4lift 1010_x4lift_x1pull 1010_x2lift_x4lift; do
        echo "figure qcrit_fc_$search 12.5"
    done
}

# $1 is the final output voltage written for every bank run
bank_log() {
    local well path
    for well in cw100f cw300f cw400f; do
        for path in r0 r100 r1k r3k r10k ropen; do
            echo "figure droop_mv $well $path 50.0"
            echo "figure q_path_fc $well $path 17.4"
            echo "figure out_end_v $well $path $1"
        done
        echo "figure q_per_output_fc $well 0.35"
        echo "figure droop_hand_mv $well 174"
        echo "figure c_eff_ff $well 141"
    done
}

dice_log                                  > "$work/dice_good"
dice_log | sed '2s/12.5$/none/'           > "$work/dice_none"
dice_log | sed '3d'                       > "$work/dice_missing"
dice_log | sed '2s/12.5$/12,5/'           > "$work/dice_garbled"
dice_log | sed '4s/12.5$//'               > "$work/dice_no_value"
{ dice_log; dice_log | head -1; }         > "$work/dice_repeated"
{ dice_log; echo "figure qcrit_fc_0101_x4lift 3"; } > "$work/dice_unexpected"
{ echo "Error: no such vector v(x5)"; dice_log; } > "$work/dice_error"
{ dice_log; echo " meas tran v1 find v(x1) at=2.2n failed!"; } > "$work/dice_meas_failed"
: > "$work/empty"

bank_log -2.6e-06                         > "$work/bank_good"
bank_log 0.1199                           > "$work/bank_just_under"
bank_log 0.1201                           > "$work/bank_just_over"
bank_log none                             > "$work/bank_out_none"

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

expect pass "dice log complete"                "$work/dice_good"        dice
expect pass "dice search without a flip"       "$work/dice_none"        dice
expect fail "dice figure missing"              "$work/dice_missing"     dice
expect fail "dice value garbled"               "$work/dice_garbled"     dice
expect fail "dice value left out"              "$work/dice_no_value"    dice
expect fail "dice figure repeated"             "$work/dice_repeated"    dice
expect fail "dice figure not expected"         "$work/dice_unexpected"  dice
expect fail "ngspice error in log"             "$work/dice_error"       dice
expect fail "failed measurement in log"        "$work/dice_meas_failed" dice
expect fail "empty log"                        "$work/empty"            dice
expect fail "log not written"                  "$work/absent"           dice
expect fail "dice log read as bank log"        "$work/dice_good"        bank
expect pass "bank log complete"                "$work/bank_good"        bank
expect pass "bank output just under 0.12 V"    "$work/bank_just_under"  bank
expect fail "bank output just over 0.12 V"     "$work/bank_just_over"   bank
expect fail "bank output not measured"         "$work/bank_out_none"    bank
expect fail "unknown log kind"                 "$work/bank_good"        nokind

echo "misses = $misses"
[ "$misses" -eq 0 ]
