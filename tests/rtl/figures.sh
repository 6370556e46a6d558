#!/bin/sh
# figures.sh LOG NAME [NAME ...]
# Prints "NAME = N" for each NAME from a bench log in which the line
# "NAME = N" (N a non-negative integer) occurs exactly once. Fails, with a
# message naming the log and the figure, when the log is missing or empty,
# or a figure is absent, repeated or not an integer.
# With MAX0=1 in the environment it also fails when a figure is not 0.
set -u
log=${1:-}
[ -n "$log" ] || { echo "figures.sh: no log given" >&2; exit 2; }
shift
[ $# -gt 0 ] || { echo "figures.sh: no figure named for $log" >&2; exit 2; }
[ -s "$log" ] || { echo "figures.sh: log $log missing or empty" >&2; exit 1; }
rc=0
for name in "$@"; do
    lines=$(grep -c "^$name = " "$log")
    if [ "$lines" -ne 1 ]; then
        echo "figures.sh: $log: '$name = N' found $lines times (need 1)" >&2
        rc=1; continue
    fi
    val=$(sed -n "s/^$name = //p" "$log")
    case "$val" in
        ''|*[!0-9]*)
            echo "figures.sh: $log: '$name = $val' is not a count" >&2
            rc=1; continue ;;
    esac
    echo "$name = $val"
    if [ "${MAX0:-0}" = 1 ] && [ "$val" -ne 0 ]; then
        echo "figures.sh: $log: $name = $val, not 0" >&2
        rc=1
    fi
done
exit $rc
