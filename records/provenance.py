"""Provenance of the Hutloc records."""

import datetime
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    return done.stdout.rstrip()


def commit():
    return git("rev-parse", "--short", "HEAD")


def uncommitted(paths):
    """Files under paths that differ from the commit, untracked ones included."""
    lines = git("status", "--porcelain", "--untracked-files=all", "--", *paths).splitlines()
    return sorted(line[3:] for line in lines)


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
