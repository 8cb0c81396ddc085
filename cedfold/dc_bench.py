"""DC levels bench"""
import os
import pathlib
import re
import sys

from cedfold import post
from cedfold.model_bench import set_parameters, setting, simulate_deck
from cedfold.waveform import MeasurementError, figure, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dc_levels.sp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def expand(path, seen=()):
    """A deck's lines with the project's own includes written in and $ROOT resolved, as a deck bench gets them."""
    path = pathlib.Path(path)
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not pathlib.Path(match[1]).is_absolute():
            lines += expand(ROOT / match[1], seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def with_ends(seed):
    """Whether the run converts the two end levels: only at the corners, where dc_ends judges them."""
    if not re.fullmatch(r"\d*", seed):
        raise MeasurementError(f"SIGNOFF_SEED of {seed!r} is not a sample number")
    return seed == ""


def main():
    try:
        folder = post.run_folder()
        ends = with_ends(os.environ.get("SIGNOFF_SEED", ""))
        lines = set_parameters(expand(DECK), {"ends": int(ends)})
        print(f"dc_levels bench: converting the sixteen levels{' and the two end levels' if ends else ''}", flush=True)
        simulate_deck(lines, folder, "dc_levels.sp")
        figures = post.dc_levels(read_table(folder / "codes.txt"), float(setting("SIGNOFF_VDD")), ends)
    except (MeasurementError, OSError) as error:
        print(f"dc_levels bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure(name, value) for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
