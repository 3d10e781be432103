#!/bin/sh
# CPU time of the calling ngspice

# Split /proc/PID/stat after the command name, which sits in parentheses and
# may hold spaces. The parent's pid is then field 2, user and system time 12 and 13.
fields() {
  stat=$(cat "/proc/$1/stat") || return 1
  echo "${stat##*) }"
}

# find the ngspice process above this shell
pid=$$
while [ "$(cat "/proc/$pid/comm" 2>/dev/null)" != ngspice ]; do
  if [ "$pid" -le 1 ] || ! rest=$(fields "$pid"); then
    echo "error: cpu_time.sh finds no ngspice process above it"
    exit 1
  fi
  set -- $rest
  pid=$2
done

# print its user and system time in clock ticks
set -- $(fields "$pid")
echo "ngspice cpu time: $((${12} + ${13})) ticks, $(getconf CLK_TCK) a second"
