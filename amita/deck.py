"""The whole design for decks that a command bench writes itself: signoff's netlist, the top and the blocks left out of it."""

import os
import re
import sys

LOGIC = "$ROOT/build/rtl/amita_cal.vvp"

# the configurations' init line, for decks that a command writes
INIT = ".control\nset xtrtol=7\n.endc\n"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BLOCK_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(spice/(\S+)\.spice)\s*$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None


def netlist_path():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise DeckError(f"SIGNOFF_NETLIST ({path}) is not a file")
    return path


def header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise DeckError("SIGNOFF_HEADER is not set; the bench runs under signoff")
    return _read(path)


def cells(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in SUBCKT.findall(text)}


def design(root, folder, netlist, logic=None):
    """Include lines for the whole design, with the top written into FOLDER.

    The top's logic model names its compiled simulation under $ROOT, which only signoff's own
    decks resolve, so the copy here names ROOT itself, or LOGIC if given. Every block of
    bench/blocks.spice that the netlist does not define is included from spice/.
    """
    drawn = cells(_read(netlist))
    top_text = _read(os.path.join(root, "spice", "amita.spice"))
    if LOGIC not in top_text:
        raise DeckError(f"spice/amita.spice names no {LOGIC}")
    top_text = top_text.replace(LOGIC, logic or LOGIC.replace("$ROOT", root))
    os.makedirs(folder, exist_ok=True)
    top = os.path.join(folder, "amita_top.spice")
    with open(top, "w") as handle:
        handle.write(top_text)

    lines = [f".include {netlist}", f".include {top}"]
    blocks = 0
    for line in _read(os.path.join(root, "bench", "blocks.spice")).splitlines():
        match = BLOCK_INCLUDE.match(line)
        if not match:
            continue
        blocks += 1
        if match.group(2) == "amita" or match.group(2).lower() in drawn:
            continue
        lines.append(f".include {root}/{match.group(1)}")
    if blocks == 0:
        raise DeckError("bench/blocks.spice includes no block")
    return "\n".join(lines) + "\n"


def parameters(params):
    """.param lines; they must follow every other definition, since ngspice keeps the last."""
    return "".join(f".param {key}={value}\n" for key, value in (params or {}).items())


def bench_body(root, name, params=None):
    """A bench deck without its title line and its include of the blocks, $ROOT resolved, PARAMS ahead of its control."""
    text = _read(os.path.join(root, "bench", name + ".spice"))
    lines = text.splitlines()[1:]
    kept = [line.replace("$ROOT", root) for line in lines if "bench/blocks.spice" not in line]
    if len(kept) == len(lines):
        raise DeckError(f"bench/{name}.spice does not include bench/blocks.spice")
    control = next((index for index, line in enumerate(kept) if line.strip().lower() == ".control"), None)
    if control is None:
        raise DeckError(f"bench/{name}.spice has no .control")
    extra = parameters(params).splitlines()
    return "\n".join(kept[:control] + extra + kept[control:]) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m amita.deck FOLDER", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(design(os.getcwd(), argv[0], netlist_path()))
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
