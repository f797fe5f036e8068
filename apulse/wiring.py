import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class WiringError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, in farads for a capacitor."""
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WiringError("continuation before any line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def body(text, subckt):
    """The ports and element lines of one subcircuit."""
    inside, ports, lines = False, None, []
    for card in cards(text):
        words = card.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt.lower():
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0] == ".ends":
            return ports, lines
        elif inside:
            lines.append(words)
    raise WiringError(f"no complete subcircuit {subckt}")


def capacitance(text, subckt, nets):
    """Total capacitance on each net in fF, every capacitor touching it counted in full."""
    ports, lines = body(text, subckt)
    known = set(ports)
    totals = {net.lower(): 0.0 for net in nets}
    for words in lines:
        known.update(word for word in words[1:] if "=" not in word)
        if not words[0].startswith("c"):
            continue
        if len(words) < 4 or "=" in words[1] + words[2]:
            raise WiringError(f"capacitor line not understood: {' '.join(words)}")
        farads = value(words[3].split("=")[-1])
        ends = {words[1], words[2]}
        if len(ends) == 1:
            continue
        for net in ends & set(totals):
            totals[net] += farads * 1e15
    missing = [net for net in totals if net not in known]
    if missing:
        raise WiringError(f"{subckt} has no net {', '.join(missing)}")
    return totals


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m apulse.wiring NETLIST SUBCKT NET...")
    path = Path(argv[0])
    if not path.is_file():
        sys.exit(f"no netlist {path}")
    try:
        totals = capacitance(path.read_text(), argv[1], argv[2:])
    except WiringError as error:
        sys.exit(str(error))
    for net, farads in totals.items():
        print(f"{net} {farads:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
