"""Run one command and print a line as each ngspice run under its output folder ends.

    python3 scripts/watch.py OUT -- COMMAND ...

signoff sim prints its figures when the last of its runs is done, so a make target of many
runs would say nothing for many minutes. This runs COMMAND as it is, passing its output and
exit status through, and meanwhile looks every few seconds at the run.log of each ngspice run
under OUT/spec: a log that ends with ngspice's closing note of a .control section has ended,
one that holds "timestep too small" or "aborted" has stopped. It judges nothing: the command's
own output and status are the result.
"""

import glob
import os
import subprocess
import sys
import time

POLL_S = 5
TAIL_BYTES = 4096
ENDED = "Simulation executed from .control section"
STOPPED = ("timestep too small", "simulation(s) aborted")


def tail(path):
    try:
        with open(path, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            size = handle.tell()
            handle.seek(max(0, size - TAIL_BYTES))
            return handle.read().decode(errors="replace")
    except OSError:
        return ""


def state(text):
    if any(word in text for word in STOPPED):
        return "stopped"
    if ENDED in text:
        return "ended"
    return None


class Watch:
    def __init__(self, out):
        self.spec = os.path.join(out, "spec")
        self.seen = {}
        self.reported = set()
        self.start = time.monotonic()
        # a log present at the start with the same mtime is a leftover of an earlier run in OUT;
        # a file's mtime comes from the kernel's coarse clock, which can lag time.time() by a
        # tick, so a log written just after the start is not told by comparing with the clock
        self.before = dict(self.logs())

    def logs(self):
        for path in sorted(glob.glob(os.path.join(self.spec, "**", "run.log"), recursive=True)):
            try:
                yield path, os.path.getmtime(path)
            except OSError:
                continue

    def poll(self):
        for path, mtime in self.logs():
            if path in self.reported or self.before.get(path) == mtime or self.seen.get(path) == mtime:
                continue
            self.seen[path] = mtime
            result = state(tail(path))
            if result:
                self.reported.add(path)
                name = os.path.relpath(os.path.dirname(path), self.spec)
                elapsed = int(time.monotonic() - self.start)
                print(f"[{elapsed // 60}:{elapsed % 60:02d}] {name} {result} "
                      f"({len(self.reported)} runs ended)", flush=True)


def main(argv):
    if len(argv) < 4 or argv[2] != "--":
        print("usage: python3 scripts/watch.py OUT -- COMMAND ...", file=sys.stderr)
        return 2
    watch = Watch(argv[1])
    print(f"running {' '.join(argv[3:])}; a line as each run ends", flush=True)
    process = subprocess.Popen(argv[3:])
    while process.poll() is None:
        time.sleep(POLL_S)
        watch.poll()
    watch.poll()
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
