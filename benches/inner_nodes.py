import re
from pathlib import Path

from edges import MeasurementError

DETECTOR = "pfd"
DETECTOR_HALF = "pfd_half"
HALVES = ("xref", "xdiv")
ARMED_NETS = ("a", "b")


class NetlistError(MeasurementError):
    pass


def statements(text):
    """Statements of a SPICE text in lower case, with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with no statement before it: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", statement).split() for statement in joined]


def subckt_body(lines, name):
    """Statements inside the first definition of a subcircuit, the one ngspice keeps."""
    for start, words in enumerate(lines):
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            break
    else:
        raise NetlistError(f"no .subckt {name}")
    depth = 0
    for stop in range(start + 1, len(lines)):
        if lines[stop][0] == ".subckt":
            depth += 1
        elif lines[stop][0] == ".ends":
            if depth == 0:
                return lines[start + 1:stop]
            depth -= 1
    raise NetlistError(f".subckt {name} has no .ends")


def positional(words):
    return [word for word in words if "=" not in word]


def nets(body):
    return {word for words in body for word in positional(words)[1:]}


def inner_path(lines, half, net):
    body = subckt_body(lines, DETECTOR)
    schematic = any(words[0] == half and positional(words)[-1] == DETECTOR_HALF for words in body)
    flat = f"{half}_{net}" in nets(body)
    if schematic and flat:
        raise NetlistError(f".subckt {DETECTOR} holds both instance {half} and net {half}_{net}")
    if flat:
        return f"{half}_{net}"
    if not schematic:
        raise NetlistError(f".subckt {DETECTOR} holds neither instance {half} of {DETECTOR_HALF} nor net {half}_{net}")
    if net not in nets(subckt_body(lines, DETECTOR_HALF)):
        raise NetlistError(f".subckt {DETECTOR_HALF} has no net {net}")
    return f"{half}.{net}"


def detector_node(netlist, half, net):
    """Path of a net of one detector half below the pfd instance, for the form of the netlist.

    A schematic instantiates the halves (xref.a), and an extracted netlist is flat (xref_a).
    """
    path = Path(netlist)
    try:
        return inner_path(statements(path.read_text(errors="replace")), half.lower(), net.lower())
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def armed_detector(netlist, instance, halves=HALVES, volts="{vdd}"):
    """.ic line that starts the detector idle and armed, a and b of each half high."""
    nodes = [f"{instance}.{detector_node(netlist, half, net)}" for half in halves for net in ARMED_NETS]
    return ".ic " + " ".join(f"v({node})={volts}" for node in nodes)
