"""Where a written file or a printed figure comes from: the commit of the working tree (used by the Liberty writer's
header comment and by the benchmark's report)."""
from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit() -> str:
    """The short hash of HEAD, with '+changes' when tracked files differ from it; 'unknown' outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              timeout=30)
        if head.returncode != 0 or not head.stdout.strip():
            return "unknown"
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT, capture_output=True, timeout=30)
        return head.stdout.strip() + ("+changes" if dirty.returncode == 1 else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"
