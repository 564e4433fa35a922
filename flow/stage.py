import os
import resource
import subprocess
import sys
import time

if len(sys.argv) < 3:
    sys.exit("usage: python3 flow/stage.py NAME COMMAND [ARGUMENT ...]")
name = sys.argv[1]
command = sys.argv[2:]
start = time.monotonic()
try:
    status = subprocess.call(command)
except OSError as error:
    sys.exit(f"stage {name}: cannot run {command[0]}: {error.strerror}")
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = usage.ru_utime + usage.ru_stime
print(f"stage {name}: nproc {len(os.sched_getaffinity(0))}, wall {wall:.1f} s, cpu {cpu:.1f} s ({cpu / 60:.2f} CPU-minutes), exit {status}", flush=True)
sys.exit(status)
