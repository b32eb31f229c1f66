#!/usr/bin/env bash
# Shortest gap after an access of a row before a write of 1 to it meets 2 ns, at ss -40 C 1.08 V.
set -euo pipefail

usage() {
    echo "usage: studies/recovery_study.sh COMMIT [--samples N] [--step TIME] [--long-step TIME] [--long-from NS] [--cpus LIST]" >&2
    exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -ge 1 ] || usage
revision=$1
shift
samples=40
step=20p
long_step=50p
long_from=10000
cpus=
while [ $# -gt 0 ]; do
    [ $# -ge 2 ] || usage
    case $1 in
        --samples) samples=$2 ;;
        --step) step=$2 ;;
        --long-step) long_step=$2 ;;
        --long-from) long_from=$2 ;;
        --cpus) cpus=$2 ;;
        *) usage ;;
    esac
    shift 2
done
[[ $samples =~ ^[0-9]+$ ]] && [ "$samples" != 1 ] \
    || { echo "recovery_study: --samples takes 0 or a count of 2 or more, not $samples" >&2; exit 2; }
[[ $long_from =~ ^[0-9]+$ ]] || { echo "recovery_study: --long-from takes a gap in ns, not $long_from" >&2; exit 2; }
for value in "$step" "$long_step"; do
    [[ $value =~ ^[0-9.]+[pn]$ ]] || { echo "recovery_study: a step is a time in p or n, not $value" >&2; exit 2; }
done
commit=$(git -C "$root" rev-parse --verify --quiet "$revision^{commit}") \
    || { echo "recovery_study: $revision is not a commit" >&2; exit 2; }

limit=2.0
grid=(2 5 10 20 50 100 200 500 1000 2000 5000 10000 20000 50000 100000 200000 500000 1000000)
work=$root/build/study/recovery
spec=build/signoff/lcsram.sim.write_cell/spec/write_cell

# study copy
# The runs of earlier calls are kept while the copy is of the same commit, so
# that a broken-off study goes on where it stopped.
if [ "$(cat "$work/source_commit" 2>/dev/null)" != "$commit" ]; then
    rm -rf "$work"
    mkdir -p "$work"
    git -C "$root" archive "$commit" | tar -x -C "$work"
    echo "$commit" >"$work/source_commit"
fi
cd "$work"
mkdir -p build
make all update-netlist >build/study.make.log 2>&1 || { tail -20 build/study.make.log; exit 1; }
touch runs.txt

pin=()
[ -z "$cpus" ] || pin=(taskset -c "$cpus")

# runs.txt columns
# step, gap in ns, sample (0 is nominal), then the write of 1 from standby,
# after a read and after a write in ns, and N2 at the start after a read and
# after a write in V. An aborted run has "aborted" for its figures.
# Gaps above --long-from run at the long step, and only the rows at a gap's
# own step are read back. At 10 us the nominal write after a read took
# 1.065 ns at 20 ps and 1.055 ns at 50 ps, but a slow sample moved by up to
# 0.3 ns, so a long-gap sample near the limit wants a check at 20 ps.
step_of() {
    if [ "$1" -gt "$long_from" ]; then echo "$long_step"; else echo "$step"; fi
}

rows() {
    awk -v fine="$step" -v coarse="$long_step" -v from="$long_from" '$1 == ($2 + 0 > from + 0 ? coarse : fine)' runs.txt
}

# A sample whose write of 1 from standby misses the limit misses it at every
# gap, so it is listed apart and left out of the search.
stuck=,
usable() {
    rows | awk -v stuck="$stuck" 'index(stuck, "," $3 ",") == 0'
}

complete() {
    rows | awk -v gap="$1" -v count="$2" '
        $2 == gap && $3 <= count { seen[$3] = 1 }
        END { exit length(seen) != count + 1 }'
}

