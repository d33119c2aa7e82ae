"""Common helpers for the tool drivers: locating tools, running them, clear errors."""
import os
import shutil
import subprocess
import time
from pathlib import Path


class StepError(RuntimeError):
    """A build or check step failed; the message names the cell and the step."""

    def __init__(self, cell, step, msg):
        super().__init__(f"[{cell}] {step}: {msg}")
        self.cell, self.step, self.msg = cell, step, msg

    def __reduce__(self):   # so a StepError raised in a pool worker reaches the parent
        return (StepError, (self.cell, self.step, self.msg))


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise StepError("-", "setup", f"sky130A not found under PDK_ROOT={root}")
    return Path(root)


def sky130() -> Path:
    return pdk_root() / "sky130A"


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise StepError("-", "setup", f"required tool '{tool}' is not on PATH")
    return path


def run(cmd, cell, step, cwd=None, timeout=600, env=None, check=True, stdin=subprocess.DEVNULL):
    """Run a command; on failure raise StepError with the tail of its output."""
    need(cmd[0])
    t0 = time.time()
    e = dict(os.environ)
    if env:
        e.update(env)
    try:
        p = subprocess.run(cmd, cwd=cwd, stdin=stdin, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout, env=e,
                           errors="replace")
    except subprocess.TimeoutExpired:
        raise StepError(cell, step, f"{cmd[0]} timed out after {timeout}s")
    if check and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise StepError(cell, step, f"{cmd[0]} exited {p.returncode}:\n{tail}")
    p.elapsed = time.time() - t0
    return p


def write_atomic(path: Path, text: str):
    """Write a view so that a failure never leaves a half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
