"""Draw cells: run each layout description through Magic and write its GDS."""

import argparse
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

from fickle_ring import ROOT
from fickle_ring.bands import BandError, add_bands
from fickle_ring.layout import LayoutError
from fickle_ring.template import TemplateError, load_template

MAGIC_TIMEOUT = 300


class DrawError(RuntimeError):
    pass


def load_description(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"layout description {path} not found")
    spec = importlib.util.spec_from_file_location(f"cells.{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise DrawError(f"{path}: no build(template) function")
    return module


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DrawError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise DrawError(f"Magic start-up file {rc} not found")
    return rc


def draw(name, cells_dir=ROOT / "cells", build_dir=ROOT / "build", template=None):
    template = template or load_template()
    module = load_description(Path(cells_dir) / f"{name}.py")
    cell = module.build(template)
    if cell.name != name:
        raise DrawError(f"{name}.py builds a cell named {cell.name}")

    work = Path(build_dir) / "magic" / name
    gds = Path(build_dir) / "gds" / f"{name}.gds"
    work.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    script = work / f"{name}.tcl"
    script.write_text(cell.tcl(gds.resolve()))

    # run Magic in batch
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        run = subprocess.run(command, cwd=work, capture_output=True, text=True,
                             timeout=MAGIC_TIMEOUT)
    except FileNotFoundError:
        raise DrawError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DrawError(f"{name}: Magic ran past {MAGIC_TIMEOUT} s") from None
    (work / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not gds.is_file():
        raise DrawError(f"{name}: Magic wrote no GDS (exit {run.returncode}); see {work / 'magic.log'}")
    count = [line for line in run.stdout.splitlines() if line.startswith("magic drc:")]

    # merge the template bands that Magic may have left short
    added = add_bands(gds, name, template, cell.width)
    patched = ", ".join(f"{layer}/{datatype} +{area:.2f} um2"
                        for (layer, datatype), area in added.items() if area > 0)
    report = count[0] if count else "magic drc: no count printed"
    return cell, gds, f"{report}; bands {patched or 'complete'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        template = load_template()
        for name in args.cells:
            start = time.monotonic()
            print(f"draw: {name}", flush=True)
            cell, gds, drc = draw(name, build_dir=Path(args.build), template=template)
            print(f"draw: {name} -> {gds} ({cell.width} x {cell.height} um, {drc}, "
                  f"{time.monotonic() - start:.1f} s)", flush=True)
    except (DrawError, TemplateError, BandError, LayoutError, ValueError) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
