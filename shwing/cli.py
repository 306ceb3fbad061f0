"""A thin command line over the library: `shwing GATE ...` or `python -m shwing GATE ...`.

Every gate module in shwing.gates exposes NAME, HELP, add_arguments(parser) and run(args) -> Verdict; the
commands `build` (shwing.build) and `views` (shwing.viewset) expose HELP, add_arguments and run(args) -> exit code.
The command prints the verdict's report and exits 0 on a pass, 1 on a miss, 2 when the gate could not run:
a verdict marked so (Verdict.ran is False: a crash, a missing tool, file or report inside the gate), or an
exception that escapes the gate's run(), which is printed as one line to standard error.
"""
from __future__ import annotations

import argparse
import importlib
import sys

GATES = ["drc", "cutsize", "lvs", "sim", "lef", "liberty", "verilog", "xor", "block", "drvbench", "kitchar"]
COMMANDS = {"build": "build", "views": "viewset"}     # command: module in shwing


def _module(name: str):
    return importlib.import_module(f"shwing.gates.{name}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="shwing", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    mods = {}
    for name in GATES:
        mod = _module(name)
        mods[name] = mod
        p = sub.add_parser(name, help=mod.HELP)
        mod.add_arguments(p)
    for name, module in COMMANDS.items():
        mod = importlib.import_module(f"shwing.{module}")
        mods[name] = mod
        p = sub.add_parser(name, help=mod.HELP)
        mod.add_arguments(p)
    args = ap.parse_args(argv)
    try:
        result = mods[args.cmd].run(args)
    except Exception as exc:      # a gate that cannot run is neither a pass nor a miss
        msg = " ".join(str(exc).split())
        print(f"shwing {args.cmd}: could not run: {type(exc).__name__}: {msg}", file=sys.stderr)
        return 2
    if isinstance(result, int):
        return result
    print(result.report())
    if result.passed:
        return 0
    return 1 if result.ran else 2


if __name__ == "__main__":
    sys.exit(main())
