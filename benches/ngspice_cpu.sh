#!/bin/sh
# ngspice_cpu.sh: print the CPU time that the ngspice run calling it has used so far, as the figure sim_cpu_s.
#
# A deck bench ends its .control with `shell sh $ROOT/benches/ngspice_cpu.sh`, so that its log (run.log in
# signoff's run folder) records the simulator's CPU seconds (user and system, from the kernel's account of the
# process: /proc/PID/stat fields 14 and 15 in clock ticks); the README's table of the benches' CPU minutes is
# read from these figures. ngspice's own `rusage cputime` prints nothing in this machine's build, and ngspice
# reads $PPID in a control line as one of its own variables, so the script finds the process itself: the
# nearest ngspice above this shell. It fails (exit 1, nothing printed on stdout) when there is none.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null) || break
  [ -n "$pid" ] || break
  if [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ]; then
    # a newline first: ngspice's progress report on stderr leaves its line open
    awk -v t="$(getconf CLK_TCK)" '{printf "\nsim_cpu_s = %.2f\n", ($14 + $15) / t}' "/proc/$pid/stat"
    exit 0
  fi
done
echo "ngspice_cpu.sh: no ngspice process above this shell" >&2
exit 1
