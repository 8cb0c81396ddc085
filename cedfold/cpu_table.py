"""CPU time of each bench of a sign-off run, from the ngspice logs."""
import collections
import pathlib
import re
import sys

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class TableError(Exception):
    pass


def run_seconds(folder, command=False):
    """CPU seconds of the ngspice analyses in one run's folder and the folders below it.

    A deck's run must have left its log. A command bench's run may have run no
    ngspice deck at all (the logic benches), and then has no time.
    """
    logs = sorted(pathlib.Path(folder).rglob("run.log"))
    if not logs:
        if command:
            return None
        raise TableError(f"no run.log in {folder}")
    times = [float(value) for log in logs for value in ANALYSIS_TIME.findall(log.read_text(errors="replace"))]
    return sum(times) if times else None


def bench_of(run, folder):
    """The bench, or the planted fault and its bench, that a run folder belongs to; None for a fault's own step."""
    parts = pathlib.Path(folder).relative_to(run).parts
    if "spec" not in parts:
        if parts[:1] == ("faults",):
            return None
        raise TableError(f"{folder} is not a bench's run folder")
    index = parts.index("spec")
    if index + 1 >= len(parts):
        raise TableError(f"{folder} names no bench")
    bench = parts[index + 1]
    if index == 0:
        return bench
    if parts[0] == "faults" and index >= 2:
        return f"fault {parts[1]}: {bench}"
    raise TableError(f"{folder} is neither a bench's nor a fault's run folder")


def tabulate(run):
    """Runs and CPU seconds by bench; a bench whose runs print no analysis time has None."""
    run = pathlib.Path(run)
    commands = sorted(list(run.rglob("run.log.cmd")) + list(run.rglob("command.log.cmd")))
    if not commands:
        raise TableError(f"no bench run under {run}")
    table = collections.OrderedDict()
    for command in commands:
        bench = bench_of(run, command.parent)
        if bench is None:
            continue
        seconds = run_seconds(command.parent, command=command.name == "command.log.cmd")
        count, total = table.get(bench, (0, 0.0))
        total = None if seconds is None or total is None else total + seconds
        table[bench] = (count + 1, total)
    return table


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m cedfold.cpu_table RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        table = tabulate(arguments[0])
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU minutes |")
    print("|---|---|---|")
    total = 0.0
    for bench, (count, seconds) in table.items():
        shown = "not printed" if seconds is None else f"{seconds / 60:.1f}"
        total += seconds or 0.0
        print(f"| {bench} | {count} | {shown} |")
    print(f"| all that printed a time | {sum(count for count, _ in table.values())} | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
