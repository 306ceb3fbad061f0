"""Deliberate test bug: damages a copy of an SDC text in the form of OpenSTA's write_sdc output (as the
block gate's sdc_check.tcl writes it), in place, and prints what it did. tests/test_sdc.py runs this on
a copy and the block gate's SDC comparison must name the damage.
MODE, a command that SPEC 2.7 does not set, added at the end:
  max_capacitance_design: set_max_capacitance 0.200000 [current_design]
  max_capacitance_port:   set_max_capacitance 0.100000 [get_ports {q[1]}]
  max_fanout:             set_max_fanout 8.000000 [current_design]
  load:                   set_load -pin_load 0.010000 [get_ports {q[0]}]
  max_transition_port:    set_max_transition 0.300000 [get_ports {d[0]}]
  derate_cell_delay:      set_timing_derate -cell_delay -early 0.900000
  derate_early_again:     set_timing_derate -early 0.950000 (a second early derate)
  input_transition:       set_input_transition 0.100000 [get_ports {d[2]}]
  clock_uncertainty:      set_clock_uncertainty 0.100000 core_clock
MODE, a term that SPEC 2.7 sets, taken away or moved:
  drop_terms:             the late derate, the max transition and q[0]'s output delay lines are deleted
  clock_on_d0:            the create_clock line's port clk becomes d[0]
  drop_rst_n_input_delay: rst_n's set_input_delay line is deleted
  input_delay_on_clk:     a copy of d[0]'s set_input_delay line, with its port clk, is added at the end
Each mode exits non-zero when the line it damages is not in the file once.

Usage: python3 sdc_text_damage.py COPY MODE   (COPY is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

ADD = {
    "max_capacitance_design": "set_max_capacitance 0.200000 [current_design]",
    "max_capacitance_port": "set_max_capacitance 0.100000 [get_ports {q[1]}]",
    "max_fanout": "set_max_fanout 8.000000 [current_design]",
    "load": "set_load -pin_load 0.010000 [get_ports {q[0]}]",
    "max_transition_port": "set_max_transition 0.300000 [get_ports {d[0]}]",
    "derate_cell_delay": "set_timing_derate -cell_delay -early 0.900000",
    "derate_early_again": "set_timing_derate -early 0.950000",
    "input_transition": "set_input_transition 0.100000 [get_ports {d[2]}]",
    "clock_uncertainty": "set_clock_uncertainty 0.100000 core_clock",
}
# line patterns deleted by drop_terms and drop_rst_n_input_delay
DROP = {
    "drop_terms": [r"set_timing_derate -late \S+", r"set_max_transition \S+ \[current_design\]",
                   r"set_output_delay \S+ -clock \[get_clocks \{\S+\}\] -add_delay \[get_ports \{q\[0\]\}\]"],
    "drop_rst_n_input_delay": [r"set_input_delay \S+ -clock \[get_clocks \{\S+\}\] -add_delay "
                               r"\[get_ports \{rst_n\}\]"],
}
CLOCK = re.compile(r"^(create_clock -name \S+ -period \S+ )\[get_ports \{clk\}\]$")
D0_INPUT = re.compile(r"^(set_input_delay \S+ -clock \[get_clocks \{\S+\}\] -add_delay )\[get_ports \{d\[0\]\}\]$")


def once(lines: list[str], pattern: re.Pattern) -> int:
    at = [i for i, ln in enumerate(lines) if pattern.match(ln)]
    if len(at) != 1:
        raise SystemExit(f"a line matching {pattern.pattern!r} is in the file {len(at)} times, not once")
    return at[0]


def main(path: Path, mode: str) -> str:
    lines = path.read_text().splitlines()
    if mode in ADD:
        lines.append(ADD[mode])
        out = f"added: {ADD[mode]}"
    elif mode in DROP:
        at = [once(lines, re.compile(f"^{p}$")) for p in DROP[mode]]
        out = "deleted: " + " / ".join(lines[i] for i in at)
        lines = [ln for i, ln in enumerate(lines) if i not in at]
    elif mode == "clock_on_d0":
        i = once(lines, CLOCK)
        lines[i] = CLOCK.match(lines[i]).group(1) + "[get_ports {d[0]}]"
        out = f"line {i + 1}: {lines[i]}"
    elif mode == "input_delay_on_clk":
        i = once(lines, D0_INPUT)
        lines.append(D0_INPUT.match(lines[i]).group(1) + "[get_ports {clk}]")
        out = f"added: {lines[-1]}"
    else:
        raise SystemExit(f"unknown mode {mode}")
    path.write_text("\n".join(lines) + "\n")
    return out


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2]))
