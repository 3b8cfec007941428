import os
import subprocess
from pathlib import Path

from trim.common import AMPLIFIERS, TrimError
from trim.log import parse_decisions

LOADED = "@@loaded"


class NgspiceSession:
    """One ngspice process in pipe mode; each comparison alters sources and reruns the transient.

    The circuit is parsed once, so the mismatch draw and the parse time are
    shared by every comparison of the session. The output of each comparison
    is kept as its own log and parsed like a batch log.
    """

    def __init__(self, deck_text, build_commands, workdir, ngspice=("ngspice",), attempts=1):
        self.build_commands = build_commands
        self.attempts = attempts
        self.retries = 0
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.comparisons = 0
        deck = self.workdir / "session.sp"
        deck.write_text(deck_text)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        command = [*((ngspice,) if isinstance(ngspice, str) else ngspice), "-p", deck.name]
        try:
            self.process = subprocess.Popen(command, cwd=self.workdir, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except OSError as error:
            raise TrimError(f"cannot start {command[0]}: {error}") from error
        load = self._exchange([f"echo {LOADED}"], LOADED)
        (self.workdir / "session.log").write_text(load)

    def _exchange(self, commands, sentinel):
        try:
            for line in commands:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise TrimError(f"ngspice in {self.workdir} stopped taking commands: {error}") from error
        captured = []
        for line in self.process.stdout:
            if line.strip() == sentinel:
                return "".join(captured)
            captured.append(line)
        self.process.wait()
        tail = "".join(captured[-5:]).strip()
        raise TrimError(f"ngspice in {self.workdir} ended (status {self.process.returncode}) before {sentinel}: {tail}")

    def __call__(self, diffs_mv, codes):
        if len(diffs_mv) != AMPLIFIERS or len(codes) != AMPLIFIERS:
            raise TrimError(f"a comparison needs {AMPLIFIERS} differentials and {AMPLIFIERS} codes")
        self.comparisons += 1
        name = f"cmp{self.comparisons:04d}"
        sentinel = f"@@end {name}"
        # A comparison whose transient stopped or whose amplifier did not
        # decide is fired again with the caller's next, slower settings
        # (build_commands(diffs, codes, attempt)); every attempt keeps its log.
        for attempt in range(self.attempts):
            commands = list(self.build_commands(list(diffs_mv), list(codes), attempt))
            text = self._exchange(commands + ["destroy all", f"echo {sentinel}"], sentinel)
            log = self.workdir / (f"{name}.log" if attempt == 0 else f"{name}.retry{attempt}.log")
            log.write_text(text)
            try:
                return parse_decisions(text)
            except TrimError as error:
                failure = error
                if attempt + 1 < self.attempts:
                    self.retries += 1
        raise TrimError(f"{name}: {failure}")

    def run(self, commands):
        """Run any commands in the session and return what ngspice printed."""
        self.runs = getattr(self, "runs", 0) + 1
        sentinel = f"@@run {self.runs:04d}"
        text = self._exchange(list(commands) + ["destroy all", f"echo {sentinel}"], sentinel)
        (self.workdir / f"run{self.runs:04d}.log").write_text(text)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
