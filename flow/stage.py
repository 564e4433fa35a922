import os
import resource
import subprocess
import sys
import time

name = sys.argv[1]
command = sys.argv[2:]
start = time.monotonic()
status = subprocess.call(command)
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = usage.ru_utime + usage.ru_stime
print(f"stage {name}: nproc {len(os.sched_getaffinity(0))}, wall {wall:.1f} s, cpu {cpu:.1f} s ({cpu / 60:.2f} CPU-minutes), exit {status}", flush=True)
sys.exit(status)
