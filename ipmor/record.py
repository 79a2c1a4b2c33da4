import subprocess

from .corners import ROOT, write_whole

PENDING = ROOT / "signoff" / "pending"


def git_revision(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        # only the inputs of a run count, a new untracked net or module among them; the models and reports
        # that runs write do not
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", "ipmor", "decks",
                                "nets", "tcl", "signoff/ipmor.toml"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("+changes" if dirty else "")


def set_pending(key, reason, path=PENDING):
    """Put one row of the pending list in place, or take it out when reason is None."""
    lines = [line for line in path.read_text().splitlines() if line.split(maxsplit=1)[:1] != [key]]
    if reason is not None:
        lines.append(f"{key}  {reason}")
    write_whole(path, "\n".join(lines) + "\n")
