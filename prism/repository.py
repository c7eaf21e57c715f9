"""The commit that a generated report names."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class RepositoryError(Exception):
    pass


def commit(root=ROOT):
    """Short hash of HEAD, marked when a tracked file differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise RepositoryError("no git to name the commit") from None
    if head.returncode or status.returncode or not head.stdout.strip():
        raise RepositoryError(f"git can't name the commit of {root}: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
