"""Drawn blocks of IsoLevelStore"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from layout import bias, buffer_core, comparator, line_switch, mux, park, ramp, storage_cell  # noqa: E402
from layout.sizes import SizeError  # noqa: E402

BLOCKS = {"mux": mux.create, "storage_cell": storage_cell.create, "comparator": comparator.create, "park": park.create, "line_switch": line_switch.create, "bias": bias.create, "buffer_core": buffer_core.create, "ramp": ramp.create}


def main(arguments):
    if not arguments:
        sys.exit("usage: draw.py OUTDIR [CELL ...]")
    out = Path(arguments[0])
    out.mkdir(parents=True, exist_ok=True)
    names = arguments[1:] or list(BLOCKS)
    for name in names:
        if name not in BLOCKS:
            sys.exit(f"draw.py: no block {name}; known: {' '.join(BLOCKS)}")

        # draw the block at 1 nm and write it
        layout = db.Layout()
        layout.dbu = 0.001
        try:
            BLOCKS[name](layout)
        except SizeError as error:
            sys.exit(f"draw.py: {name}: {error}")
        path = out / f"{name}.gds"
        layout.write(str(path))
        print(f"draw.py: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
