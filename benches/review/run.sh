#!/usr/bin/env bash
# =============================================================================
# run.sh: review schematic runs, printed as name = value
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
benches=$root/benches/review
run_dir=${REVIEW_RUN_DIR:-$root/build/review_runs}
out_end_limit=0.12

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

dice_names() {
    local search
    echo profile_charge_fc
    for search in 0101_x1lift 0101_x2pull 0101_x1lift_x2pull 0101_x2pull_x3lift \
                  0101_x3lift_x4pull 0101_x4pull_x1lift 0101_x1lift_x3lift 1010_x1pull_x2lift \
                  1010_x2lift_x3pull 1010_x3pull_x4lift 1010_x4lift_x1pull 1010_x2lift_x4lift; do
        echo "qcrit_fc_$search"
    done
}

bank_names() {
    local well path figure
    for well in cw100f cw300f cw400f; do
        for path in r0 r100 r1k r3k r10k ropen; do
            for figure in droop_mv q_path_fc out_end_v; do
                echo "${figure}_${well}_${path}"
            done
        done
        for figure in q_per_output_fc droop_hand_mv c_eff_ff; do
            echo "${figure}_${well}"
        done
    done
}

# Reads the "figure" lines of one log, joins all fields but the last into the
# name and fails on an ngspice error, a garbled value or a missing name.
parse_figures() {
    local log=$1 names=$2
    [ -s "$log" ] || fail "no log $log"
    if grep -q -i -E "error|failed|aborted|no such" "$log"; then
        grep -i -E "error|failed|aborted|no such" "$log" | head -5 >&2
        fail "ngspice reported a problem in $log"
    fi

    awk -v names="$names" -v limit="$out_end_limit" '
        BEGIN {
            count = split(names, wanted, " ")
            for (i = 1; i <= count; i++) expected[wanted[i]] = 1
            number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
        }
        $1 == "figure" {
            if (NF < 3) { print "garbled line: " $0 > "/dev/stderr"; bad = 1; next }
            name = $2
            for (i = 3; i < NF; i++) name = name "_" $i
            value = $NF
            if (!(name in expected)) { print "unexpected figure " name > "/dev/stderr"; bad = 1; next }
            if (name in seen) { print "repeated figure " name > "/dev/stderr"; bad = 1; next }
            if (value != "none" && value !~ number) {
                print "garbled value " name " " value > "/dev/stderr"; bad = 1; next
            }
            if (name ~ /^out_end_v_/ && (value == "none" || value + 0 >= limit + 0)) {
                print "bank output did not fall: " name " " value > "/dev/stderr"; bad = 1
            }
            seen[name] = value
            order[++found] = name
        }
        END {
            for (i = 1; i <= count; i++) {
                if (!(wanted[i] in seen)) { print "missing figure " wanted[i] > "/dev/stderr"; bad = 1 }
            }
            if (bad) exit 1
            for (i = 1; i <= found; i++) {
                value = seen[order[i]]
                if (value != "none") value = sprintf("%.4g", value)
                printf "%s = %s\n", order[i], value
            }
        }
    ' "$log" || fail "figures of $log rejected"
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

run_deck() {
    local deck=$1
    ( cd "$run_dir" && ngspice -b "$deck.sp" > "$deck.log" 2>&1 ) \
        || fail "ngspice exited with an error on $deck, see $run_dir/$deck.log"
}

main() {
    command -v ngspice > /dev/null || fail "ngspice not found"
    export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
    export PDK=ihp-sg13g2
    export OMP_NUM_THREADS=1
    local kit=$PDK_ROOT/$PDK/libs.tech/ngspice
    [ -f "$kit/.spiceinit" ] || fail "no .spiceinit under $kit"

    # the kit init loads the device models, the added line keeps one thread
    mkdir -p "$run_dir"
    cp "$kit/.spiceinit" "$run_dir/.spiceinit"
    echo "set num_threads=1" >> "$run_dir/.spiceinit"
    cp "$benches/dice_adjacent.sp" "$benches/bank50_well_droop.sp" "$run_dir/"
    ngspice -v 2>&1 | grep -o "ngspice-[0-9][0-9.]*" | head -1 > "$run_dir/ngspice_version"

    run_deck dice_adjacent &
    local dice_job=$!
    run_deck bank50_well_droop &
    local bank_job=$!
    wait $dice_job || fail "dice_adjacent run failed"
    wait $bank_job || fail "bank50_well_droop run failed"

    echo "ngspice = $(cat "$run_dir/ngspice_version")"
    parse_figures "$run_dir/dice_adjacent.log" "$(dice_names | tr '\n' ' ')"
    parse_figures "$run_dir/bank50_well_droop.log" "$(bank_names | tr '\n' ' ')"
}

# "run.sh parse LOG dice|bank" checks one log without running ngspice
if [ "${1:-}" = parse ]; then
    [ $# -eq 3 ] || fail "usage: run.sh parse LOG dice|bank"
    case $3 in
        dice) parse_figures "$2" "$(dice_names | tr '\n' ' ')" ;;
        bank) parse_figures "$2" "$(bank_names | tr '\n' ' ')" ;;
        *)    fail "unknown log kind $3" ;;
    esac
else
    main
fi
