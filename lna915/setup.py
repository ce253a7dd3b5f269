"""Run folders for the benches, under signoff or on their own."""

import os
import shutil
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODELS = f"{KIT}/libs.tech/ngspice/models"
BENCH_FILES = ["fixture.spice", "static_pins.spice"]


class SetupError(RuntimeError):
    pass


def config():
    with open(ROOT / "signoff" / "lna.toml", "rb") as handle:
        project = tomllib.load(handle)
    with open(ROOT / project["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return project, limits


# Crossings of the specification's ranges that the four sign-off corners leave out.
# They run outside CI, on the block benches only.
CROSSINGS = [
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.08, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]


def corner(name):
    for entry in config()[1]["corner"]:
        if entry["name"] == name:
            return entry
    raise SetupError(f"no corner {name} in the limits file")


def any_corner(name):
    """A sign-off corner of the limits file or one of the crossings."""
    for entry in CROSSINGS:
        if entry["name"] == name:
            return entry
    return corner(name)


def header_text(entry, mismatch=False):
    options = config()[0].get("spice", {}).get("options")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("PDK_ROOT is not set")
    models = Path(pdk_root) / MODELS
    process = entry["process"]
    # mismatch sections of the kit, which has none for the diodes
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {entry['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{entry['res']}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{entry['cap']}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    # the same solver options as the sign-off run, so standalone figures agree with it
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


def cells_text(schematic=None):
    """The cells as signoff gives them: a drawn cell's extraction, unless schematic is set.

    LNA915_SCHEMATIC=1 in the environment asks for the schematics throughout.
    """
    if schematic is None:
        schematic = os.environ.get("LNA915_SCHEMATIC") == "1"
    project = config()[0]
    pattern = project["library"]["schematic"]
    # a drawn cell with no merged netlist of its own is simulated from Magic's (make extract)
    extracted = {entry["name"]: entry.get("extracted", f"build/extracted/{entry['name']}.spice")
                 for entry in project.get("cell", []) if "layout" in entry}
    parts = ["* The cells of lna915"]
    for cell in project["library"]["cells"]:
        if cell in extracted and not schematic:
            path = ROOT / extracted[cell]
            if not path.is_file():
                raise SetupError(f"{path} is missing: run make extract first")
            parts.append(path.read_text())
        else:
            parts.append((ROOT / pattern.format(cell=cell)).read_text())
    return "\n".join(parts)


def prepare_run(run_dir, deck, corner_name="tt"):
    """Fill run_dir with the deck and all it includes.

    Under signoff the header and cells are signoff's own; on their own the benches
    write them from the project's configuration for the named corner.
    """
    run = Path(run_dir)
    run.mkdir(parents=True, exist_ok=True)
    # the runner loads the kit's OSDI models by this name, whatever the shell had
    os.environ["PDK"] = KIT

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
            target = run / name
            if Path(source).resolve() != target.resolve():
                shutil.copyfile(source, target)
    else:
        (run / "header.spice").write_text(header_text(corner(corner_name)))
        (run / "cells.spice").write_text(cells_text())

    shutil.copyfile(ROOT / "spice" / "lna915.spice", run / "lna915.spice")
    for name in BENCH_FILES + [deck]:
        shutil.copyfile(ROOT / "benches" / name, run / name)

    library = ROOT / "build" / "test_ctrl.so"
    if not library.is_file():
        raise SetupError(f"{library} is missing: run make cosim first")
    link = run / "test_ctrl.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(library)
    return run
