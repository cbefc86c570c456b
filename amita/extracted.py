"""Finds the fingers of each schematic MOS device in an extracted netlist, for benches that probe devices by name."""

import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)$", re.IGNORECASE)
DEVICE_PATH = re.compile(r"^(x[a-z0-9_]+)\.(x[a-z0-9_]+)\.(n(?:" + "|".join(MOS_MODELS) + r"))$", re.IGNORECASE)


class ExtractedError(ValueError):
    pass


def number(word):
    match = NUMBER.match(word)
    if not match:
        raise ExtractedError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuits(text):
    """Instance lines of every subcircuit, joined across '+' continuations, without comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current].append(words)
    return cells


def mos(words):
    """Key of a MOS instance line: model, gate, drain and source as a set, length; None if not MOS."""
    models = [index for index, word in enumerate(words) if word.lower() in MOS_MODELS]
    if not models:
        return None
    if models[0] != 5:
        raise ExtractedError(f"{words[0]}: expected four nodes before the model, found {models[0] - 1}")
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if "l" not in params:
        raise ExtractedError(f"{words[0]}: no length")
    drain, gate, source = (word.upper() for word in words[1:4])
    fingers = int(number(params.get("ng", "1")))
    return (words[5].lower(), gate, frozenset((drain, source)), round(number(params["l"]) * 1e9)), fingers


def fingers(netlist, schematic, cell):
    """Netlist instance names of each schematic MOS device of CELL, by lower-case schematic name.

    The netlist may be the schematic itself, whose devices then stand for themselves."""
    extracted = subcircuits(netlist).get(cell)
    drawn = subcircuits(schematic).get(cell)
    if extracted is None or drawn is None:
        raise ExtractedError(f"no .subckt {cell} in the {'netlist' if extracted is None else 'schematic'}")

    found, counts = {}, {}
    for words in extracted:
        key = mos(words)
        if key:
            found.setdefault(key[0], []).append(words[0].lower())
            counts[key[0]] = counts.get(key[0], 0) + key[1]

    wanted, result = {}, {}
    for words in drawn:
        key = mos(words)
        if key:
            wanted[key[0]] = wanted.get(key[0], 0) + key[1]
            result[words[0].lower()] = found.get(key[0], [])
    for key, count in wanted.items():
        if counts.get(key, 0) != count:
            raise ExtractedError(f"{cell}: {count} fingers drawn as {key[0]} with gate {key[1]} "
                                 f"and {counts.get(key, 0)} in the netlist")
    return result


def expand(deck, netlist, schematics):
    """The deck with every block device path in a 'set NAME = ( ... )' line replaced by its fingers.

    SCHEMATICS maps each top-level instance name (xamp) to its cell and schematic text."""
    maps = {}
    out = []
    for line in deck.splitlines():
        if re.match(r"^\s*set\s+\w+\s*=\s*\(", line):
            words = []
            for word in line.split():
                path = DEVICE_PATH.match(word)
                if not path:
                    words.append(word)
                    continue
                instance, device, model = (part.lower() for part in path.groups())
                if instance not in schematics:
                    raise ExtractedError(f"{word}: no block {instance} at the top")
                if instance not in maps:
                    cell, text = schematics[instance]
                    maps[instance] = fingers(netlist, text, cell)
                if device not in maps[instance]:
                    raise ExtractedError(f"{word}: no MOS {device} in {schematics[instance][0]}")
                for finger in maps[instance][device]:
                    expanded = f"{instance}.{finger}.{model}"
                    if expanded not in words:
                        words.append(expanded)
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def top_blocks(top_text, folder):
    """Top-level instance name to (cell, schematic text), from the top's schematic."""
    blocks = {}
    for cell, lines in subcircuits(top_text).items():
        for words in lines:
            block = words[-1].lower()
            path = os.path.join(folder, f"{block}.spice")
            if os.path.exists(path):
                with open(path) as handle:
                    blocks[words[0].lower()] = (block, handle.read())
    return blocks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m amita.extracted NETLIST SCHEMATIC_FOLDER < deck > deck", file=sys.stderr)
        return 2
    netlist, folder = argv
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
        with open(os.path.join(folder, "amita.spice")) as handle:
            top = handle.read()
        sys.stdout.write(expand(sys.stdin.read(), netlist_text, top_blocks(top, folder)))
    except (OSError, ExtractedError) as error:
        print(f"amita.extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
