#!/usr/bin/env bash
# review/record.sh NAME COMMAND... (from the project's root)
set -u
name=$1
shift
[ $# -gt 0 ] || { echo "record.sh: no command for $name" >&2; exit 2; }

# The record is written aside and moved in once the run has ended, so a
# failed or stopped run leaves its failure in doc/runs and never an empty file.
mkdir -p build/records doc/runs
partial=build/records/$name.txt
: > "$partial"

finish() {
    mv "$partial" "doc/runs/$name.txt"
}
trap 'echo "# stopped by a signal before the run ended" >> "$partial"; finish; exit 130' INT TERM HUP

# A failed command is recorded and the rest still run.
worst=0
for command in "$@"; do
    echo "# $command" >> "$partial"
    bash -o pipefail -c "$command" >> "$partial" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        echo "# failed with exit status $status" >> "$partial"
        worst=$status
    fi
done

finish
tail -n 40 "doc/runs/$name.txt"
exit $worst
