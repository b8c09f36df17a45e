#!/bin/sh
# PASS_REGULAR_EXPRESSION alone ignores the exit status, so the status is printed last for the pattern to match
"$@"
echo "exit status $?"
