import re
import sys
from decimal import Decimal, localcontext
from pathlib import Path

SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "pd", "as", "ps", "w", "l")
# drain and source exchanged, with the junction of each
EXCHANGE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MergeError(f"{text} is not a number")
    return Decimal(match.group(1)).scaleb(SCALE.get(match.group(2), 0))


def written(value):
    """A decimal of up to 15 significant digits, as close to value as a double keeps."""
    with localcontext() as context:
        context.prec = 15
        value = (+value).normalize()
    return format(value, "f")


def cards(text):
    """Lines of a netlist with continuations joined and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("+"):
            if not joined or joined[-1].startswith("*"):
                raise MergeError(f"continuation after no element: {line}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def transistor(card):
    """A MOSFET line as its name, key and sizes, with drain and source in name order."""
    words = card.lower().split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nets, pairs = words[:first], [word.split("=", 1) for word in words[first:]]
    if len(nets) != 6 or not MOSFET.match(nets[5]) or any(len(pair) != 2 for pair in pairs):
        raise MergeError(f"not a transistor of the kit with four nets: {card}")
    sizes = dict(pairs)
    if len(sizes) != len(pairs) or set(sizes) != set(SIZES):
        raise MergeError(f"a transistor needs {', '.join(SIZES)} once each and nothing else: {card}")
    drain, gate, source, bulk, model = nets[1:]
    if drain > source:
        drain, source = source, drain
        sizes = {EXCHANGE.get(key, key): value for key, value in sizes.items()}
    key = (model, gate, bulk, drain, source, number(sizes["w"]), number(sizes["l"]))
    return card.split()[0], key, sizes


def capacitor(card):
    words = card.split()
    if len(words) != 4 or "=" in card:
        raise MergeError(f"capacitor line not understood: {card}")
    number(words[3])
    return card


def device(name, key, members):
    """One line for parallel transistors, with m and the junction sizes each of them carries on average."""
    model, gate, bulk, drain, source = key[:5]
    count = len(members)
    line = f"{name} {drain} {gate} {source} {bulk} {model}"
    for side in ("ad", "pd", "as", "ps"):
        line += f" {side}={written(sum(number(member[side]) for member in members) / count)}"
    line += f" w={members[0]['w']} l={members[0]['l']}"
    return line + (f" m={count}" if count > 1 else "")


def merge(text, source="signoff extract's netlist"):
    """The netlist with each set of parallel transistors as one device of m units and every capacitor kept."""
    output = [f"* written by python3 -m apulse.merge from {source}, do not edit or commit"]
    subckt, order, groups = None, [], {}
    for card in cards(text):
        words = card.lower().split()
        if card.startswith("*"):
            (output if subckt is None else order).append(card)
        elif words[0] == ".subckt":
            if subckt is not None or len(words) < 2:
                raise MergeError(f"subcircuit not understood: {card}")
            subckt, order, groups = words[1], [], {}
            output.append(card)
        elif words[0] == ".ends":
            if subckt is None or words[1:] not in ([], [subckt]):
                raise MergeError(f"end of no open subcircuit: {card}")
            output += [device(*entry, groups[entry[1]]) if isinstance(entry, tuple) else entry for entry in order]
            output.append(card)
            subckt = None
        elif subckt is None:
            raise MergeError(f"line outside a subcircuit: {card}")
        elif words[0][0] == "x":
            name, key, sizes = transistor(card)
            if key not in groups:
                groups[key] = []
                order.append((name, key))
            groups[key].append(sizes)
        elif words[0][0] == "c":
            order.append(capacitor(card))
        else:
            raise MergeError(f"element not understood: {card}")
    if subckt is not None:
        raise MergeError(f"subcircuit {subckt} has no end")
    if not any(card.lower().startswith(".subckt") for card in output):
        raise MergeError("the netlist holds no subcircuit")
    return "\n".join(output) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m apulse.merge IN OUT")
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        sys.exit(f"no netlist {source}")
    try:
        text = merge(source.read_text(), f"signoff extract's netlist {source}")
    except MergeError as error:
        sys.exit(f"{source}: {error}")
    target.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
