# helpers of the process tests, sourced by them

# the processes that a failing test ends, the run and its worker
started=""

fail()
{
    echo "$*" >&2
    for process in $started; do
        alive "$process" && kill -s KILL "$process"
    done
    exit 1
}

# running, and neither gone nor a zombie
alive()
{
    state=$(cut -d ' ' -f 3 "/proc/$1/stat" 2>/dev/null)
    [ -n "$state" ] && [ "$state" != Z ]
}

# waits for a line matching the pattern in the log while the process lives, at most 120 s
wait_for_line()
{
    pattern=$1
    log=$2
    process=$3
    tries=0
    until grep -q -- "$pattern" "$log"; do
        alive "$process" || { cat "$log" >&2; fail "process $process ended before '$pattern' appeared in $log"; }
        [ "$tries" -lt 1200 ] || fail "'$pattern' did not appear in $log within 120 s"
        sleep 0.1
        tries=$((tries + 1))
    done
}

# waits at most the given seconds for the process to end; false when it still runs
wait_for_end()
{
    tries=0
    while alive "$1"; do
        [ "$tries" -lt $(($2 * 10)) ] || return 1
        sleep 0.1
        tries=$((tries + 1))
    done
}

# the process id of the worker of KIT/CORNER in the run's log
worker_of()
{
    sed -n "s|^$1: worker \([0-9][0-9]*\) started\$|\1|p" "$2" | head -n 1
}

# the cache holds at least one entry, every one whole, and no temporary file
check_cache()
{
    "$tool" cache check --cache "$1" > "$1.check" 2>&1 || { cat "$1.check" >&2; fail "cache check failed on $1"; }
    entries=$(sed -n 's|.*: \([0-9][0-9]*\) whole \(entr[a-z]*\).*|\1 \2|p' "$1.check")
    case $entries in
        [1-9]*) ;;
        *) fail "the cache $1 holds no entry" ;;
    esac
    leftover=$(find "$1" -name '*.tmp.*')
    [ -z "$leftover" ] || fail "temporary files left in the cache: $leftover"
}
