"""Coupling report of an extracted netlist"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Magic's tech file below PDK_ROOT
TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# signoff extract names each piece of a net that wire resistance splits NET__PIECE, and one
# piece keeps the bare name. Everything before the first double underscore is the net.
PIECE = "__"

# Unit prefixes of SPICE values
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A value with an optional prefix and an optional farad. A lone F after the number is femto, as
# ngspice reads it, so that 2F is 2 fF and 1e-15F is 1e-30 F.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)

# Nodes of each element letter, before its value or model. X lines have as many as they list.
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "f": 2, "h": 2, "b": 2,
         "q": 3, "j": 3, "m": 4, "e": 4, "g": 4}

# Capacitor parameters that the report reads
MULTIPLIER = "m"

# Femtofarads a farad, attofarads a femtofarad
FEMTO = 1e15
ATTO_PER_FEMTO = 1e3

# Magic's type lists of the extraction section by the project's layer names, and the name of
# the substrate
TYPES = {
    "*poly": "poly", "allpolynonres": "poly",
    "allactivenonfet": "diff", "allactive": "diff",
    "allli": "li", "allm1": "met1", "allm2": "met2", "allm3": "met3", "allm4": "met4", "allm5": "met5",
    "nwell,pwell": "well", "nwell": "nwell", "pwell": "pwell", "dnwell": "dnwell",
}
SUBSTRATE = "substrate"


class CouplingError(Exception):
    """A netlist, tech file or request that the report cannot read."""


# Netlist

def value(text, where="value"):
    """Return a SPICE number with its unit prefix as a float; raise CouplingError when it is not one."""
    match = VALUE.fullmatch(text.strip())
    if match is None:
        raise CouplingError(f"{where}: {text!r} is not a SPICE number")
    number, prefix = match.groups()
    result = float(number) * (SCALES[prefix.lower()] if prefix else 1.0)
    if not math.isfinite(result):
        raise CouplingError(f"{where}: {text!r} is not finite")
    return result


def net_of(node):
    """Return the net of a node, folded to lower case as SPICE compares names."""
    return node.split(PIECE, 1)[0].lower()


@dataclass(frozen=True)
class Netlist:
    """The nets and parasitic capacitors of one flat netlist.

    names maps each folded net to its name as first written. capacitors holds (net, net, farads)
    of each C line, with folded nets, and pieces counts the nodes of each net.
    """

    source: str
    names: dict
    capacitors: tuple
    pieces: dict

    def name(self, net):
        return self.names[net]

    def find(self, net):
        """Return the folded net of a name, or raise CouplingError when the netlist has no such net."""
        folded = net.lower()
        if folded not in self.names:
            raise CouplingError(f"{self.source}: no net {net}")
        return folded


def logical(text, source):
    """Return (line number, text) of each logical line, continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        # Drop inline comments
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CouplingError(f"{source} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def parse(text, source="netlist"):
    """Return the Netlist of the text of a flat extracted netlist.

    A line that is no comment, dot card or element of a known letter raises CouplingError, as do a
    capacitor without two nodes and a value, an .include or .lib, a netlist with more than one
    subcircuit and one without any capacitor.
    """
    names, pieces, capacitors = {}, {}, []
    subcircuits = 0

    def node(word):
        net = net_of(word)
        names.setdefault(net, word.split(PIECE, 1)[0])
        pieces.setdefault(net, set()).add(word.lower())
        return net

    for number, line in logical(text, source):
        where = f"{source} line {number}"
        words = line.split()
        letter = words[0][0].lower()

        # Read the subcircuit's ports
        if letter == ".":
            card = words[0].lower()
            if card == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise CouplingError(f"{where}: a second .subckt; the report reads one flat cell")
                if len(words) < 2:
                    raise CouplingError(f"{where}: .subckt without a name: {line}")
                for word in words[2:]:
                    if "=" not in word:
                        node(word)
            elif card in (".include", ".inc", ".lib"):
                raise CouplingError(f"{where}: {words[0]} is not followed; give a flat netlist: {line}")
            continue

        # Read an instance's nodes; the last word before its parameters is the subcircuit
        if letter == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise CouplingError(f"{where}: an instance needs nodes and a subcircuit: {line}")
            for word in plain[:-1]:
                node(word)
            continue

        if letter not in NODES:
            raise CouplingError(f"{where}: not a netlist line: {line}")
        count = NODES[letter]
        if len(words) < count + 2:
            raise CouplingError(f"{where}: {words[0]} needs {count} nodes and a value or model: {line}")
        nets = [node(word) for word in words[1:count + 1]]

        # Read a capacitor's value and multiplier
        if letter == "c":
            farads = value(words[3], f"{where}: {line}")
            for word in words[4:]:
                key, _, setting = word.partition("=")
                if key.lower() != MULTIPLIER or not setting:
                    raise CouplingError(f"{where}: capacitor parameter {word} is not read: {line}")
                farads *= value(setting, f"{where}: {line}")
            capacitors.append((*nets, farads))

    # Refuse a netlist without parasitics, such as the schematic's
    if not capacitors:
        raise CouplingError(f"{source}: no capacitor; give the netlist that signoff extract writes")
    return Netlist(source, names, tuple(capacitors), {net: len(found) for net, found in pieces.items()})


def read(path):
    """Read and parse a netlist file; raise CouplingError when it is missing, unreadable or garbled."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: unreadable ({error})") from None
    return parse(text, str(path))


@dataclass(frozen=True)
class Coupling:
    """The capacitance from one net to another, in fF, and the capacitors that make it up."""

    net: str
    femtofarads: float
    capacitors: int


def couplings(netlist, net):
    """Return the Coupling from a net to every other net it has a capacitor to, largest first.

    Capacitors between two pieces of the net itself are left out. Equal figures go by name.
    """
    source = netlist.find(net)
    sums, counts = {}, {}
    for first, second, farads in netlist.capacitors:
        if first == second or source not in (first, second):
            continue
        other = second if first == source else first
        sums[other] = sums.get(other, 0.0) + farads * FEMTO
        counts[other] = counts.get(other, 0) + 1
    found = [Coupling(netlist.name(other), sums[other], counts[other]) for other in sums]
    return sorted(found, key=lambda coupling: (-coupling.femtofarads, coupling.net.lower()))


def table(netlist, net, found):
    """Return the lines of the coupling table of one net."""
    width = max([len("net"), *(len(coupling.net) for coupling in found)])
    total = sum(coupling.femtofarads for coupling in found)
    lines = [f"coupling from {netlist.name(netlist.find(net))}: {len(found)} nets, {total:.4f} fF in all",
             f"{'net':<{width}}  {'fF':>10}  {'capacitors':>10}"]
    lines += [f"{coupling.net:<{width}}  {coupling.femtofarads:>10.4f}  {coupling.capacitors:>10}"
              for coupling in found]
    return lines


def judge(netlist, net, found, bounds):
    """Return (passed, line) of each bound on the coupling from a net, in the order given."""
    figures = {coupling.net.lower(): coupling.femtofarads for coupling in found}
    source = netlist.name(netlist.find(net))
    verdicts = []
    for other, bound in bounds:
        name = netlist.name(netlist.find(other))
        figure = figures.get(other.lower(), 0.0)
        if figure > bound:
            verdicts.append((False, f"FAIL {source} to {name}: {figure:.4f} fF exceeds the bound of {bound:g} fF"))
        else:
            verdicts.append((True, f"PASS {source} to {name}: {figure:.4f} fF within the bound of {bound:g} fF"))
    return verdicts


# Tech file

@dataclass(frozen=True)
class Coefficients:
    """Parasitic capacitance coefficients of Magic's extraction style, by the project's layer names.

    area maps (layer, layer under it or "substrate") to aF/um², fringe maps (layer whose edge,
    layer the fringe reaches or "substrate") to aF/um, and sidewall maps a layer to (aF/um, offset
    in um) of its parallel edges.
    """

    source: str
    area: dict
    fringe: dict
    sidewall: dict

    def plate_and_fringe(self, upper, lower, area_um2, upper_edge_um, lower_edge_um=0.0):
        """Return the hand figure in fF of an overlap of two layers, or of a layer over the substrate.

        upper_edge_um is the length of the upper layer's edges that run over the lower one, and
        lower_edge_um that of the lower layer's edges under the upper one. Magic spreads each fringe
        over its halo and shields it by nearby shapes, so the figure holds for edges that run over
        wide plates with nothing else near.
        """
        for key, found in (((upper, lower), self.area), ((upper, lower), self.fringe)):
            if key not in found:
                raise CouplingError(f"{self.source}: no coefficient of {key[0]} over {key[1]}")
        attofarads = self.area[upper, lower] * area_um2 + self.fringe[upper, lower] * upper_edge_um
        if lower_edge_um:
            if (lower, upper) not in self.fringe:
                raise CouplingError(f"{self.source}: no fringe coefficient of {lower} edges under {upper}")
            attofarads += self.fringe[lower, upper] * lower_edge_um
        return attofarads / ATTO_PER_FEMTO


def tech_path():
    """Return the path of Magic's tech file under PDK_ROOT, which must be set."""
    if not os.environ.get("PDK_ROOT"):
        raise CouplingError("set PDK_ROOT to the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / TECH


def variants(text):
    """Return the set of variant names of a list such as (),(orig),(si), or None for *."""
    if text == "*":
        return None
    names = re.findall(r"\(([^()]*)\)", text)
    if not names or "".join(f"({name})" for name in names) != text.replace(",", ""):
        raise CouplingError(f"variant list {text!r} is not read")
    return set(names)


def read_coefficients(path=None, variant=""):
    """Return the Coefficients of the first extraction style of a Magic tech file.

    variant picks one of the style's variants; "" is the nominal one that Magic uses by default.
    A missing file, a style in other units or a coefficient line that does not read raises
    CouplingError.
    """
    path = tech_path() if path is None else Path(path)
    if not path.is_file():
        raise CouplingError(f"no tech file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: unreadable ({error})") from None

    area, fringe, sidewall = {}, {}, {}
    section, style, active, units = False, None, None, None

    def layer(types):
        return TYPES.get(types, types)

    def store(found, key, number, where):
        if key in found and found[key] != number:
            raise CouplingError(f"{where}: a second coefficient for {key}")
        found[key] = number

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0]

        # Find the extraction section and its first style
        if not section:
            section = keyword == "extract" and len(words) == 1
            continue
        if keyword == "end" and len(words) == 1:
            break
        if keyword == "style":
            if style is not None:
                break
            style = words[1]
            active = None
            continue
        if style is None:
            continue

        # Follow the variants that the next lines apply to
        if keyword == "variants":
            active = variants("".join(words[1:]))
            continue
        if active is not None and variant not in active:
            continue

        # Read the units and the coefficients
        try:
            if keyword == "units":
                units = words[1]
            elif keyword == "cscale" and float(words[1]) != 1:
                raise CouplingError(f"{where}: cscale {words[1]} is not 1")
            elif keyword in ("defaultareacap", "defaultperimeter"):
                if len(words) not in (4, 6):
                    raise CouplingError(f"{where}: {keyword} needs 3 or 5 fields: {line.strip()}")
                below = SUBSTRATE if len(words) == 4 else layer(words[3])
                store(area if keyword == "defaultareacap" else fringe, (layer(words[1]), below),
                      float(words[-1]), where)
            elif keyword in ("defaultoverlap", "defaultsideoverlap"):
                if len(words) != 6:
                    raise CouplingError(f"{where}: {keyword} needs 5 fields: {line.strip()}")
                store(area if keyword == "defaultoverlap" else fringe, (layer(words[1]), layer(words[3])),
                      float(words[5]), where)
            elif keyword == "defaultsidewall":
                if len(words) not in (4, 5):
                    raise CouplingError(f"{where}: {keyword} needs 3 or 4 fields: {line.strip()}")
                offset = float(words[4]) if len(words) == 5 else 0.0
                store(sidewall, layer(words[1]), (float(words[3]), offset), where)
        except ValueError:
            raise CouplingError(f"{where}: not a number in {line.strip()}") from None

    # Refuse a style that gave nothing to read
    if style is None:
        raise CouplingError(f"{path}: no extraction style")
    if units != "microns":
        raise CouplingError(f"{path}: style {style} gives no 'units microns', so its values are not per um")
    if not area:
        raise CouplingError(f"{path}: style {style} gives no capacitance for variant ({variant})")
    return Coefficients(str(path), area, fringe, sidewall)


# Command line

def bound(text):
    """Return (net, fF) of a --bound NET=FF."""
    net, separator, figure = text.partition("=")
    try:
        femtofarads = float(figure)
    except ValueError:
        femtofarads = math.nan
    if not separator or not net or not math.isfinite(femtofarads) or femtofarads < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=FF with a bound of 0 fF or more")
    return net, femtofarads


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the parasitic capacitance from a net to every other net of a flat extracted netlist.")
    parser.add_argument("netlist", type=Path, help="netlist as signoff extract writes it")
    parser.add_argument("--from", dest="sources", action="append", required=True, metavar="NET",
                        help="net to report; give it again for more nets")
    parser.add_argument("--bound", dest="bounds", action="append", type=bound, default=[], metavar="NET=FF",
                        help="fail when the coupling to NET exceeds FF fF; applies to each --from net")
    arguments = parser.parse_args(argv)

    # Read the netlist and check the names
    print(f"reading {arguments.netlist}", flush=True)
    try:
        netlist = read(arguments.netlist)
        for net in [*arguments.sources, *(net for net, _ in arguments.bounds)]:
            netlist.find(net)
        for source in arguments.sources:
            for net, _ in arguments.bounds:
                if net.lower() == source.lower():
                    raise CouplingError(f"a bound on {net} from {source} itself; a net has no coupling to itself")
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr, flush=True)
        return 2
    pieces = sum(netlist.pieces.values())
    print(f"read {len(netlist.capacitors)} capacitors; {len(netlist.names)} nets in {pieces} pieces", flush=True)

    # Sum and judge each net
    failed = 0
    for source in arguments.sources:
        found = couplings(netlist, source)
        print("", *table(netlist, source, found), sep="\n", flush=True)
        for passed, line in judge(netlist, source, found, arguments.bounds):
            print(line, flush=True)
            failed += not passed

    # Close with the verdict
    if arguments.bounds:
        checked = len(arguments.bounds) * len(arguments.sources)
        print(f"\ncoupling: {failed} of {checked} bounds exceeded" if failed else
              f"\ncoupling: all {checked} bounds held", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
