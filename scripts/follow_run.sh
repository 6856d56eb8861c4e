#!/usr/bin/env bash
# run a signoff command in the background and show a bench's step and progress lines while it runs
# usage: follow_run.sh LOG -- COMMAND...
set -uo pipefail
log=$1
shift 2
"$@" &
pid=$!
while kill -0 "$pid" 2>/dev/null && [ ! -e "$log" ]; do
    sleep 1
done
if [ -e "$log" ]; then
    tail -n +1 -F --pid="$pid" "$log" 2>/dev/null | grep --line-buffered -E '^(# |progress:|note:)' &
    follower=$!
fi
wait "$pid"
status=$?
[ -n "${follower:-}" ] && wait "$follower"
exit "$status"
