#!/usr/bin/env bash
# ======================================================================
# test.sh : short checks of the logic bench itself
# ======================================================================

set -u
cd "$(dirname "$0")/../.."

bench=build/bin/logic_bench
tables=tests/cases/logic/synthetic
figures="failures zq_timeout_flagged training_clocks_nominal training_clocks_retry training_clocks_two_windows recentre_clocks"

case "$1" in

    # every case prints one line and every figure is printed
    runs)
        output=$($bench --tables $tables) || exit 1
        for name in $figures; do
            echo "$output" | grep -Eq "^$name = [0-9]+$" || { echo "no figure $name"; exit 1; }
        done
        cases=$(echo "$output" | grep -c '^case ')
        [ "$cases" -ge 60 ] || { echo "only $cases cases"; exit 1; }
        bad=$(echo "$output" | grep '^case ' | grep -Evc '^case [^ ]+ (pass|FAIL .+)$')
        [ "$bad" -eq 0 ] || { echo "$bad malformed case lines"; exit 1; }
        ;;

    # tables that cannot be read make every case that needs them fail
    missing_tables)
        output=$($bench --tables build/no_such_tables) || exit 1
        failures=$(echo "$output" | sed -n 's/^failures = //p')
        passes=$(echo "$output" | grep -c ' pass$')
        [ "$passes" -le 1 ] || { echo "$passes cases passed without tables"; exit 1; }
        [ "${failures:-0}" -ge 60 ] || { echo "failures = ${failures:-none}"; exit 1; }
        echo "$output" | grep -q '^zq_timeout_flagged = 0$' || { echo "ZQ flag set without tables"; exit 1; }
        ;;

    # every case passes on the block tables from random initial values,
    # but for the listed misses, which are run again on their own by
    # 'case NAME' and named in tests/known_misses
    random_init)
        seed=${2:?seed}
        output=$($bench --tables tests/cases/blocks --random-init "$seed") || exit 1
        listed=$(sed -n 's/^bash tests\/logic\/test\.sh case //p' tests/known_misses 2>/dev/null | sort)
        failing=$(echo "$output" | sed -n 's/^case \([^ ]*\) FAIL .*/\1/p' | sort)
        unlisted=$(comm -23 <(echo "$failing") <(echo "$listed") | grep -v '^$')
        passing=$(comm -13 <(echo "$failing") <(echo "$listed") | grep -v '^$')
        [ -z "$unlisted" ] || { echo "$output" | grep -v ' pass$'; exit 1; }
        [ -z "$passing" ] || { echo "listed misses that now pass: $passing"; exit 1; }
        [ -z "$failing" ] || echo "listed misses: $(echo $failing)"
        cases=$(echo "$output" | grep -c ' pass$')
        [ "$cases" -ge 60 ] || { echo "only $cases cases"; exit 1; }
        ;;

    # one case on the block tables
    case)
        name=${2:?case}
        output=$($bench --tables tests/cases/blocks --case "$name") || exit 1
        echo "$output" | grep '^case '
        echo "$output" | grep -qx "case $name pass"
        ;;

    # a seed of 0 would draw one from the clock, so it is refused
    random_init_seed)
        for seed in 0 -3 12x ''; do
            $bench --tables $tables --random-init "$seed" >/dev/null 2>&1
            [ $? -eq 2 ] || { echo "seed '$seed' was taken"; exit 1; }
        done
        ;;

    # the synthetic tables are those the generator writes
    tables)
        scratch=$(mktemp -d)
        python3 tests/cases/logic/make_tables.py "$scratch" || exit 1
        diff -r "$scratch" $tables; status=$?
        rm -rf "$scratch"
        exit $status
        ;;

    *)
        echo "unknown test $1"; exit 2 ;;
esac
