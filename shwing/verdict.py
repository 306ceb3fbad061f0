"""The one verdict type every gate returns."""
from __future__ import annotations

import dataclasses
import time
from contextlib import contextmanager


def state(passed: bool, ran: bool) -> str:
    """The word a report gives a check: PASS, FAIL, or FAIL (could not run)."""
    return "PASS" if passed else ("FAIL" if ran else "FAIL (could not run)")


@dataclasses.dataclass
class Verdict:
    gate: str                 # e.g. "drc", "lvs-netgen"
    subject: str              # what was checked (a cell name or a file)
    passed: bool
    lines: list[str] = dataclasses.field(default_factory=list)   # short readable report
    seconds: float = 0.0
    data: dict = dataclasses.field(default_factory=dict)         # figures for tests and tables
    ran: bool = True          # False: the check could not run (a crash, a missing tool, file or report);
                              # such a verdict never passes, and the CLI exits 2 on it

    def __post_init__(self):
        if not self.ran and self.passed:
            raise ValueError("a check that could not run cannot pass")

    def report(self) -> str:
        head = f"{self.gate} {self.subject}: {state(self.passed, self.ran)} ({self.seconds:.1f} s)"
        return "\n".join([head] + ["  " + ln for ln in self.lines])

    def __bool__(self) -> bool:   # a verdict is never used as a truth value by accident
        raise TypeError("use Verdict.passed")


def fail(gate: str, subject: str, *lines: str, **data) -> Verdict:
    return Verdict(gate, subject, False, list(lines), data=data)


def could_not_run(gate: str, subject: str, *lines: str, **data) -> Verdict:
    """The verdict of a check that could not run: a failure, marked so (the CLI exits 2 on it)."""
    return Verdict(gate, subject, False, list(lines), data=data, ran=False)


@contextmanager
def timed(gate: str, subject: str):
    """Run a gate body; any exception becomes a failing verdict, never a pass or a skip.

    Usage:
        with timed("drc", name) as box:
            ... box.verdict = Verdict(...)
        v = box.verdict
    """
    class Box:
        verdict: Verdict | None = None
    box = Box()
    t0 = time.monotonic()
    try:
        yield box
        if box.verdict is None:
            box.verdict = could_not_run(gate, subject, "gate returned no verdict")
    except Exception as exc:  # a crash is a failure
        box.verdict = could_not_run(gate, subject, f"gate could not run: {type(exc).__name__}: {exc}")
    box.verdict.seconds = time.monotonic() - t0
