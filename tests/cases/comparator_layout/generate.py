"""Small layouts for the comparator's diffusion-edge test"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from layout import comparator, kit  # noqa: E402

P_MODEL = "pfet_01v8_lvt"
N_MODEL = "nfet_01v8"


def labelled_row(cell, model, x, y, w, l, columns, gates):
    """A row of fingers with every column and every gate contact labelled by its net.
    gates gives each finger's gate net and contact side as (net, side)."""
    row = comparator.fingers(cell, model, x, y, w, l, columns, sides=[None] * (len(columns) - 1))
    for net, pad in row["columns"]:
        kit.label(cell, "m1", net, pad)
    for poly, (net, side) in zip(row["poly"], gates):
        pad = comparator.gate_contact(cell, poly, y, w, side)
        kit.label(cell, "li", net, pad)
    return row


def pair_gates(pattern, dummy):
    """Gate nets and sides for a pattern such as "DAABBD": A is inp above, B is inn below."""
    return [{"A": ("inp", "top"), "B": ("inn", "bottom"), "D": (dummy, "top")}[letter] for letter in pattern]


def separate_dummies(cell):
    """The p pair as it was first drawn: AABBBBAA, with each dummy on its own diffusion."""
    columns = ["tp", "fb1", "tp", "fb2", "tp", "fb2", "tp", "fb1", "tp"]
    labelled_row(cell, P_MODEL, -9.27, 0, 4, 2, columns, pair_gates("AABBBBAA", None))
    for x in (-12.12, 9.54):
        labelled_row(cell, P_MODEL, x, 0, 4, 2, ["vdd", "vdd"], [("vdd", "top")])


def dummies_on_row(cell):
    """The p pair as drawn now: DAABBAABBD on one diffusion, dummies on tp."""
    columns = ["tp", "tp", "fb1", "tp", "fb2", "tp", "fb1", "tp", "fb2", "tp", "tp"]
    labelled_row(cell, P_MODEL, -11.55, 0, 4, 2, columns, pair_gates("DAABBAABBD", "tp"))


def centroid_two_dummies(cell):
    """AABBBBAA with two dummies at each end of its own diffusion: common-centroid, but the
    inp half holds the fingers nearest the edges."""
    columns = ["tp", "tp", "tp", "fb1", "tp", "fb2", "tp", "fb2", "tp", "fb1", "tp", "tp", "tp"]
    labelled_row(cell, P_MODEL, -13.83, 0, 4, 2, columns, pair_gates("DDAABBBBAADD", "tp"))


def n_pair_swapped_dummy(cell):
    """The n pair with its right dummy left out, so the inn half ends at the diffusion edge."""
    columns = ["tn", "tn", "fa1", "tn", "fa2", "tn"]
    labelled_row(cell, N_MODEL, -6.99, 0, 2, 2, columns, pair_gates("DAABB", "tn"))


def sink_rows(cell, rows, pitch):
    """Sink diffusions of two fingers on bd, left and right of the middle, one row a pitch."""
    size = 2 * kit.SD_END + 2 * 10 + kit.SD_INNER
    for index, (left, right) in enumerate(rows):
        y = index * pitch
        for x, nets in ((-comparator.CHANNEL - size, left), (comparator.CHANNEL, right)):
            if nets:
                labelled_row(cell, N_MODEL, x, y, 1, 10, list(nets), [("bd", "top")] * (len(nets) - 1))


def single_finger_sink(cell):
    """The sinks as they were first drawn: one fb1 unit alone on a diffusion."""
    sink_rows(cell, [(("fb1", "vss", "fb2"), ("fb1", "vss", "fb2")),
                     (("fb2", "vss", "bd"), ("vss", "fb1"))], 2.5)


def sinks_common_centroid(cell):
    """The sinks as drawn now: the bd diode and a dummy in the inner left column."""
    sink_rows(cell, [(("fb1", "vss", "bd"), ("fb2", "vss", "fb1")),
                     (("fb2", "vss", "fb2"), ("fb1", "vss", "fb2")),
                     (("fb1", "vss", "vss"), ("fb2", "vss", "fb1"))], 2.5)


CASES = [separate_dummies, dummies_on_row, centroid_two_dummies, n_pair_swapped_dummy,
         single_finger_sink, sinks_common_centroid]


def write_cases(folder):
    """Write every case as NAME.gds into folder; returns the paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for case in CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        case(layout.create_cell(case.__name__))
        paths[case.__name__] = folder / f"{case.__name__}.gds"
        layout.write(str(paths[case.__name__]))
        print(f"generate: wrote {paths[case.__name__]}")
    return paths


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else "build/cases/comparator_layout")
