"""Running the kit's and the field's tools. A missing tool or a time-out raises; gates turn that into a failure."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from shwing import pdk


class ToolError(RuntimeError):
    pass


def require(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"tool not found on PATH: {name}")
    return path


def run(cmd: list[str], cwd: Path | str, timeout: float = 1800, stdin: str | None = None,
        env_extra: dict | None = None, log: str | None = None) -> subprocess.CompletedProcess:
    """Run cmd in cwd with the kit's environment; write stdout+stderr to cwd/log if given."""
    require(cmd[0]) if os.sep not in cmd[0] else None
    env = pdk.env()
    if env_extra:
        env.update(env_extra)
    try:
        cp = subprocess.run(cmd, cwd=cwd, env=env, input=stdin, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise ToolError(f"{cmd[0]} timed out after {timeout} s") from exc
    if log:
        Path(cwd, log).write_text(cp.stdout or "")
    return cp


ORFS_PLATFORM = "ihp-sg13g2"        # OpenROAD-flow-scripts' platform of the kit


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow folder ($FLOW_HOME, default /opt/orfs/flow); missing: ToolError."""
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise ToolError(f"OpenROAD-flow-scripts not found (FLOW_HOME={home})")
    return home
