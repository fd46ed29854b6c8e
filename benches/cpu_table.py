"""Core-minutes of each bench at each corner, from the command logs of a signoff run."""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^# bench cpu: (?P<seconds>\S+) s$")


class TableError(RuntimeError):
    pass


def bench_seconds(log):
    """The CPU seconds that the bench printed last in its command log."""
    found = None
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("# bench cpu:"):
            match = LINE.match(line)
            if not match:
                raise TableError(f"{log}: unparsed line {line!r}")
            try:
                found = float(match["seconds"])
            except ValueError:
                raise TableError(f"{log}: unparsed line {line!r}") from None
    if found is None:
        raise TableError(f"{log}: no bench cpu line")
    return found


def collect(run):
    """{(part, bench): {corner: seconds}} for the spec runs and each fault's rerun in a signoff run folder.

    Logs without a line are returned apart, so the table still shows the rest.
    """
    run = Path(run)
    table, missing = defaultdict(dict), []
    logs = sorted(run.glob("spec/*/*/command.log")) + sorted(run.glob("faults/*/run/spec/*/*/command.log"))
    if not logs:
        raise TableError(f"{run}: no command logs")
    for log in logs:
        corner, bench = log.parent.name, log.parent.parent.name
        relative = log.relative_to(run).parts
        part = "spec" if relative[0] == "spec" else relative[1]
        try:
            table[(part, bench)][corner] = bench_seconds(log)
        except TableError as error:
            missing.append(str(error))
    return dict(table), missing


def format_table(table):
    corners = sorted({corner for row in table.values() for corner in row})
    lines = [f"{'part':<32} {'bench':<8} " + " ".join(f"{corner:>10}" for corner in corners) + f" {'all':>8}"]
    total = 0.0
    for (part, bench), row in sorted(table.items(), key=lambda item: (item[0][0] != "spec", item[0])):
        cells = " ".join(f"{row[corner] / 60:10.1f}" if corner in row else f"{'':>10}" for corner in corners)
        lines.append(f"{part:<32} {bench:<8} {cells} {sum(row.values()) / 60:8.1f}")
        total += sum(row.values())
    lines.append(f"{'all benches':<41} " + " " * (11 * len(corners)) + f"{total / 60:8.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        table, missing = collect(argv[1])
    except TableError as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    print(f"== core-minutes by bench and corner ({argv[1]})")
    print(format_table(table))
    for text in missing:
        print(f"cpu table: {text}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
