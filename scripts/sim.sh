#!/usr/bin/env bash
# signoff sim with progress
#
# signoff sim prints a bench's figures only when all its runs have ended, while each run writes
# its own progress lines to command.log as it goes. Show those logs every two seconds, and
# signoff sim's own output after them. Usage: bash scripts/sim.sh CONFIG BENCH... [options]
set -uo pipefail

if [ $# -lt 2 ]; then
    echo "usage: bash scripts/sim.sh CONFIG BENCH... [signoff sim options]" >&2
    exit 2
fi
config=$1
shift
benches=()
while [ $# -gt 0 ] && [[ $1 != -* ]]; do
    benches+=("$1")
    shift
done
if [ ${#benches[@]} -eq 0 ]; then
    echo "sim: no bench named; give one after the configuration, as make bench BENCH=detector does" >&2
    exit 2
fi

# The run's folder: the one given with --out, or the one that signoff sim would choose
out=
previous=
for word in "$@"; do
    case "$word" in
        --out=*) out=${word#--out=} ;;
        *) [ "$previous" = --out ] && out=$word ;;
    esac
    previous=$word
done
options=()
if [ -z "$out" ]; then
    joined=$(IFS=+; echo "${benches[*]}")
    joined=${joined//[^[:alnum:]_+-]/_}
    out="build/signoff/$(basename "$config" .toml).sim.${joined:0:80}"
    options=(--out "$out")
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
touch "$work/start"
parent=$$

# Print the lines of each command.log written since the start, then those of signoff sim's own
# output, that are not shown yet. The last pass, after signoff sim has ended, also prints a last
# line without its newline.
follow() {
    declare -A shown=()
    local last=0 log tag

    show() {
        local file=$1 prefix=$2 count
        count=$(wc -l < "$file" 2>/dev/null) || return 0
        [ "$last" -eq 1 ] && count=1000000000
        awk -v from="${shown[$file]:-0}" -v to="$count" -v prefix="$prefix" \
            'NR > from && NR <= to { print prefix $0 }' "$file" 2>/dev/null
        shown[$file]=$count
    }

    while :; do
        if [ -e "$work/done" ] || ! kill -0 "$parent" 2>/dev/null; then
            last=1
        fi
        [ -e "$work/start" ] || break
        while IFS= read -r -d '' log; do
            tag=${log#"$out"/spec/}
            show "$log" "${tag%/command.log} | "
        done < <(find "$out" -name command.log -newer "$work/start" -print0 2>/dev/null | sort -z)
        show "$work/signoff.log" ""
        [ "$last" -eq 1 ] && break
        sleep 2
    done
}

echo "sim: each run's log under $out is shown as it grows; signoff sim prints its figures at the end"
follow &
follower=$!
status=0
signoff sim "${options[@]}" "$config" "${benches[@]}" "$@" > "$work/signoff.log" 2>&1 || status=$?
touch "$work/done"
wait "$follower"
exit "$status"
