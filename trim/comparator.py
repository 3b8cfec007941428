import os
import subprocess
from pathlib import Path

from trim.common import AMPLIFIERS, TrimError
from trim.log import parse_decisions


class NgspiceComparator:
    """One ngspice transient per comparison, all four amplifiers fired together."""

    def __init__(self, build_deck, workdir, ngspice=("ngspice",)):
        self.build_deck = build_deck
        self.workdir = Path(workdir)
        self.ngspice = (ngspice,) if isinstance(ngspice, str) else tuple(ngspice)
        self.comparisons = 0

    def __call__(self, diffs_mv: list[float], codes: list[int]) -> list[int]:
        if len(diffs_mv) != AMPLIFIERS or len(codes) != AMPLIFIERS:
            raise TrimError(f"a comparison needs {AMPLIFIERS} differentials and {AMPLIFIERS} codes")

        self.comparisons += 1
        name = f"cmp{self.comparisons:04d}"
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        self.workdir.mkdir(parents=True, exist_ok=True)
        deck.write_text(self.build_deck(list(diffs_mv), list(codes)))

        # A log left in the folder by an earlier run would be parsed as this
        # one's, so it is removed before ngspice starts.
        log.unlink(missing_ok=True)

        # PDK is set because the kit's spiceinit builds its OSDI paths from it
        # and the calling shell may point it at another kit.
        environment = dict(os.environ, PDK="ihp-sg13g2")
        command = [*self.ngspice, "-b", deck.name, "-o", log.name]
        try:
            result = subprocess.run(command, cwd=self.workdir, env=environment, capture_output=True, text=True)
        except OSError as error:
            raise TrimError(f"{name}: cannot start {self.ngspice[0]}: {error}") from error

        if result.returncode != 0:
            message = f"{name}: ngspice exited with status {result.returncode}"
            stderr = result.stderr.strip().splitlines()
            if stderr:
                message += f" ({stderr[-1]})"
            if log.is_file():
                message += f", see {log}"
            raise TrimError(message)
        if not log.is_file():
            raise TrimError(f"{name}: ngspice wrote no log {log}")
        try:
            return parse_decisions(log.read_text(errors="replace"))
        except TrimError as error:
            raise TrimError(f"{name}: {error}") from error
