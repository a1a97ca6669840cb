"""Kit devices drawn by Magic's sky130 generators, and the sizes we allow."""

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .kit import DEFAULT_KIT, KlompError, magic_generators, magic_tech, magicrc, spice_lib

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
RESISTORS = ("res_high_po_0p35", "res_xhigh_po_0p35")
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Size:
    """One netlist instance: total width w and length l in um, nf fingers."""

    device: str
    w: float
    l: float
    nf: int = 1

    def spice(self):
        return f"w={self.w:g} l={self.l:g} nf={self.nf}"

    def __str__(self):
        return f"{self.device} w={self.w:g} l={self.l:g} nf={self.nf}"


# Every size a netlist of ours may hold. Each one is run at every process
# corner by the tests, because some sizes stop ngspice at one corner only
# (nfet_01v8_lvt w=4 l=0.15 nf=2 fails the Pclm check at ff).
IPG_SOURCE = Size("pfet_01v8", 2.02, 0.18)
IPG_PSWITCH = Size("pfet_01v8", 1.82, 0.15)
IPG_NSWITCH = Size("nfet_01v8_lvt", 0.91, 0.15)
IPG_SINK = Size("nfet_01v8", 0.91, 0.40)
FEED_N = Size("nfet_01v8", 20.0, 2.0)
CASCODE_N = Size("nfet_01v8", 20.0, 0.5)
FEED_P = Size("pfet_01v8", 20.0, 1.05)
# The unit and switching benches bias the cell from replica diodes of their own,
# whose level trim was fitted with this PMOS mirror finger.
UNIT_BENCH_FEED_P = Size("pfet_01v8", 16.0, 2.0)
LOOP_PAIR = Size("nfet_01v8_lvt", 6.0, 0.45)
LOOP_LOAD = Size("pfet_01v8", 4.0, 0.75)
STARVE = Size("nfet_01v8", 2.0, 1.5)
DECAP = Size("nfet_01v8", 20.0, 3.0)

SIZE_TABLE = (IPG_SOURCE, IPG_PSWITCH, IPG_NSWITCH, IPG_SINK, FEED_N, CASCODE_N, FEED_P, UNIT_BENCH_FEED_P, LOOP_PAIR,
              LOOP_LOAD, STARVE, DECAP)

# poly resistors: kit device and drawn length in um, at the device's fixed width
LINE_RESISTOR = Size("res_high_po_0p35", 0.35, 4.0)
MASTER_RESISTOR = Size("res_high_po_0p35", 0.35, 10.5)

RESISTOR_TABLE = (LINE_RESISTOR, MASTER_RESISTOR)


def _same(a, b):
    return abs(a - b) < 1e-6


def check_device(device):
    if device not in DEVICES + RESISTORS:
        raise KlompError(f"unknown device '{device}' (known: {', '.join(DEVICES + RESISTORS)})")


def lookup(device, w, l, nf=1):
    """The table entry for this size, or a KlompError saying why not."""
    check_device(device)
    for size in SIZE_TABLE + RESISTOR_TABLE:
        if size.device == device and _same(size.w, w) and _same(size.l, l) and size.nf == nf:
            return size
    raise KlompError(
        f"size {device} w={w:g} l={l:g} nf={nf} is not in the size table "
        "(only sizes run at every process corner may be used)")


@dataclass(frozen=True)
class Variant:
    """A drawn device: `fingers` gates, each a table size of width w and length l.

    Magic extracts every gate as its own nf=1 device of width w, so the
    table is asked for (device, w, l, nf=1) whatever the finger count.
    """

    device: str
    w: float
    l: float
    fingers: int = 1
    options: tuple = field(default_factory=tuple)

    def __post_init__(self):
        check_device(self.device)
        if type(self.fingers) is not int or self.fingers < 1:
            raise KlompError(f"finger count must be a positive integer, not {self.fingers!r}")
        lookup(self.device, self.w, self.l, 1)
        for key, _ in self.options:
            if key in ("w", "l", "nf", "m"):
                raise KlompError(f"device option '{key}' is set by the size, not by options")

    def is_resistor(self):
        return self.device in RESISTORS

    def parameters(self):
        count = "nx" if self.is_resistor() else "nf"
        pairs = [("w", f"{self.w:g}"), ("l", f"{self.l:g}"), (count, str(self.fingers)), ("guard", "0")]
        pairs += [(key, str(value)) for key, value in self.options]
        return pairs

    def name(self):
        def num(value):
            return f"{value:g}".replace(".", "p")
        digest = hashlib.sha1(repr((self.parameters())).encode()).hexdigest()[:6]
        return f"{self.device}_w{num(self.w)}_l{num(self.l)}_f{self.fingers}_{digest}"


# Magic script for one device. The text is part of the cache key, and the
# fields it is filled from are all in Variant.name().
DRAW_TCL = (
    "load {name} -silent\n"
    "box 0 0 0 0\n"
    "{prefix}_draw [dict merge [{prefix}_defaults] {{{parameters}}}]\n"
    "gds write {gds}\n"
    'puts "KLOMP_DRAWN {name}"\n')
QUIT_TCL = "quit -noprompt\n"


def _tcl(variant, gds_path):
    parameters = " ".join(f"{key} {value}" for key, value in variant.parameters())
    return DRAW_TCL.format(name=variant.name(), prefix=f"sky130::sky130_fd_pr__{variant.device}",
                           parameters=parameters, gds=gds_path)


_chosen_cache = None


