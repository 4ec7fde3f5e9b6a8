#!/bin/sh
# CPU minutes of the calling ngspice process, for doc/cpu_table.md

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
if [ "$pid" -le 1 ]; then
  echo "# CPU minutes not found: no ngspice parent" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "# %.2f CPU minutes\n", ($14 + $15) / tick / 60 }' /proc/"$pid"/stat
