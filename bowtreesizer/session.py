# ngspice session

import os
import subprocess
import time
from pathlib import Path

from . import bench

# Parsing the kit's subcircuits for the whole core takes about 30 s, while
# one discharge of it takes a few seconds. A session therefore loads the
# deck once in ngspice's pipe mode and runs many analyses on it, each
# closed by an echoed marker that the reader waits for.
DONE = "SESSION_DONE"


class Session:
    """One ngspice process in pipe mode, loaded with one deck, that runs lists of commands."""

    def __init__(self, name, deck, runs=bench.RUNS, ngspice="ngspice", expected=()):
        bench.check_settings(deck)
        self.name = name
        self.folder = Path(runs) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.spice").write_text(deck)
        self.transcript = open(self.folder / "transcript.txt", "w")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([ngspice, "-p", "deck.spice"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.transcript.close()
            raise bench.BenchError(f"{name}: {ngspice} is not on PATH") from None
        self.printed = ""
        self.loaded = self.command(["echo loaded"], expected, "load")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def command(self, lines, expected, label, check=True):
        """Send lines, wait for their marker and return the results that they echoed.

        What ngspice printed is kept in self.printed. A listing, such as that
        of the options, is read without the check for trouble, whose words
        it holds.
        """
        self.count += 1
        marker = f"{DONE} {self.count}"
        text = "\n".join(list(lines) + ["destroy all", f"echo {marker}"]) + "\n"
        self.transcript.write(f"* {label}\n{text}")
        started = time.monotonic()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise bench.BenchError(f"{self.name}: ngspice has exited, see {self.folder}") from None

        # read until the marker, keeping what ngspice printed
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(output))
                self.transcript.flush()
                raise bench.BenchError(f"{self.name}: ngspice ended during {label}, see {self.folder}")
            if line.strip() == marker:
                break
            output.append(line)
        printed = self.printed = "".join(output)
        self.transcript.write(printed)
        self.transcript.write(f"* {label} took {time.monotonic() - started:.2f} s\n")
        self.transcript.flush()

        # check what this step printed
        trouble = [line.strip() for line in printed.splitlines() if bench.TROUBLE.search(line)]
        if check and trouble:
            raise bench.BenchError(f"{self.name}: ngspice reported during {label}: {'; '.join(trouble[:5])}")
        return bench.parse(printed, expected, f"{self.name} {label}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.transcript.close()
