# Run names and report files

import datetime
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunError(Exception):
    pass


def git(*arguments):
    try:
        done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("git is not on PATH, so the run cannot be named")
    if done.returncode != 0:
        raise RunError(f"git exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout.strip()


def run_name():
    """Name the run by the commit, marked when tracked files differ from it, and today's date."""
    head = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        head += " with local changes"
    return f"commit {head}, {datetime.date.today().isoformat()}"


def write_report(path, text, program):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{program}: wrote {path}", flush=True)
