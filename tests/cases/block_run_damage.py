"""Deliberate test bug: damages a copy of a block run folder (the gate's `out`: stamp.json, verdict.json
and the flow's WORK_HOME in flow/), in place, and prints what it did. The file names are read from
shwing.gates.block (STAMP_FILE, VERDICT_FILE, PLACE_LOG, Flow).
MODE place_log_gone: the placement log (PLACE_LOG) is deleted from flow's logs; odb_gone: 6_final.odb is
deleted from flow's results; verdict_cut: verdict.json loses its last 20 characters; stamp_edited: the
input "view gds" in stamp.json becomes "edited", its digest kept, so the stamp no longer holds its own
digest. tests/test_block.py runs this on copies (a tree of links to a run, or a made-up run folder).

Usage: python3 block_run_damage.py RUN_DIR MODE   (RUN_DIR is changed in place: give it a copy only)
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from shwing.gates import block  # noqa: E402


def gone(path: Path) -> str:
    if not path.is_file():
        raise SystemExit(f"{path} is not there")
    path.unlink()           # a link in a tree of links: only the link goes, never the run's own file
    return f"deleted {path}"


def main(run: Path, mode: str) -> str:
    flow = block.Flow(run / "flow")
    if mode == "place_log_gone":
        return gone(flow.logs / block.PLACE_LOG)
    if mode == "odb_gone":
        return gone(flow.results / "6_final.odb")
    if mode == "verdict_cut":
        path = run / block.VERDICT_FILE
        text = path.read_text()
        if len(text) <= 20:
            raise SystemExit(f"{path} holds {len(text)} characters: nothing left to cut 20 from")
        path.unlink()           # write a new file, not through a link
        path.write_text(text[:-20])
        return f"{path.name} cut from {len(text)} to {len(text) - 20} characters"
    if mode == "stamp_edited":
        path = run / block.STAMP_FILE
        st = json.loads(path.read_text())
        if "view gds" not in st.get("inputs", {}):
            raise SystemExit(f"{path} has no input 'view gds'")
        old = st["inputs"]["view gds"]
        if old == "edited":
            raise SystemExit(f"{path}: 'view gds' is already 'edited'")
        st["inputs"]["view gds"] = "edited"
        path.unlink()
        path.write_text(json.dumps(st))
        return f"{path.name}: input 'view gds' {old!r} -> 'edited', digest kept"
    raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2]))
