* CPU seconds of this ngspice run as cpu_s, from the kernel's count for the shell's parent
* The control language drops the blanks around an equals sign, so the sign is written as chr(61).
.control
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = int(stat(os.getppid()).rsplit(')', 1)[1].split()[1]); fields = stat(parent).rsplit(')', 1)[1].split(); ticks = int(fields[11]) + int(fields[12]); stat(parent).startswith('%d (ngspice)' % parent) and print('\\ncpu_s', chr(61), '%.1f' % (ticks / os.sysconf('SC_CLK_TCK')))"
.endc
