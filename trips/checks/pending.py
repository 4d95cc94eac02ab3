import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")
# sign-off checks that judge accuracy; a row under them would hide a missed figure
ACCURACY_CHECKS = ("arcs", "reference", "goals")
# an arcs item that the sign-off itself cannot judge may stand, one item to a row, when an own
# spec row of the configuration stands in for it
TOOL_STAND_IN = re.compile(r"^tool: .*\bthe own check (\w+) stands in\b")


class PendingError(RuntimeError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if match is None:
            raise PendingError(f"{path}:{number} has a key but no reason")
        key, reason = match.groups()
        if key in rows:
            raise PendingError(f"{path}:{number} repeats {key}")
        rows[key] = reason
    return rows


def spec_rows(configurations):
    names = set()
    for path in configurations:
        data = tomllib.loads(Path(path).read_text())
        config = data.get("name", Path(path).stem)
        names.update((config, row["name"]) for row in data.get("spec", []))
    return names


def tool_item(key, reason, specs):
    """A 'tool:' row of one arcs item, without a wildcard, whose reason names an own spec row that stands in."""
    parts = key.split(":")
    match = TOOL_STAND_IN.match(reason)
    return (len(parts) == 3 and parts[1] == "arcs" and not any(mark in key for mark in "*?[")
            and match is not None and (parts[0], match.group(1)) in specs)


def accuracy_rows(rows, configurations):
    """Rows that would let a built accuracy check stand in pending."""
    specs = spec_rows(configurations)
    configs = {config for config, _ in specs} | {Path(path).stem for path in configurations}
    found = []
    for key, reason in rows.items():
        parts = key.split(":")
        if len(parts) < 2 or not any(fnmatch.fnmatch(config, parts[0]) for config in configs):
            continue
        if parts[1] in ACCURACY_CHECKS and not tool_item(key, reason, specs):
            found.append(key)
        elif parts[1] == "spec" and len(parts) > 2 and any(
                fnmatch.fnmatch(config, parts[0]) and fnmatch.fnmatch(name, parts[2])
                for config, name in specs):
            found.append(key)
    return found


def unlisted_misses(rows, miss_files):
    """Arcs that characterisation left out but the list does not name."""
    unlisted = []
    for path in miss_files:
        for line in Path(path).read_text().splitlines():
            if not line.strip():
                continue
            key = line.split()[0]
            if not any(fnmatch.fnmatch(key, row) for row in rows):
                unlisted.append(line.strip())
    return unlisted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trips-pending")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", nargs="+", required=True)
    parser.add_argument("--misses", nargs="*", default=[])
    arguments = parser.parse_args(argv)
    rows = read_rows(arguments.pending)
    print(f"signoff/pending holds {len(rows)} rows:")
    for key, reason in rows.items():
        print(f"  {key}  {reason}")
    failed = False
    for key in accuracy_rows(rows, arguments.config):
        print(f"FAIL: accuracy check {key} stands in pending")
        failed = True
    for line in unlisted_misses(rows, arguments.misses):
        print(f"FAIL: left out of the library but not in pending: {line}")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
