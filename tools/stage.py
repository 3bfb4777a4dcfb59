"""Stage timer."""

import resource
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print("usage: stage.py NAME -- COMMAND...", file=sys.stderr)
        return 2
    name, command = argv[0], argv[2:]
    print(f"stage {name}: {' '.join(command)}", flush=True)

    # run the stage
    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"stage {name}: cannot start {command[0]}: {error}", file=sys.stderr)
        status = 127
    wall = time.monotonic() - start

    # sum child cpu time
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # A command killed by a signal comes back negative, so report it the way a shell does.
    if status < 0:
        status = 128 - status
    print(f"stage {name}: wall {wall:.1f} s, cpu {cpu:.1f} core-s, exit {status}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
