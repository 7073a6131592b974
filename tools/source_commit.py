"""The commit that a figure or picture is drawn from, for its run note."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CommitError(RuntimeError):
    pass


def source_commit(root=ROOT):
    """Short hash of HEAD, marked when the work tree differs from it (PNGs aside, because they are
    what is being drawn)."""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short=7", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!*.png"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CommitError(f"no commit for the run note: {error}") from None
    if not re.fullmatch(r"[0-9a-f]{7,}", commit):
        raise CommitError(f"no commit for the run note: git said {commit!r}")
    return f"{commit} with local changes" if changed else commit
