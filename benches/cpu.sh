#!/bin/sh
# Own user and system time of the ngspice run that calls this script, into cpu.txt.
# ngspice's shell line runs through sh -c, which may or may not exec us, so the process is
# found by walking up from our parent to the first one named ngspice.
pid=$PPID
for step in 1 2 3; do
    name=$(cat /proc/$pid/comm 2>/dev/null) || break
    case "$name" in
    ngspice*)
        # fields after the command name, which sits in parentheses
        stat=$(sed 's/^.*) //' /proc/$pid/stat)
        ticks=$(getconf CLK_TCK)
        echo "$stat" | awk -v ticks="$ticks" '{ printf "user_s %.3f\nsystem_s %.3f\n", $12 / ticks, $13 / ticks }' > cpu.txt
        exit 0
        ;;
    esac
    pid=$(sed 's/^.*) //' /proc/$pid/stat | awk '{ print $2 }')
done
echo "no ngspice process above $$" >&2
exit 1
