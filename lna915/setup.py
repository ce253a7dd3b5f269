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


def corner(name):
    for entry in config()[1]["corner"]:
        if entry["name"] == name:
            return entry
    raise SetupError(f"no corner {name} in the limits file")


def header_text(entry):
    options = config()[0].get("spice", {}).get("options")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("PDK_ROOT is not set")
    models = Path(pdk_root) / MODELS
    process = entry["process"]
    lines = [
        f"* {entry['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{entry['res']}",
        f".lib {models}/cornerCAP.lib cap_{entry['cap']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    # the same solver options as the sign-off run, so standalone figures agree with it
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


def cells_text():
    project = config()[0]
    pattern = project["library"]["schematic"]
    parts = ["* The cells of lna915"]
    for cell in project["library"]["cells"]:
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
