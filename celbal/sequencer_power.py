"""Sequencer power from OpenSTA's report."""

import json
import re
import sys

ANNOTATED = re.compile(r"^vcd\s+(\d+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.MULTILINE)


class PowerError(ValueError):
    """A power report that cannot be used."""


def total_power_uw(log_text, json_text):
    """Total power in uW, once every pin's activity came from the VCD."""
    annotated = ANNOTATED.search(log_text)
    unannotated = UNANNOTATED.search(log_text)
    if not annotated or not unannotated:
        raise PowerError("no activity annotation in the power log")
    if int(annotated.group(1)) == 0:
        raise PowerError("no pin activity from the VCD")
    if int(unannotated.group(1)) != 0:
        raise PowerError("{} pins without activity from the VCD".format(unannotated.group(1)))

    try:
        total = json.loads(json_text)["Total"]["total"]
    except (ValueError, KeyError, TypeError) as error:
        raise PowerError("no total in the power report: {}".format(error)) from error
    if not isinstance(total, (int, float)) or not total > 0:
        raise PowerError("power report gives a total of {}".format(total))
    return total * 1e6


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m celbal.sequencer_power POWER_LOG POWER_JSON", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            log_text = handle.read()
        with open(argv[1]) as handle:
            json_text = handle.read()
        power = total_power_uw(log_text, json_text)
    except (OSError, PowerError) as error:
        print("sequencer_power: {}".format(error), file=sys.stderr)
        return 1
    print("{:.4f}".format(power))
    return 0


if __name__ == "__main__":
    sys.exit(main())
