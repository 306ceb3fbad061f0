"""Deliberate test bug: a comment line is added at the end of a copy of the block's config.mk; it changes
no setting, only the file's bytes. The block gate's input stamp must name flow/block/config.mk as the one
input that differs. tests/test_block.py runs this on a copy.

Usage: python3 block_config_comment.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path

LINE = "# one more comment line\n"

if __name__ == "__main__":
    path = Path(sys.argv[1])
    text = path.read_text()
    if not text.endswith("\n"):
        sys.exit(f"{path} does not end with a newline")
    path.write_text(text + LINE)
    print(f"{path.name}: added {LINE.strip()!r} as line {len(text.splitlines()) + 1}")
