"""Deliberate test bug: damages a copy of the sim gate's measurements ({corner: {name: value}}, the
input of shwing.gates.sim.evaluate), without a simulator run. set_reading puts one reading (e.g. the
level after the edge of case 0, `after0`) at a value given in volts; drop_reading deletes one reading
(e.g. the delay of case 3, `delay3`), as a .meas that found no crossing leaves it out; drop_corner
deletes every reading of one corner, as a corner not simulated. Each returns a deep copy and leaves the
measurements it is given as they were.
tests/test_sim.py imports this module by path after checking this header, and applies it to a copy.
"""
import copy


def set_reading(measured: dict, corner: str, name: str, volts: float) -> dict:
    out = copy.deepcopy(measured)
    if name not in out[corner]:
        raise KeyError(f"no reading {name} at {corner}")
    out[corner][name] = volts
    return out


def drop_reading(measured: dict, corner: str, name: str) -> dict:
    out = copy.deepcopy(measured)
    del out[corner][name]
    return out


def drop_corner(measured: dict, corner: str) -> dict:
    out = copy.deepcopy(measured)
    del out[corner]
    return out
