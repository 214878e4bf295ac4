#!/usr/bin/env python3
# =============================================================================
# sources.py           record of the sources behind a sign-off run
# =============================================================================
"""Write the commit and a digest of every tracked source file into a run's folder."""

import argparse
import hashlib
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# documents that the runs' figures are written into, and the generator that
# writes them from a finished run, which no figure depends on
DOCUMENTS = ("doc/", "tools/datasheet.py", "tools/sources.py", "tests/test_datasheet.py",
             "tests/cases/datasheet_run/")
DOCUMENT_SUFFIXES = (".md",)

HEADER = "# sources of a sign-off run, written by tools/sources.py before the run"


class SourcesError(Exception):
    pass


def _git(root, *arguments):
    try:
        return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise SourcesError(f"{root} is not a git checkout, so its sources cannot be named") from None


def is_source(path):
    return not path.startswith(DOCUMENTS) and not path.endswith(DOCUMENT_SUFFIXES)


def digests(root):
    """{path: sha256} of every tracked file of the checkout that is not a document."""
    root = Path(root)
    names = [name for name in _git(root, "ls-files", "-z").decode().split("\0") if name and is_source(name)]
    result = {}
    for name in sorted(names):
        path = root / name
        if path.is_file():
            result[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    if not result:
        raise SourcesError(f"{root} has no tracked source files")
    return result


def commit(root):
    head = _git(root, "rev-parse", "--short", "HEAD").decode().strip()
    changed = [line for line in _git(root, "status", "--porcelain", "--untracked-files=no").decode().splitlines()
               if is_source(line[3:])]
    return head, "changed" if changed else "clean"


def write(root, path):
    head, state = commit(root)
    lines = [HEADER, f"commit {head}", f"state {state}"]
    lines += [f"file {digest} {name}" for name, digest in digests(root).items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """(commit, state, {path: sha256}) of a record; a missing or garbled record raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SourcesError(f"{path}: cannot read the run's record of its sources ({error.strerror})") from None
    if not lines or lines[0] != HEADER:
        raise SourcesError(f"{path}: not a record written by tools/sources.py")
    head = state = None
    files = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(" ", 2)
        if words[0] == "commit" and len(words) == 2:
            head = words[1]
        elif words[0] == "state" and len(words) == 2 and words[1] in ("clean", "changed"):
            state = words[1]
        elif words[0] == "file" and len(words) == 3 and len(words[1]) == 64:
            files[words[2]] = words[1]
        else:
            raise SourcesError(f"{path}, line {number}: '{line}' is not a commit, state or file line")
    if head is None or state is None or not files:
        raise SourcesError(f"{path}: the record has no commit, state or files")
    return head, state, files


def differences(recorded, current):
    """Source paths whose digest differs, or that only one side has."""
    names = {name for name in set(recorded) | set(current) if is_source(name)}
    return sorted(name for name in names if recorded.get(name) != current.get(name))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="file to write, such as build/signoff/sources.txt")
    parser.add_argument("--root", default=str(ROOT))
    arguments = parser.parse_args()
    try:
        write(arguments.root, arguments.record)
    except SourcesError as error:
        print(f"sources: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
