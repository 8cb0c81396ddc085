"""Total power: the analog part from the bench, the sequencer from the routed design."""
import pathlib
import re
import sys

from cedfold.post import run_folder
from cedfold.waveform import MeasurementError, figure

ROUTED_REPORT = pathlib.Path("build/flow/sar_sequencer/power.rpt")


def analog_mw(log):
    found = re.findall(r"^analog_mw = ([-+0-9.eE]+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the run printed analog_mw {len(found)} times where once is expected")
    return float(found[0])


def logic_mw(report):
    if not report.is_file():
        raise MeasurementError(f"no power report of the routed sequencer at {report}; the flow has not been run")
    found = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+([-+0-9.eE]+)", report.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{report}: no single Total line")
    return float(found[0]) * 1e3


def main():
    try:
        analog = analog_mw((run_folder() / "run.log").read_text())
        logic = logic_mw(ROUTED_REPORT)
        lines = [figure("logic_mw", logic), figure("total_mw", analog + logic)]
    except (MeasurementError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
