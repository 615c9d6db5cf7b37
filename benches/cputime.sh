#!/bin/sh
# ----------------------------------------------------------------------------
# cputime.sh  CPU time of the ngspice run that calls it
# ----------------------------------------------------------------------------
# A deck cannot read its own /proc entry, because ngspice substitutes every $
# in a shell line, so this walks up from its own shell to the ngspice process.
pid=$$
while [ "$pid" -gt 1 ]; do
    set -- $(cat "/proc/$pid/stat")
    if [ "$2" = "(ngspice)" ]; then
        awk -v ticks=$((${14} + ${15})) -v hz="$(getconf CLK_TCK)" \
            'BEGIN { printf "ngspice CPU time: %.2f s\n", ticks / hz }'
        exit 0
    fi
    pid=$4
done
echo "cputime.sh: no ngspice process above this shell" >&2
exit 1
