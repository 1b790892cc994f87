"""Build the drawn views"""

import argparse
import datetime
import sys
import time
from pathlib import Path

import gdstk

from . import lef, rules
from .cells import CELLS

# The rule table and the template hold values of this kit only
KIT = "ihp-sg13g2"


def write_gds(drawing, path):
    library = gdstk.Library("nuswing", unit=1e-6, precision=1e-9)
    library.add(drawing.cell())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nuswing.build", description="Draw the cells and write their GDS and LEF.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--rules", default=rules.TABLE, type=Path)
    parser.add_argument("--kit", default=KIT, help=f"process kit (only {KIT})")
    args = parser.parse_args(argv)
    if args.kit != KIT:
        parser.error(f"kit {args.kit} is not supported: the rule table and the template are for {KIT}")

    try:
        table = rules.load(args.rules)
    except rules.RulesError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    names = args.cells or list(CELLS)
    if unknown := [name for name in names if name not in CELLS]:
        parser.error(f"no generator for {', '.join(unknown)}")

    start = time.process_time()
    for name in names:
        generator = CELLS[name]
        drawing = generator.draw(table)
        write_gds(drawing, args.out / "gds" / f"{name}.gds")
        text = lef.library([lef.macro(drawing, generator.LEF_CLASS, getattr(generator, "DIRECTIONS", None), getattr(generator, "USES", None))])
        (args.out / "lef").mkdir(parents=True, exist_ok=True)
        (args.out / "lef" / f"{name}.lef").write_text(text)
        print(f"built {name}: {drawing.width / 1000:.2f} x {drawing.height / 1000:.2f} um")
    (args.out / "lef" / "nuswing_site.lef").write_text(lef.site())
    print(f"drew {len(names)} cells in {time.process_time() - start:.2f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
