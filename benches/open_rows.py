#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# signoff sim prints one verdict line a row, as in "row lock_error_tt, met: 12.3 ps ..."
ROW = re.compile(r"^row (\S+), ([^:]+): ", re.M)
MET = ("met", "measured")


class VerdictError(ValueError):
    pass


def verdicts(text):
    """{row: status} from the lines that signoff sim prints."""
    found = {}
    for name, status in ROW.findall(text):
        if name in found:
            raise VerdictError(f"row {name} has two verdicts")
        found[name] = status.strip()
    return found


def glob(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_rows(text, config):
    """Patterns of the spec rows that the pending list holds open for this configuration."""
    patterns = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "spec" and glob(name, config):
            patterns.append(item or "*")
    return patterns


def unexplained(status, text, pending, config):
    """Rows that fail the run and are not held open, or a reason why the run can't be read."""
    if status == 0:
        return []
    rows = verdicts(text)
    if not rows:
        return [f"signoff sim exited with {status} and printed no row verdict"]
    open_rows = pending_rows(pending, config)
    missed = {name: state for name, state in rows.items() if state.split()[0] not in MET}
    if not missed:
        return [f"signoff sim exited with {status} although every row was met"]
    return [f"{name}: {state}" for name, state in missed.items()
            if not any(glob(pattern, name) for pattern in open_rows)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="fail where signoff sim failed a row that signoff/pending does not hold open")
    parser.add_argument("--log", type=Path, required=True, help="what signoff sim printed")
    parser.add_argument("--status", type=int, required=True, help="signoff sim's exit status")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--config", default="topaz", help="the configuration's name in the pending keys")
    args = parser.parse_args(argv)
    try:
        text = args.log.read_text(errors="replace")
        pending = args.pending.read_text() if args.pending.exists() else ""
        failed = unexplained(args.status, text, pending, args.config)
    except (OSError, VerdictError) as error:
        print(f"open rows: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"open rows: not on {args.pending}: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
