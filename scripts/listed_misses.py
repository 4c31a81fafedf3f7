#!/usr/bin/env python3
"""Count the failures of a testbench log that signoff/pending does not list"""

import argparse
import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^failures = (\d+)$")
FAILURE = re.compile(r"^FAIL (\S+?)(?::\s.*)?$")


def listed_rows(pending_path, prefix):
    listed = set()
    if Path(pending_path).is_file():
        for row in Path(pending_path).read_text().splitlines():
            words = row.split()
            if words and words[0].startswith(prefix + "/"):
                listed.add(words[0])
    return listed


def count(log_path, pending_path, prefix):
    """Unlisted failures plus listed rows that no longer fail, or None when the log cannot be judged."""
    path = Path(log_path)
    if not path.is_file():
        print(f"listed_misses: {log_path} is missing")
        return None
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    summaries = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    if len(summaries) != 1:
        print(f"listed_misses: {log_path} has {len(summaries)} 'failures = N' lines, not one, so the bench did not finish")
        return None
    failures = []
    for line in lines:
        if line.startswith("FAIL "):
            match = FAILURE.match(line)
            if not match or not match[1].startswith(prefix + "/"):
                print(f"listed_misses: a FAIL line names no {prefix}/ case: {line}")
                return None
            failures.append(match[1])
    if int(summaries[0][1]) != len(failures):
        print(f"listed_misses: the summary counts {summaries[0][1]} failures but {len(failures)} FAIL lines were found")
        return None
    listed = listed_rows(pending_path, prefix)
    unlisted = [name for name in failures if name not in listed]
    stale = sorted(listed - set(failures))
    for name in failures:
        print(f"listed_misses: {'listed miss' if name in listed else 'UNLISTED FAILURE'}: {name}")
    for name in stale:
        print(f"listed_misses: {name} is listed but no longer fails; take it off the list")
    print(f"listed_misses: {len(failures) - len(unlisted)} listed misses, {len(unlisted)} unlisted failures, "
          f"{len(stale)} stale rows")
    return len(unlisted) + len(stale)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("pending")
    parser.add_argument("--prefix", default="logic_bench")
    options = parser.parse_args(argv)
    found = count(options.log, options.pending, options.prefix)
    if found is None:
        return 1
    print(f"unlisted_failures = {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
