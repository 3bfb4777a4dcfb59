"""ngspice session in pipe mode."""

import os
import re
import subprocess
from pathlib import Path

from .corners import CharError

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set wr_singlescale
set wr_vecnames
"""

# lines that ngspice prints on a clean run
ROUTINE = [
    r"",
    r"Note: Compatibility modes selected: .*",
    r"Circuit: .*",
    r"option SCALE: Scale is set to .*",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"Initial Transient Solution",
    r"-+",
    r"Node\s+Voltage",
    r"----\s+-------",
    r"\S+\s+[-+0-9.eE]+",
    r"No\. of Data Rows : \d+",
    r"Reference value : .*",
    r"ngspice \d+ -> .*",
    r"ngspice \d+ ->",
]
ROUTINE_RE = [re.compile(pattern + r"\s*$") for pattern in ROUTINE]


def echoed_tail(line, sent):
    """ngspice's line editor echoes a long command as '<' and its last characters."""
    text = line.strip()
    return text.startswith("<") and len(text) > 1 and any(
        command.endswith(text[1:].strip()) for command in sent)


def routine(line):
    return any(pattern.match(line.strip()) for pattern in ROUTINE_RE)


class Session:
    """One ngspice process, one thread, fed commands through a pipe."""

    def __init__(self, folder, deck, label, command=("ngspice",)):
        self.folder = Path(folder).resolve()
        self.label = label
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.folder / "ngspice.log", "w")
        self.count = 0
        env = dict(os.environ, OMP_NUM_THREADS="1", TERM="dumb")
        try:
            self.process = subprocess.Popen(
                ["stdbuf", "-oL", *command, "-p", str(Path(deck).resolve())], cwd=self.folder, env=env,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except OSError as error:
            raise CharError(f"{label}: cannot start ngspice: {error}") from error
        try:
            self.run([])
        except CharError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def run(self, commands, accept=None):
        """Send commands, return what ngspice printed, and fail on any line not known."""
        self.count += 1
        mark = f"@@done{self.count}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise CharError(f"{self.label}: ngspice stopped") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharError(f"{self.label}: ngspice stopped: {' | '.join(lines[-3:])}")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == mark:
                break
            lines.append(line)
        sent = {command.strip() for command in commands} | {f"echo {mark}"}
        for line in lines:
            if line.strip() in sent or echoed_tail(line, sent):
                continue
            if accept and accept.match(line.strip()):
                continue
            if not routine(line):
                raise CharError(f"{self.label}: unparsed ngspice line: {line.strip()}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def read_data(path, names, label):
    """Read a wrdata file with one scale column; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{label}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharError(f"{label}: {path.name} is empty")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise CharError(f"{label}: {path.name} has columns {header}, expected {names}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise CharError(f"{label}: {path.name} line {number} unparsed: {line.strip()}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CharError(f"{label}: {path.name} line {number} unparsed: {line.strip()}") from error
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise CharError(f"{label}: {path.name} has fewer than two points")
    return columns
