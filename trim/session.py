import os
import re
import subprocess
from pathlib import Path

from trim.common import AMPLIFIERS, TrimError
from trim.log import Undecided, parse_cycle

LOADED = "@@loaded"


class NgspicePipe:
    """One ngspice process in pipe mode on one deck: commands go in, what it prints comes back.

    The circuit is parsed once, so the mismatch draw and the parse time are
    shared by everything sent. What each send printed is kept as its own log.
    """

    def __init__(self, deck_text, workdir, ngspice=("ngspice",)):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / "session.sp").write_text(deck_text)
        self.ngspice = (ngspice,) if isinstance(ngspice, str) else tuple(ngspice)
        self.process = None
        self.starts = 0
        self.timepoints = 0
        self.iterations = 0
        self.start()

    def start(self):
        """Start ngspice on the deck, again after a stopped transient; every start parses anew."""
        self.close()
        self.starts += 1
        # PDK is set because the kit's spiceinit builds its OSDI paths from it
        # and the calling shell may point it at another kit.
        environment = dict(os.environ, PDK="ihp-sg13g2")
        command = [*self.ngspice, "-p", "session.sp"]
        try:
            self.process = subprocess.Popen(command, cwd=self.workdir, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except OSError as error:
            raise TrimError(f"cannot start {command[0]}: {error}") from error
        loaded = self._exchange([f"echo {LOADED}"], LOADED)
        (self.workdir / f"session{self.starts}.log").write_text(loaded)
        for line in loaded.splitlines():
            if "Error" in line or "error:" in line:
                raise TrimError(f"ngspice could not load {self.workdir / 'session.sp'}: {line.strip()}")

    def send(self, commands, name):
        """Run commands, keep what ngspice printed as NAME.log and return it."""
        sentinel = f"@@end {name}"
        text = self._exchange(list(commands) + [f"echo {sentinel}"], sentinel)
        (self.workdir / f"{name}.log").write_text(text)
        return text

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

    def _count_usage(self):
        # Taken before every quit, so a restarted transient's work is counted too.
        try:
            text = self._exchange(["rusage traniter tranpoints", "echo @@usage"], "@@usage")
        except TrimError:
            return
        for name, pattern in (("iterations", r"Transient iterations\s*=\s*(\d+)"),
                              ("timepoints", r"Transient timepoints\s*=\s*(\d+)")):
            match = re.search(pattern, text)
            if match:
                setattr(self, name, getattr(self, name) + int(match.group(1)))

    def close(self):
        if self.process is not None and self.process.poll() is None:
            self._count_usage()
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


class CycleSession(NgspicePipe):
    """One running transient; each comparison is one more sense-enable cycle of it.

    The operating point is found once. Between cycles the transient is paused
    with the amplifiers in reset, the test-pin and trim sources are moved, and
    it resumes through the next firing, so the inputs settle and the output
    latch keeps the previous result as on a tester.

    cycles.commands(diffs_mv, codes, attempt) fires and pauses with SAE still
    high, cycles.extend(attempt) keeps SAE high to the next look (None once the
    attempt's longest SAE is reached), and cycles.restart() forgets the
    transient. SAE falls with the next commands. An amplifier that has not
    decided, or whose latch has not followed, is looked at again later in the
    same firing, which is the firing a longer SAE would have given; past the
    longest SAE it is fired again with the next attempt's settings. A
    transient that stopped is started again from a new operating point.
    """

    def __init__(self, deck_text, cycles, workdir, ngspice=("ngspice",), attempts=None):
        self.cycles = cycles
        self.attempts = cycles.attempts if attempts is None else attempts
        self.retries = 0
        self.extensions = 0
        self.restarts = 0
        self.comparisons = 0
        self.last = None
        super().__init__(deck_text, workdir, ngspice)

    def start(self):
        super().start()
        self.cycles.restart()
        self.last = None

    def __call__(self, diffs_mv, codes):
        if len(diffs_mv) != AMPLIFIERS or len(codes) != AMPLIFIERS:
            raise TrimError(f"a comparison needs {AMPLIFIERS} differentials and {AMPLIFIERS} codes")
        self.comparisons += 1
        name = f"cmp{self.comparisons:04d}"
        for attempt in range(self.attempts):
            if attempt:
                self.retries += 1
            label = name if attempt == 0 else f"{name}.retry{attempt}"
            text = self.send(self.cycles.commands(list(diffs_mv), list(codes), attempt), label)
            looks = 0
            while True:
                try:
                    decisions, held = parse_cycle(text, latch=True)
                except Undecided as error:
                    if looks == 0:
                        self._check_held(error.held)
                    self.last = None
                    failure = error
                    extension = self.cycles.extend(attempt)
                    if extension is None:
                        break
                    looks += 1
                    self.extensions += 1
                    text = self.send(extension, f"{label}.look{looks}")
                    continue
                except TrimError as error:
                    failure = error
                    self.restarts += 1
                    self.start()
                    break
                if looks == 0:
                    self._check_held(held)
                self.last = decisions
                return decisions
        raise TrimError(f"{name}: {failure}")

    def _check_held(self, held):
        # Q of a cycle is read just before the next one fires, after the
        # amplifier reset, so a latch that loses or never takes its data fails.
        if self.last is None:
            return
        if held is None:
            raise TrimError("the log does not report what Q held of the previous comparison")
        if held != self.last:
            raise TrimError(f"Q held {held} after the reset, the amplifiers had decided {self.last}")

    def confirm(self):
        """Check that Q holds the last comparison through the reset, without firing again."""
        if self.last is None:
            return
        text = self.send(self.cycles.commands(None, None, 0), f"cmp{self.comparisons:04d}.held")
        self._check_held(parse_cycle(text, outputs=False)[1])