def use_cache(folder):
    """Make folder the device cache for every later draw that names none (None restores the default)."""
    global _chosen_cache
    _chosen_cache = Path(folder).resolve() if folder is not None else None


def cache_folder(package=Path(__file__).resolve().parent):
    """The chosen cache, else build/devices of the project tree holding this package, else the user's cache."""
    if _chosen_cache is not None:
        return _chosen_cache
    root = package.parent
    if (root / "pyproject.toml").is_file():
        return root / "build" / "devices"
    base = os.environ.get("XDG_CACHE_HOME", "")
    base = Path(base) if Path(base).is_absolute() else Path.home() / ".cache"
    return base / "klomp" / "devices"


def magic_version():
    """The version of the magic on PATH, read once per process."""
    executable = shutil.which("magic")
    if executable is None:
        raise KlompError("magic is not on PATH")
    return _read_magic_version(executable)


@lru_cache(maxsize=None)
def _read_magic_version(executable):
    try:
        run = subprocess.run([executable, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KlompError(f"cannot read the Magic version from {executable} --version: {error}") from None
    lines = run.stdout.strip().splitlines()
    version = lines[0].strip() if lines else ""
    if run.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", version):
        raise KlompError(f"cannot read the Magic version from {executable} --version "
                         f"(exit {run.returncode}, first line {version!r})")
    return version


def cache_key(kit=DEFAULT_KIT):
    """Digest of what shapes a drawn device besides its parameters."""
    parts = (
        ("tech", magic_tech(kit).read_bytes()),
        ("magicrc", magicrc(kit).read_bytes()),
        ("generators", magic_generators(kit).read_bytes()),
        ("magic", magic_version().encode()),
        ("script", (DRAW_TCL + QUIT_TCL).encode()),
    )
    digest = hashlib.sha256()
    for name, data in parts:
        digest.update(f"{name} {len(data)}\n".encode())
        digest.update(data)
    return digest.hexdigest()[:12]


def draw(variants, kit=DEFAULT_KIT, cache=None):
    """GDS files for the variants, drawn by one Magic run for all that are not cached.

    A device is kept as <cache>/<kit>/<key>/<Variant.name()>.gds, with key from
    cache_key(), so the cell name stays the same while a new tech file, generator
    script, Magic or draw script puts the device in a new folder.
    """
    variants = list(dict.fromkeys(variants))
    for variant in variants:
        if not isinstance(variant, Variant):
            raise KlompError(f"not a device variant: {variant!r}")
    rc = magicrc(kit)
    folder = (Path(cache) if cache is not None else cache_folder()) / kit / cache_key(kit)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {variant: (folder / f"{variant.name()}.gds").resolve() for variant in variants}
    missing = [variant for variant in variants if not paths[variant].is_file()]
    if missing:
        # Stage in a hidden folder inside the cache, so the rename into place
        # never crosses a file system. Magic runs in it, so it must be absolute.
        with tempfile.TemporaryDirectory(prefix=".klomp-magic-", dir=folder.resolve()) as work:
            script = Path(work) / "draw.tcl"
            body = "".join(_tcl(variant, Path(work) / f"{variant.name()}.gds") for variant in missing)
            script.write_text(body + QUIT_TCL)
            try:
                run = subprocess.run(
                    ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                    cwd=work, capture_output=True, text=True, timeout=600)
            except FileNotFoundError:
                raise KlompError("magic is not on PATH") from None
            except subprocess.TimeoutExpired:
                raise KlompError("magic did not finish drawing the devices in 600 s") from None
            log = run.stdout + run.stderr
            drawn = set(re.findall(r"^KLOMP_DRAWN (\S+)", log, re.M))
            for variant in missing:
                made = Path(work) / f"{variant.name()}.gds"
                if variant.name() not in drawn or not made.is_file():
                    tail = " | ".join(log.strip().splitlines()[-3:])
                    raise KlompError(f"magic did not draw {variant.name()}: {tail}")
                os.replace(made, paths[variant])
    return paths


def run_size(size, process, kit=DEFAULT_KIT, timeout=120):
    """Operating point of one size at one process corner: None if ngspice ran, else why not."""
    deck = (
        f"* size check {size}\n"
        f".lib {spice_lib(kit)} {process}\n"
        ".option rshunt=1e12\n"
        "vd d 0 0.9\n"
        "vg g 0 0.9\n"
        f"x1 d g 0 0 sky130_fd_pr__{size.device} {size.spice()}\n"
        ".control\n"
        "op\n"
        "print i(vd)\n"
        "quit\n"
        ".endc\n"
        ".end\n")
    if size.device.startswith("p"):
        deck = deck.replace("vd d 0 0.9", "vd d 0 -0.9").replace("vg g 0 0.9", "vg g 0 -0.9")
    with tempfile.TemporaryDirectory(prefix="klomp-size-") as work:
        path = Path(work) / "size.sp"
        path.write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                                 text=True, timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            return "ngspice is not on PATH"
        except subprocess.TimeoutExpired:
            return f"ngspice did not finish in {timeout} s"
    log = run.stdout + run.stderr
    fatal = re.search(r"^(Fatal.*|.*[Ee]rror.*)$", log, re.M)
    current = re.search(r"^i\(vd\)\s*=\s*(\S+)", log, re.M)
    if fatal:
        return fatal.group(1).strip()
    if run.returncode != 0 or not current:
        return f"ngspice gave no operating point (exit {run.returncode})"
    try:
        value = float(current.group(1))
    except ValueError:
        return f"unreadable current {current.group(1)}"
    if value == 0 or value != value:
        return f"no drain current ({value})"
    return None
