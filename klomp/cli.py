"""The klomp command."""

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import devices
from .kit import DEFAULT_KIT, KlompError, kit_dir


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise KlompError(message)


def _out_path(text):
    path = Path(text)
    if path.is_dir():
        raise KlompError(f"output {path} is a folder, not a file")
    if not path.parent.is_dir():
        raise KlompError(f"output folder {path.parent} does not exist")
    return path


def _scratch(out):
    # Outputs are written into a hidden folder beside them and renamed into
    # place, so a failed run leaves no partial file under the output name.
    return tempfile.TemporaryDirectory(prefix=".klomp-", dir=out.parent)


def _device(args):
    kit_dir(args.kit)
    variant = devices.Variant(args.dev, args.w, args.l, args.fingers)
    out = _out_path(args.output)
    path = devices.draw([variant], kit=args.kit)[variant]
    with _scratch(out) as work:
        staged = Path(work) / out.name
        shutil.copyfile(path, staged)
        os.replace(staged, out)
    print(f"{out}: {variant.name()}")


def _devices(args):
    from .cells import VARIANTS
    kit_dir(args.kit)
    paths = devices.draw(VARIANTS, kit=args.kit)
    for variant in VARIANTS:
        print(paths[variant])


def _cell(args):
    from .cells import CELLS
    kit_dir(args.kit)
    if args.name not in CELLS:
        raise KlompError(f"unknown cell '{args.name}' (known: {', '.join(sorted(CELLS))})")
    out = _out_path(args.output)
    if out.suffix != ".gds":
        raise KlompError(f"cell output {out} must end in .gds")
    report_path = _out_path(str(out.with_suffix(".json")))

    # both files are renamed into place once both are written
    with _scratch(out) as work:
        gds = Path(work) / out.name
        report = CELLS[args.name](gds, kit=args.kit)
        report["gds"] = str(out)
        text = json.dumps(report, indent=1, sort_keys=True)
        staged = Path(work) / report_path.name
        staged.write_text(text + "\n")
        os.replace(gds, out)
        os.replace(staged, report_path)
    print(text)


def _size(args):
    from . import pulse
    out = _out_path(args.output)
    if out.suffix != ".json":
        raise KlompError(f"plan output {out} must end in .json")
    content = pulse.write_plan(out)
    groups = content["groups"]
    print(f"{out}: slot {content['slot_ns']:g} ns, groups {groups['big']} big and {groups['small']} small, "
          f"unit {content['unit_current_ua']:g} uA")
    margin = content["sidelobe_margin_db"]
    print(f"sidelobe margin under -10 dB: {margin['nominal']:.2f} dB at the slot, "
          f"{margin['trim_short']:.2f} and {margin['trim_long']:.2f} dB at the trim ends")


def main(argv=None):
    parser = _Parser(prog="klomp", description="SKY130 layout primitives and blocks")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit folder under $PDK_ROOT")
    parser.add_argument("--cache", type=Path, metavar="DIR",
                        help="device cache (default: build/devices of the project)")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    device = commands.add_parser("device", help="draw one kit device from the size table")
    device.add_argument("--dev", required=True)
    device.add_argument("--w", type=float, required=True, help="finger width, um")
    device.add_argument("--l", type=float, required=True, help="length, um")
    device.add_argument("--fingers", type=int, default=1)
    device.add_argument("-o", "--output", required=True)
    device.set_defaults(run=_device)

    every = commands.add_parser("devices", help="draw every device the cells use, in one Magic run")
    every.set_defaults(run=_devices)

    cell = commands.add_parser("cell", help="draw a leaf cell and its report beside it (X.gds, X.json)")
    cell.add_argument("name")
    cell.add_argument("-o", "--output", required=True)
    cell.set_defaults(run=_cell)

    size = commands.add_parser("size", help="size a block and write its plan as JSON")
    size.add_argument("design", choices=["ipg"])
    size.add_argument("-o", "--output", required=True, help="plan file (.json)")
    size.set_defaults(run=_size)

    try:
        args = parser.parse_args(argv)
        devices.use_cache(args.cache)
        args.run(args)
    except KlompError as error:
        print(f"klomp: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"klomp: {error.strerror}: {error.filename}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
