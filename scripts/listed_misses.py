#!/usr/bin/env python3
"""Pass a test log whose every failure is listed in signoff/pending, and fail on any other."""

import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def key(name, prefix):
    text = name.lower().replace("+", " plus ").replace("-", " minus ")
    return prefix + "/" + re.sub(r"[^a-z0-9]+", "_", text).strip("_")


def main(log_path, pending_path, prefix="test_ctrl"):
    lines = Path(log_path).read_text(errors="replace").splitlines()
    summaries = [SUMMARY.match(line.strip()) for line in lines if SUMMARY.match(line.strip())]
    if not summaries:
        print(f"listed_misses: {log_path} has no 'N passed, N failed' line, so the test did not finish")
        return 1
    failures = [line.strip()[len("FAIL "):] for line in lines if line.strip().startswith("FAIL ")]
    if int(summaries[-1][2]) != len(failures):
        print(f"listed_misses: the summary counts {summaries[-1][2]} failures but {len(failures)} FAIL lines were found")
        return 1
    listed = set()
    if Path(pending_path).is_file():
        for row in Path(pending_path).read_text().splitlines():
            words = row.split()
            if words and words[0].startswith(prefix + "/"):
                listed.add(words[0])
    keys = [key(name, prefix) for name in failures]
    unlisted = [name for name, found in zip(failures, keys) if found not in listed]
    stale = sorted(listed - set(keys))
    for name, found in zip(failures, keys):
        print(f"listed_misses: {'listed miss' if found in listed else 'UNLISTED FAILURE'}: {found}")
    for found in stale:
        print(f"listed_misses: {found} is listed but no longer fails; take it off the list")
    print(f"listed_misses: {len(failures) - len(unlisted)} listed misses, {len(unlisted)} unlisted failures, {len(stale)} stale rows")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