simulate() {
    local count=$1
    shift
    local gap tmax list folder name sample
    for tmax in "$step" "$long_step"; do
        list=
        for gap in "$@"; do
            [ "$(step_of "$gap")" = "$tmax" ] || continue
            complete "$gap" "$count" || list="$list${list:+,}${gap}n"
        done
        [ -n "$list" ] || continue
        echo "running gap $list at step $tmax, $count samples" >&2

        # signoff sim exits 1 on a missed row, and its figures are still wanted
        "${pin[@]}" signoff sim signoff/lcsram.toml write_cell --corner ss --at temp=-40 --at vdd=1.08 \
            --at "gap=$list" --at "tmax=$tmax" --samples "$count" >build/study.sim.log 2>&1 || true

        for folder in "$spec"/*_tmax_"${tmax}"_*/; do
            [ -d "$folder" ] || continue
            name=$(basename "$folder")
            gap=$(sed -n 's/.*_gap_\([0-9]*\)n_.*/\1/p' <<<"$name")
            [[ ,$list, == *,${gap}n,* ]] || continue
            sample=0
            case $name in *_sample_*) sample=${name##*_sample_} ;; esac
            awk -v step="$tmax" -v gap="$gap" -v sample="$sample" '
                /Timestep too small/ { aborted = 1 }
                /^write1_(standby_ns|after_read_ns|after_write_ns|after_read_n2_v|after_write_n2_v) = / { figure[$1] = $3 }
                END {
                    printf "%s %s %s", step, gap, sample
                    split("write1_standby_ns write1_after_read_ns write1_after_write_ns write1_after_read_n2_v write1_after_write_n2_v", names)
                    for (i = 1; i <= 5; i++)
                        printf " %s", (aborted || !(names[i] in figure)) ? "aborted" : figure[names[i]]
                    printf "\n"
                }' "$folder/run.log" >>runs.txt
        done
    done
}

# pass, fail or aborted over a range of samples
# Column 5 is the write after a read and 6 the write after a write. A sample
# that was not run at GAP counts as passing there if it passed at a shorter
# gap, since only the samples that still fail are run at longer gaps.
verdict() {
    usable | awk -v gap="$1" -v column="$2" -v first="$3" -v last="$4" -v limit="$limit" -v stuck="$stuck" '
        $3 >= first && $3 <= last {
            good = $column != "aborted" && $column + 0 <= limit
            if ($2 == gap) result[$3] = $column == "aborted" ? "aborted" : good ? "pass" : "fail"
            else if ($2 + 0 < gap + 0 && good) below[$3] = 1
        }
        END {
            for (s = first; s <= last; s++) {
                if (index(stuck, "," s ",")) continue
                if (s in result) status = result[s]
                else status = (s in below) ? "pass" : "aborted"
                if (status == "aborted") aborted = 1
                if (status == "fail") failed = 1
            }
            print aborted ? "aborted" : failed ? "fail" : "pass"
        }'
}

# samples run at GAP that miss the limit, after both accesses or one
failing() {
    usable | awk -v gap="$1" -v first="$2" -v last="$3" -v limit="$limit" -v columns="${4:-5 6}" '
        BEGIN { split(columns, wanted) }
        $2 == gap && $3 >= first && $3 <= last {
            for (i in wanted) if ($wanted[i] == "aborted" || $wanted[i] + 0 > limit) bad[$3] = 1
        }
        END { for (s = first; s <= last; s++) if (s in bad) { printf "%s%s", comma, s; comma = "," } }'
}

# sample count that covers the failing ones
# signoff sim takes 0 samples or 2 or more.
reach() {
    local count=${1##*,}
    [ "$count" != 1 ] || count=2
    [ -n "$count" ] || count=0
    echo "$count"
}

# A run that aborts on a time step is tried again TRIES - 1 times, each 1 ns
# later. Aborts come in bands of gap (90 to 250 ns at 20 ps) and at some long
# gaps (50 us at 50 ps), so a grid point that aborts is left out. Prints the
# gap used.
measure() {
    local count=$1 gap=$2 first=$3 tries=$4
    while [ "$tries" -gt 0 ]; do
        simulate "$count" "$gap"
        if [ "$(verdict "$gap" 5 "$first" "$count")" != aborted ] \
            && [ "$(verdict "$gap" 6 "$first" "$count")" != aborted ]; then
            echo "$gap"
            return 0
        fi
        gap=$((gap + 1))
        tries=$((tries - 1))
    done
    echo "recovery_study: gap $2 ns aborts at step $(step_of "$2")" >&2
    return 1
}

# geometric bisection to 10 %
# Only the samples up to the highest one failing at LOW are run.
bisect() {
    local first=$1 last=$2 column=$3 low=$4 high=$5 middle count
    while [ $((high * 10)) -gt $((low * 11)) ]; do
        count=$(reach "$(failing "$low" "$first" "$last" "$column")")
        middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%d", sqrt(a * b) + 0.5 }')
        middle=$(measure "$count" "$middle" "$first" 3) || exit 1
        if [ "$(verdict "$middle" "$column" "$first" "$last")" = pass ]; then
            high=$middle
        else
            low=$middle
        fi
    done
    echo "$low $high"
}

# last failing and first passing gap
bracket() {
    local first=$1 last=$2 column=$3 low=0 high= gap
    for gap in $(usable | awk '{ print $2 }' | sort -nu); do
        case $(verdict "$gap" "$column" "$first" "$last") in
            pass) [ -n "$high" ] || high=$gap ;;
            fail) low=$gap; high= ;;
        esac
    done
    echo "$low ${high:-none}"
}

