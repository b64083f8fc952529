#!/usr/bin/env bash
# Supply rejection study
set -u
cd "$(dirname "$0")/../.."
export OMP_NUM_THREADS=1 MULCAS_JOBS=3 LC_ALL=C
study=studies/psrr
logs=build/psrr
status=0
mkdir -p "$logs"

echo "psrr study at commit $(git rev-parse HEAD)"
if ! git diff --quiet HEAD -- .; then
    echo "note: the worktree differs from that commit"
fi

# Tabulate one variant's figures at every point from what signoff sim leaves
table() {
    local variant=$1 files=() bench
    for bench in psrr gain noise settle inl; do
        files+=("build/signoff/psrr_$variant.sim.$bench/spec/values.csv")
    done
    awk -F, -v variant="$variant" '
        BEGIN {
            split("psrr gain current input_capacitance follower_drop noise settling inl", rows, " ")
            for (i in rows) wanted[rows[i]] = 1
        }
        $1 in wanted {
            if ($3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
                printf "  error: %s at %s is not a number (%s)\n", $1, $2, $3
                bad = 1
            }
            value[$1, $2] = $3
            if ($1 == "psrr") points[++count] = $2
        }
        END {
            if (count != 15) {
                printf "  error: %d points of psrr for %s, not 15\n", count, variant
                exit 1
            }
            printf "  %-20s %9s %9s %9s %9s %9s %9s %9s %9s\n", "point", "psrr_db", "gain", "idd_ua", "cin_pf", \
                "vsf_v", "vn_uv", "settle_us", "inl_pct"
            for (p = 1; p <= count; p++) {
                line = sprintf("  %-20s", points[p])
                for (i = 1; i <= 8; i++) {
                    if (!((rows[i], points[p]) in value)) {
                        printf "  error: no %s at %s for %s\n", rows[i], points[p], variant
                        bad = 1
                        continue
                    }
                    line = line sprintf(" %9.5g", value[rows[i], points[p]])
                }
                print line
            }
            exit bad
        }' "${files[@]}"
}

# Size the specifications with a raised gain
for spec in "$study/column_amp_gain8p5.spec" "$study/column_amp_gain9.spec"; do
    name=$(basename "$spec" .spec)
    echo "== size $spec"
    if ! bin/mulcas characterise "$spec" > "$logs/$name.characterise.txt" 2>&1; then
        echo "  characterise failed, see $logs/$name.characterise.txt"
        status=1
        continue
    fi
    if bin/mulcas size "$spec" > "$logs/$name.size.txt" 2>&1; then
        echo "  sized: $(grep 'worst INL' "$logs/$name.size.txt")"
    else
        echo "  stopped: $(tail -n 1 "$logs/$name.size.txt")"
    fi
done

# Simulate every variant on its schematic at every point
variants="baseline:cells/column_amp.spice
ratio12:$study/column_amp_ratio12.spice
ratio13:$study/column_amp_ratio13.spice
filter:$study/column_amp_filter.spice
short:$study/column_amp_short.spice
short_ratio17:$study/column_amp_short_ratio17.spice"
for entry in $variants; do
    variant=${entry%%:*}
    schematic=${entry#*:}
    echo "== $variant: $schematic"
    for bench in gain inl noise settle psrr; do
        log="$logs/$variant.$bench.txt"
        signoff sim "$study/study.toml" "$bench" --schematic -j 3 -D "variant=$variant" -D "schematic=$schematic" > "$log" 2>&1
        code=$?
        grep '^row ' "$log" | sed 's/^/  /'
        if [ "$code" -ne 0 ]; then
            echo "  signoff sim $bench exited $code, for a missed row or a failed run (see $log)"
        fi
    done
    table "$variant" || status=1
done

echo "psrr study finished with status $status"
exit $status
