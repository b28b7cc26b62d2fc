"""CPU seconds of every bench corner of a signoff run, as the README's table."""

import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^bench_cpu_seconds = (\S+)$", re.M)
CORNERS = ("tt", "ss", "ff")


class TableError(RuntimeError):
    pass


def cpu_seconds(text, where="log"):
    values = CPU_LINE.findall(text)
    if len(values) != 1:
        raise TableError(f"{where}: {len(values)} bench_cpu_seconds lines")
    try:
        value = float(values[0])
    except ValueError:
        raise TableError(f"{where}: bench_cpu_seconds '{values[0]}' is not a number") from None
    if not value >= 0:
        raise TableError(f"{where}: bench_cpu_seconds {value} is negative")
    return value


def collect(root):
    """{(part, bench): {corner: seconds}} from root/PART/.../BENCH/CORNER/command.log."""
    root = Path(root)
    logs = sorted(root.glob("**/command.log"))
    if not logs:
        raise TableError(f"no command.log under {root}")
    table = {}
    for log in logs:
        parts = log.relative_to(root).parts
        if len(parts) < 3:
            raise TableError(f"{log}: not BENCH/CORNER/command.log")
        part = "/".join(parts[:-3]) or "."
        if parts[0] == "faults" and len(parts) > 4:
            part = f"fault {parts[1]}"
        bench, corner = parts[-3], parts[-2]
        table.setdefault((part, bench), {})[corner] = cpu_seconds(log.read_text(), str(log))
    return table


def markdown(table):
    corners = list(CORNERS)
    for values in table.values():
        corners += [corner for corner in values if corner not in corners]
    lines = ["| Part | Bench | " + " | ".join(corners) + " | Sum |",
             "|---|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for (part, bench), values in sorted(table.items()):
        cells = [f"{values[corner]:.0f}" if corner in values else "" for corner in corners]
        subtotal = sum(values.values())
        total += subtotal
        lines.append(f"| {part} | {bench} | " + " | ".join(cells) + f" | {subtotal:.0f} |")
    lines.append("| all |  | " + " | " * len(corners) + f"{total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m krasp.cputable RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(markdown(collect(argv[0])))
    except TableError as exc:
        print(f"cputable: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
