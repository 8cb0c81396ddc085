"""Total power: the analog part from the bench, the sequencer from its routed design."""
import re
import subprocess
import sys

from cedfold.post import run_folder
from cedfold.waveform import MeasurementError, figure

# Route the sequencer at the typical Liberty and report its power from the
# testbench's activity, in this run's own folder
ROUTED_POWER = ["make", "-s", "-C", "logic", "power"]


def printed(text, name, source):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{source} printed {name} {len(found)} times where once is expected")
    return float(found[0])


def logic_mw():
    print("power: routing the sequencer at the typical corner", file=sys.stderr, flush=True)
    result = subprocess.run(ROUTED_POWER, capture_output=True, text=True)
    (run_folder() / "routed_power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the routed power run failed ({run_folder() / 'routed_power.log'})")
    activity = re.findall(r"^logic_activity = (\S+)\s*$", result.stdout, flags=re.MULTILINE)
    if activity != ["vcd"]:
        raise MeasurementError("the routed power run did not take its activity from the testbench's VCD")
    return printed(result.stdout, "logic_mw", "the routed power run")


def main():
    try:
        analog = printed((run_folder() / "run.log").read_text(), "analog_mw", "the analog run")
        logic = logic_mw()
        lines = [figure("logic_mw", logic), figure("total_mw", analog + logic)]
    except (MeasurementError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
