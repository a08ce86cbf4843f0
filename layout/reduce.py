"""Parallel transistors of an extraction merged"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.sizes import NUMBER, SizeError, kind, parse_device  # noqa: E402

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUNTS = ("m", "mult")


def entries(path):
    """The lines of a netlist as (number, text, raw lines), with continuations joined into the text
    and comments left out of it."""
    found = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].strip()
        if text.startswith("+"):
            # refuse a continuation after a comment, which would move the comment if kept
            if not found or not found[-1][1]:
                raise SizeError(f"{path}:{number}: a continuation line that follows no statement")
            found[-1][1] += " " + text[1:]
            found[-1][2].append(raw)
        else:
            found.append([number, "" if text.startswith("*") else text, [raw]])
    return found


def fingers(device):
    """The fingers that one transistor line stands for: 1, or k where it has m=k and mult=k."""
    copies, mult = (device.parameters.get(key, 1) for key in COUNTS)
    if copies != mult or copies < 1 or copies != int(copies):
        raise SizeError(f"{device.where}: {device.name} has m={copies:g} and mult={mult:g}, which is no whole "
                        f"count of fingers (m must equal mult)")
    return int(copies)


def merge(group):
    """One line for a group of parallel fingers, with the first finger's name and orientation."""
    first = group[0][0]
    count = sum(fingers(device) for device, _ in group)

    # add up each junction on the terminal that it sits on
    totals = {}
    for device, _ in group:
        swapped = device.nets[0] != first.nets[0]
        for key in JUNCTIONS:
            if key in device.parameters:
                terminal = SWAPPED[key] if swapped else key
                totals[terminal] = totals.get(terminal, 0.0) + device.parameters[key] * fingers(device)

    # keep the first finger's parameters, with the junctions per finger and the count
    values = dict(first.parameters)
    values.update({key: total / count for key, total in totals.items()}, m=count, mult=count)
    words = [first.name, *first.nets, first.model] + [f"{key}={value:.10g}" for key, value in values.items()]
    return " ".join(words)


def split_coupling(words, where, names):
    """Two capacitors to vss in place of a coupling capacitor between two nets that hold their level."""
    name, first, second, value = words
    lines = []
    for suffix, net in (("_a", first), ("_b", second)):
        if name + suffix in names:
            raise SizeError(f"{where}: {name}{suffix} is taken, so {name} can't be split to vss")
        names.add(name + suffix)
        lines.append(f"{name}{suffix} {net} vss {value}")
    return lines


def reduce(path, signals=None, dummies=False):
    """The lines of the netlist at path with its parallel transistors merged, the numbers of
    devices and transistors in it, the numbers of each left and the transistors dropped, and
    the couplings split to vss.

    With signals, a coupling capacitor between two nets that are neither in signals nor vss is
    replaced by one capacitor from each net to vss, because both nets hold their DC level
    through a run and the coupling then carries no current.

    With dummies, a transistor whose drain, gate and source are one net is left out too: its
    channel never conducts, and what it adds is its diffusion's junction to the bulk."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing")
    lines, groups = [], {}
    subcircuit, found, devices, transistors, dropped, number = None, False, 0, 0, 0, 0
    split, names = 0, set()
    records = entries(path)
    for _, text, _ in records:
        if text.split():
            names.add(text.split()[0])
    for number, text, raw in records:
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower() if words else ""

        # follow the subcircuits, one at a time
        if keyword == ".subckt":
            if subcircuit or len(words) < 2:
                raise SizeError(f"{where}: a .subckt with no name, or inside {subcircuit}, which has no .ends")
            subcircuit, found = words[1], True
        elif keyword == ".ends":
            if not subcircuit:
                raise SizeError(f"{where}: .ends with no .subckt before it")
            subcircuit = None

        # check capacitors, and keep them and every line but a transistor as it is
        if keyword[:1] == "c" and (len(words) != 4 or not NUMBER.fullmatch(words[3])):
            raise SizeError(f"{where}: can't parse '{text}' as a capacitor between two nets")
        if keyword[:1] == "c" and signals is not None and not ({"vss", *signals} & set(words[1:3])):
            lines.append(split_coupling(words, where, names))
            split += 1
            continue
        if keyword[:1] != "x":
            lines.append(raw)
            continue
        device = parse_device(text, where)
        devices += 1
        if "fet" not in kind(device.model):
            lines.append(raw)
            continue

        # group transistors by model, size, gate, bulk and pair of diffusions
        if len(device.nets) != 4:
            raise SizeError(f"{where}: {device.name} has {len(device.nets)} nets, but a transistor has 4")
        fingers(device)
        transistors += 1

        # drop a device with every terminal on one net, since it carries no current or charge,
        # and with dummies one whose drain, gate and source are one net
        if len(set(device.nets)) == 1 or (dummies and len(set(device.nets[:3])) == 1):
            dropped += 1
            continue
        drain, gate, source, bulk = device.nets
        sizes = tuple(sorted((key, value) for key, value in device.parameters.items()
                             if key not in JUNCTIONS + COUNTS))
        key = (subcircuit, device.model, sizes, gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append((device, raw))

    if subcircuit:
        raise SizeError(f"{path}:{number}: the file ends inside subcircuit {subcircuit}, with no .ends")
    if not found:
        raise SizeError(f"{path}: no .subckt in its {number} lines")

    # write a merged line in place of each group of two or more, and every other line as it was
    written = []
    for line in lines:
        if isinstance(line, list):
            written.extend(line)
            continue
        group = groups[line]
        written.extend([merge(group)] if len(group) > 1 else group[0][1])
    left = devices - transistors + len(groups)
    return written, (devices, left), (transistors, len(groups), dropped), split


def main(arguments):
    usage = "usage: reduce.py IN.spice OUT.spice [--signals NET,NET,...] [--dummies]"
    if len(arguments) < 2:
        sys.exit(usage)
    signals, dummies, rest = None, False, list(arguments[2:])
    while rest:
        option = rest.pop(0)
        if option == "--signals" and rest and signals is None:
            signals = set(rest.pop(0).split(","))
        elif option == "--dummies" and not dummies:
            dummies = True
        else:
            sys.exit(usage)
    source, target = (Path(argument) for argument in arguments[:2])
    try:
        lines, (devices, left), (transistors, merged, dropped), split = reduce(source, signals, dummies)
    except SizeError as error:
        sys.exit(f"reduce: {error}")

    # write the reduced netlist
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    couplings = f", {split} couplings between static nets split to vss" if signals is not None else ""
    print(f"reduce: {source.stem}, {devices} devices into {left} ({transistors} transistors into {merged}, "
          f"{dropped} of them {'dummies or ' if dummies else ''}on one net dropped){couplings}, written to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
