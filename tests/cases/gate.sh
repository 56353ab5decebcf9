#!/bin/sh
# Runs its arguments once the file named by $GATE exists, so that a test can hold a build at its
# jobs. It creates $GATE.waiting when it starts to wait, and stops waiting after 2400 polls.
touch "$GATE.waiting"
polls=0
while [ ! -e "$GATE" ] && [ "$polls" -lt 2400 ]; do
    sleep 0.05
    polls=$((polls + 1))
done
exec "$@"
