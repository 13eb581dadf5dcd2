# ============================================================================
# netlist_match.py    drawn top level against the SPICE top level
# ============================================================================
"""Compare the subcircuit instances of two SPICE netlists of one top level:
instance names, subcircuits, the net on every pin and the parameters."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOP = "bidrel"
DEFAULT_REFERENCE = "cells/bidrel.spice"
DEFAULT_DRAWN = "build/xschem/bidrel.spice"
DEFAULT_PORT_FILES = [
    "cells/*.spice",
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
]


class NetlistError(ValueError):
    """A netlist that is missing, empty, cut off or holds a line not understood."""


@dataclass
class Instance:
    name: str
    subckt: str
    nets: list
    parameters: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def logical_lines(text, source):
    """(line number, text) with continuations joined, comments and blanks dropped, lower case."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line.lower())) for number, line in joined]


def split_words(words, source, number):
    """Positional words and the key=value parameters that follow them."""
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{source}:{number}: parameter {word!r} is incomplete")
            if key in parameters:
                raise NetlistError(f"{source}:{number}: parameter {key} given twice")
            parameters[key] = value
        elif parameters:
            raise NetlistError(f"{source}:{number}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def read_subckt(text, name=TOP, source="netlist"):
    """The one .subckt of the netlist, which must be `name`, with its instances."""
    lines = logical_lines(text, source)
    if not lines:
        raise NetlistError(f"{source}: empty netlist")

    subckt = None
    ended = False
    for number, line in lines:
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{source}:{number}: a second .subckt; only {name} is expected")
            ports, _ = split_words(words[1:], source, number)
            if not ports or ports[0] != name:
                raise NetlistError(f"{source}:{number}: .subckt {' '.join(ports[:1])}, not {name}")
            subckt = Subckt(name, ports[1:])
        elif keyword == ".ends":
            if subckt is None or ended:
                raise NetlistError(f"{source}:{number}: .ends without its .subckt")
            if len(words) > 1 and words[1] != name:
                raise NetlistError(f"{source}:{number}: .ends {words[1]} closes {name}")
            ended = True
        elif keyword == ".end":
            if not ended:
                raise NetlistError(f"{source}:{number}: .end before .ends {name}")
        elif subckt is None or ended:
            raise NetlistError(f"{source}:{number}: {line!r} is outside .subckt {name}")
        elif keyword.startswith("x"):
            positional, parameters = split_words(words, source, number)
            if len(positional) < 2:
                raise NetlistError(f"{source}:{number}: instance {keyword} has no subcircuit")
            if keyword in subckt.instances:
                raise NetlistError(f"{source}:{number}: instance {keyword} appears twice")
            subckt.instances[keyword] = Instance(keyword, positional[-1], positional[1:-1], parameters)
        else:
            raise NetlistError(f"{source}:{number}: {line!r} is not a subcircuit instance")

    if subckt is None:
        raise NetlistError(f"{source}: no .subckt {name}")
    if not ended:
        raise NetlistError(f"{source}: no .ends {name}, the netlist is cut off")
    if not subckt.instances:
        raise NetlistError(f"{source}: .subckt {name} holds no instance")
    return subckt


def read_ports(text, source="library"):
    """{subcircuit: [port]} of every .subckt line in a netlist or library."""
    ports = {}
    for number, line in logical_lines(text, source):
        words = line.split()
        if words[0] == ".subckt":
            positional, _ = split_words(words[1:], source, number)
            if positional:
                ports[positional[0]] = positional[1:]
    return ports


def port_files(patterns, root="."):
    paths = []
    for pattern in patterns:
        pattern = os.path.expandvars(pattern)
        if "$" in pattern:
            raise NetlistError(f"{pattern}: unset variable")
        path = Path(root, pattern)
        found = sorted(path.parent.glob(path.name)) if "*" in path.name else [path]
        missing = [item for item in found if not item.is_file()]
        if not found or missing:
            raise NetlistError(f"{pattern}: no such port file")
        paths += found
    return paths


def load_ports(paths):
    ports = {}
    for path in paths:
        ports.update(read_ports(Path(path).read_text(errors="replace"), str(path)))
    return ports


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(reference, drawn, ports):
    """Differences between two top levels, one line each, empty when they match."""
    differences = []
    if reference.ports != drawn.ports:
        differences.append(f"{reference.name} ports: reference {' '.join(reference.ports)}, "
                           f"schematic {' '.join(drawn.ports)}")

    for name in sorted(reference.instances.keys() - drawn.instances.keys()):
        differences.append(f"{name}: missing from the schematic")
    for name in sorted(drawn.instances.keys() - reference.instances.keys()):
        differences.append(f"{name}: not in the reference")

    for name in sorted(reference.instances.keys() & drawn.instances.keys()):
        want, got = reference.instances[name], drawn.instances[name]
        if want.subckt != got.subckt:
            differences.append(f"{name}: subcircuit {want.subckt} in the reference, {got.subckt} in the schematic")
            continue
        if want.subckt not in ports:
            raise NetlistError(f"{name}: no port list for subcircuit {want.subckt}")
        pins = ports[want.subckt]
        for label, instance in (("reference", want), ("schematic", got)):
            if len(instance.nets) != len(pins):
                differences.append(f"{name}: {len(instance.nets)} nets in the {label}, "
                                   f"{want.subckt} has {len(pins)} ports")
        if any(len(instance.nets) != len(pins) for instance in (want, got)):
            continue
        for pin, want_net, got_net in zip(pins, want.nets, got.nets):
            if want_net != got_net:
                differences.append(f"{name} pin {pin}: net {want_net} in the reference, {got_net} in the schematic")
        for key in sorted(want.parameters.keys() | got.parameters.keys()):
            want_value = want.parameters.get(key, "absent")
            got_value = got.parameters.get(key, "absent")
            if want_value != got_value:
                differences.append(f"{name} parameter {key}: {want_value} in the reference, "
                                   f"{got_value} in the schematic")
    return differences


def match_files(reference_path, drawn_path, port_paths, name=TOP):
    paths = [Path(reference_path), Path(drawn_path)]
    for path in paths:
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
    reference, drawn = (read_subckt(path.read_text(errors="replace"), name, str(path)) for path in paths)
    return reference, compare(reference, drawn, load_ports(port_paths))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("drawn", nargs="?", default=DEFAULT_DRAWN)
    parser.add_argument("--reference", default=DEFAULT_REFERENCE)
    parser.add_argument("--ports", action="append", help="netlist or library whose .subckt lines name the pins")
    arguments = parser.parse_args(argv)

    try:
        paths = port_files(arguments.ports or DEFAULT_PORT_FILES)
        reference, differences = match_files(arguments.reference, arguments.drawn, paths)
    except NetlistError as error:
        print(f"netlist_match: {error}", file=sys.stderr)
        return 1

    for line in differences:
        print(line)
    print(f"{len(reference.instances)} instances, {len(differences)} differences")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
