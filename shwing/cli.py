"""A thin command line over the library: `shwing GATE ...` or `python -m shwing GATE ...`.

Every gate module in shwing.gates exposes NAME, HELP, add_arguments(parser) and run(args) -> Verdict.
The command prints the verdict's report and exits 0 on a pass, 1 on a miss, 2 when the gate could not run.
"""
from __future__ import annotations

import argparse
import importlib
import sys

GATES = ["drc", "lvs", "sim", "lef", "liberty", "verilog", "xor", "block"]
COMMANDS = ["build"]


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
    for name in COMMANDS:
        mod = importlib.import_module(f"shwing.{name}")
        mods[name] = mod
        p = sub.add_parser(name, help=mod.HELP)
        mod.add_arguments(p)
    args = ap.parse_args(argv)
    result = mods[args.cmd].run(args)
    if isinstance(result, int):
        return result
    print(result.report())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
