#!/usr/bin/env python3
"""Prints the pulse bench's figures from its wrdata record and the sizing plan."""

import argparse
import os
import sys

from klomp.measure import MeasureError, figures, read_plan, read_record


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Arguments(prog="pulse_figures.py")
    parser.add_argument("--data", help="wrdata record, default $SIGNOFF_DIR/pulse.dat")
    parser.add_argument("--plan", default="build/ipg_plan.json", help="plan of klomp size ipg")

    try:
        args = parser.parse_args(argv)
        data = args.data
        if data is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set and no --data given")
            data = os.path.join(folder, "pulse.dat")
        plan = read_plan(args.plan)
        record = read_record(data)
        found = figures(record, plan, note=lambda text: print(f"note: {text}", file=sys.stderr))
    except MeasureError as error:
        print(f"pulse_figures: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