# nominal grid and bisection
nominal_grid=()
for gap in "${grid[@]}"; do
    [ "$gap" -le $((long_from * 5)) ] && nominal_grid+=("$gap")
done
simulate 0 "${nominal_grid[@]}"
for gap in "${nominal_grid[@]}"; do
    measure 0 "$gap" 0 1 >/dev/null || true
done
declare -A nominal
for column in 5 6; do
    read -r low high < <(bracket 0 0 "$column")
    if [ "$high" = none ] || [ "$low" = 0 ]; then
        nominal[$column]="$low $high"
    else
        nominal[$column]=$(bisect 0 0 "$column" "$low" "$high")
    fi
done

# samples from the grid point below the nominal answer
# Upward until every sample meets after both accesses, then downward if none
# failed on the way.
answer=0
for column in 5 6; do
    high=${nominal[$column]#* }
    [ "$high" != none ] || high=$long_from
    [ "$high" -le "$answer" ] || answer=$high
done
start=${grid[0]}
for gap in "${grid[@]}"; do
    [ "$gap" -ge "$answer" ] || start=$gap
done
all_pass() {
    [ "$(verdict "$1" 5 1 "$samples")" = pass ] && [ "$(verdict "$1" 6 1 "$samples")" = pass ]
}
declare -A worst
if [ "$samples" -gt 0 ]; then
    count=$samples
    for gap in "${grid[@]}"; do
        [ "$gap" -ge "$start" ] || continue
        used=$(measure "$count" "$gap" 1 3) || exit 1
        [ "$stuck" != , ] || stuck=$(rows | awk -v gap="$used" -v limit="$limit" '
            BEGIN { printf "," }
            $2 == gap && $3 > 0 && ($4 == "aborted" || $4 + 0 > limit) { printf "%s,", $3 }')
        all_pass "$used" && break
        count=$(reach "$(failing "$used" 1 "$samples")")
    done
    for ((index = ${#grid[@]} - 1; index >= 0; index--)); do
        [ "${grid[index]}" -lt "$start" ] || continue
        all_pass "$start" || break
        start=$(measure "$samples" "${grid[index]}" 1 3) || exit 1
    done

    for column in 5 6; do
        read -r low high < <(bracket 1 "$samples" "$column")
        if [ "$high" = none ] || [ "$low" = 0 ]; then
            worst[$column]="$low $high"
        else
            worst[$column]=$(bisect 1 "$samples" "$column" "$low" "$high")
        fi
    done
fi

# table
echo "# ss -40 C 1.08 V, extracted cell from $(git -C "$root" rev-parse --short "$commit"), step $step, above $long_from ns $long_step, limit $limit ns"
printf '%-8s %-9s %-9s %-9s %-9s %-9s %s\n' gap_ns standby after_read after_write read_n2_v write_n2_v step
rows | awk '$3 == 0 && !seen[$2]++' | sort -n -k2 \
    | awk '{ printf "%-8s %-9s %-9s %-9s %-9s %-9s %s\n", $2, $4, $5, $6, $7, $8, $1 }'
echo
name=([5]=after_read [6]=after_write)
span() {
    if [ "$2" = none ]; then
        echo "fails at every gap run"
    elif [ "$1" = 0 ]; then
        echo "meets from $2 ns, the shortest gap run"
    else
        echo "fails at $1 ns, meets at $2 ns"
    fi
}
for column in 5 6; do
    echo "nominal ${name[$column]}: $(span ${nominal[$column]})"
done
if [ "$samples" -gt 0 ]; then
    for column in 5 6; do
        read -r low high <<<"${worst[$column]}"
        echo "worst of $samples samples ${name[$column]}: $(span "$low" "$high"), failing at $low ns: $(failing "$low" 1 "$samples" "$column")"
    done
    [ "$stuck" = , ] || echo "left out, the write from standby misses $limit ns: ${stuck:1:-1}"

    # shortest gap of each sample
    echo
    echo "shortest measured gap of each sample, after_read after_write"
    for sample in $(seq 1 "$samples"); do
        line="sample $sample"
        [[ $stuck != *,$sample,* ]] || { echo "$line standby"; continue; }
        for column in 5 6; do
            shortest=$(usable | awk -v sample="$sample" -v column="$column" -v limit="$limit" '
                $3 == sample { print $2, ($column != "aborted" && $column + 0 <= limit) }' \
                | sort -k1,1nr | awk '
                    { if (!$2) { stopped = 1; exit } shortest = $1 }
                    END { print shortest == "" ? "none" : (stopped ? "" : "<=") shortest }')
            line="$line $shortest"
        done
        echo "$line"
    done
fi

# processor time
times >build/study.times
echo
echo "cpu: $(tail -1 build/study.times)"
