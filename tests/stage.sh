#!/usr/bin/env bash
# Stage runner of make test
set -u
folder=build/stages

# Print one line per stage in the order given, then the open items
if [ "${1:-}" = summary ]; then
    shift
    status=0
    echo "make test: stages"
    printf '  %-22s %-7s %9s %9s  %s\n' stage verdict "CPU (s)" "wall (s)" "last line of its log"
    for name in "$@"; do
        verdict="none"
        cpu="-"
        wall="-"
        last="it left no verdict"
        if [ -f "$folder/$name.verdict" ]; then
            read -r verdict cpu wall code < "$folder/$name.verdict"
            last=$(grep -v '^[[:space:]]*$' "$folder/$name.log" 2>/dev/null | tail -n 1)
            [ -n "$last" ] || last="its log is empty"
        fi
        printf '  %-22s %-7s %9s %9s  %s\n' "$name" "$verdict" "$cpu" "$wall" "$last"
        [ "$verdict" = pass ] || status=1
    done
    echo "Open items in signoff/pending:"
    grep -vE '^\s*(#|$)' signoff/pending
    if [ $status -ne 0 ]; then
        echo "make test: FAIL, a stage failed or left no verdict"
    else
        echo "make test: every stage passed"
    fi
    exit $status
fi

# Run one stage with its log, then keep its exit status and its time
name=$1
shift
mkdir -p "$folder"
rm -f "$folder/$name.verdict" "$folder/$name.time"
TIMEFORMAT='%U %S %R'
{ time "$@" > "$folder/$name.log" 2>&1 ; } 2> "$folder/$name.time"
code=$?
# Take the times from the last line, below any message of a killed stage
read -r user system wall <<< "$(tail -n 1 "$folder/$name.time")"
cpu=$(awk -v u="$user" -v s="$system" 'BEGIN {printf "%.1f", u + s}')
verdict=pass
[ $code -eq 0 ] || verdict=fail
echo "$verdict $cpu $wall $code" > "$folder/$name.verdict"

# Print the log whole, for make's output of this target
cat "$folder/$name.log"
echo "stage $name: $verdict, exit $code, $cpu s of CPU in $wall s"
exit 0
