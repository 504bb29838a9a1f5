"""Netlist xschem schematics"""

import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from gazlet import tech

# Find schematics and block sizes
ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "xschem"
BLOCKS = Path(__file__).resolve().parent / "blocks"

# Name the channel's cell, sizes and benches
CELL = "gazlet_channel"
PARAMETERS = BLOCKS / "channel.toml"
BENCHES = "channel_"

# Leave vdd in braces in a bench, because signoff sets it at each corner.
CORNER_NAMES = ("vdd",)

# Read the kit's xschemrc
RCFILE = f"{tech.PROCESS}/libs.tech/xschem/xschemrc"

# Refuse these messages. xschem prints them for a missing file or a cut attribute list and
# still exits with 0.
REPORTS = ("Symbol not found", "IS MISSING", "unable to open file", "SKIPPING")

# Match a size placeholder
PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")

# Match a count entry of the parameter file and a copy of a vector instance in the netlist
COUNT = re.compile(r"^(.+)_(fingers|segments|units)$")
COPY = re.compile(r"^X(.*)\[(\d+)\]$", re.I)


class SchematicError(Exception):
    """A schematic that xschem cannot netlist, or a netlist that the build refuses."""


def kit_rcfile():
    """Return the kit's xschemrc, which holds the library path of the sky130_fd_pr symbols."""
    if not os.environ.get("PDK_ROOT"):
        raise SchematicError("set PDK_ROOT to the folder that holds sky130A")
    path = Path(os.environ["PDK_ROOT"]) / RCFILE
    if not path.is_file():
        raise SchematicError(f"no xschem start-up file {path}")
    return path


def read_parameters(path):
    """Return the flat table of names and numbers in a TOML parameter file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise SchematicError(f"no parameter file {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"{path}: {error}") from error

    # Refuse tables, text, booleans and non-finite numbers
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SchematicError(f"{path}: {name} = {value!r} is not a finite number")
    return table


def number(value):
    """Write a parameter as ngspice reads it back exactly."""
    return str(value) if isinstance(value, int) else repr(value)


def substitute(text, values, source, keep=()):
    """Replace each {name} of a netlist by its number; refuse an unknown name or a stray brace.

    Names in keep stay in braces for ngspice. source names the schematic in every error.
    """
    unknown = sorted({name for name in PLACEHOLDER.findall(text) if name not in values and name not in keep})
    if unknown:
        raise SchematicError(f"{source}: no parameter {', '.join(unknown)} in the parameter file")

    # Fill in the numbers
    text = PLACEHOLDER.sub(lambda match: match.group(0) if match.group(1) in keep else number(values[match.group(1)]), text)
    remains = PLACEHOLDER.sub("", text)

    # Refuse any brace left over
    for index, line in enumerate(remains.splitlines(), 1):
        if "{" in line or "}" in line:
            raise SchematicError(f"{source}: brace left over in netlist line {index}: {line.strip()}")
    return text


def logical_lines(text):
    """Join SPICE continuation lines onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_nets(text, source):
    """Return (subcircuit, net) for each net that only one device pin of a subcircuit uses.

    Only X lines count, as a block holds kit devices and its own subcircuits only. A port may
    be used once. xschem reports no such net unless the schematic has an error too, so a
    mistyped label would pass unseen.
    """
    found = []
    subcircuit = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()

        # Track subcircuit bounds
        if keyword == ".subckt":
            if subcircuit is not None:
                raise SchematicError(f"{source}: .subckt {words[1]} opens inside {subcircuit[0]}")
            subcircuit = (words[1], set(words[2:]), {})
            continue
        if keyword == ".ends":
            if subcircuit is None:
                raise SchematicError(f"{source}: .ends without .subckt")
            name, ports, uses = subcircuit
            found += [(name, net) for net, count in uses.items() if count == 1 and net not in ports]
            subcircuit = None
            continue

        # Count the pins of one instance
        if subcircuit is not None and keyword.startswith("x"):
            settings = [index for index, word in enumerate(words) if "=" in word]
            end = settings[0] if settings else len(words)
            for net in words[1:end - 1]:
                subcircuit[2][net] = subcircuit[2].get(net, 0) + 1
    if subcircuit is not None:
        raise SchematicError(f"{source}: .subckt {subcircuit[0]} has no .ends")
    return found


def repeated_names(text):
    """Return (subcircuit, name) for each instance name used twice in a subcircuit or at the top level.

    xschem writes two instances of the same name without a message. ngspice names are not case
    sensitive, so neither is this.
    """
    found = []
    scope, names, outer = "top level", set(), None
    for words in element_words(text):
        keyword = words[0].lower()

        # Start new names in each subcircuit
        if keyword == ".subckt":
            outer = (scope, names)
            scope, names = words[1], set()
        elif keyword == ".ends" and outer:
            scope, names = outer
        elif not keyword.startswith("."):
            if keyword in names:
                found.append((scope, words[0]))
            names.add(keyword)
    return found


def element_words(text):
    """Yield the words of each netlist line that is neither a comment nor inside a .control section."""
    control = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # Skip the commands of a .control section
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if not control:
            yield words


def instance_names(text):
    """Return the instance names of a netlist, outside any .control section, in order."""
    return [words[0] for words in element_words(text) if not words[0].startswith(".")]


def count_entries(values, source):
    """Return {prefix: (name, count)} for the PREFIX_fingers, PREFIX_segments and PREFIX_units entries."""
    entries = {}
    for name, value in values.items():
        match = COUNT.match(name)
        if not match:
            continue
        prefix = match.group(1).lower()
        if prefix in entries:
            raise SchematicError(f"{source}: {entries[prefix][0]} and {name} both count the copies of X{prefix}[k]")
        if not isinstance(value, int):
            raise SchematicError(f"{source}: {name} = {value!r} is not a whole number of copies")
        entries[prefix] = (name, value)
    return entries


def check_counts(text, values, source):
    """Check the copies of every vector instance in a netlist against the counts of the parameter file.

    Each entry PREFIX_fingers, PREFIX_segments or PREFIX_units must have exactly that many
    instances named XPREFIX[k] across all subcircuits, and every such prefix in the netlist
    must have its entry. xschem writes a vector of the wrong length without a message.
    """
    entries = count_entries(values, source)

    # Count the copies of each prefix, case aside, and keep its first spelling
    copies, spelled = {}, {}
    for name in instance_names(text):
        match = COPY.match(name)
        if not match:
            continue
        prefix = match.group(1).lower()
        if not prefix:
            raise SchematicError(f"{source}: vector instance {name} has no prefix to count its copies by")
        copies[prefix] = copies.get(prefix, 0) + 1
        spelled.setdefault(prefix, match.group(1))

    # Compare with the parameter file both ways
    for prefix, (name, value) in sorted(entries.items()):
        found = copies.get(prefix, 0)
        if found != value:
            shown_prefix = spelled.get(prefix, COUNT.match(name).group(1))
            raise SchematicError(f"{source}: {found} copies of X{shown_prefix}[k] in the netlist, "
                                 f"but {name} = {value} in the parameter file")
    for prefix, found in sorted(copies.items()):
        if prefix not in entries:
            shown_prefix = spelled[prefix]
            raise SchematicError(f"{source}: {found} copies of X{shown_prefix}[k] in the netlist, but no "
                                 f"{shown_prefix}_fingers, {shown_prefix}_segments or {shown_prefix}_units "
                                 "in the parameter file")


def shown(path):
    """Name a file by its path below the working folder where it lies there."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def run_xschem(schematic, folder, subcircuit):
    """Run xschem on a schematic in a folder of its own; return the path of the raw netlist.

    The folder also holds the HOME that xschem needs, because CI gives it none.
    """
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError(f"{shown(schematic)}: xschem is not on PATH")
    rcfile = kit_rcfile()

    # Make a private home
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{schematic.stem}.spice"
    raw.unlink(missing_ok=True)

    # Keep undo in memory and the waveform port closed, so that runs can overlap
    settings = f"set undo_type memory; set bespice_listen_port {{}}; set top_is_subckt {int(subcircuit)}"
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", settings,
               "-o", str(folder), "-N", raw.name, str(schematic)]

    # Find own symbols beside the schematic
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(schematic.parent))
    result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr

    # Check the exit status and messages
    if result.returncode:
        raise SchematicError(f"{shown(schematic)}: xschem exited with {result.returncode}:\n{output[-2000:]}")
    reported = [line for line in output.splitlines() if any(message in line for message in REPORTS)]
    if reported:
        raise SchematicError(f"{shown(schematic)}: " + "\n".join(reported))
    if not raw.is_file():
        raise SchematicError(f"{shown(schematic)}: xschem wrote no netlist:\n{output[-2000:]}")
    return raw


def netlist(schematic, out, parameters, keep=(), work=None, counted=False):
    """Netlist a schematic with xschem, put in the sizes of a parameter file, and write it to out.

    A schematic with a symbol of the same name beside it is a cell: it becomes a .subckt with the
    ports in the order of that symbol. One without a symbol is a bench: it becomes a plain deck
    that ends in .end. Subcircuits of the project's own follow in both. Names in keep stay in
    braces for ngspice, such as vdd in a bench. xschem runs in work/NAME, or in a temporary
    folder without work. With counted, the copies of every vector instance must match the
    counts of the parameter file (check_counts). Returns the path written.
    """
    schematic = Path(schematic).resolve()
    if schematic.suffix != ".sch" or not schematic.is_file():
        raise SchematicError(f"no schematic {shown(schematic)}")
    name, source = schematic.stem, shown(schematic)
    cell = schematic.with_suffix(".sym").is_file()
    values = read_parameters(parameters)

    # Run xschem
    with tempfile.TemporaryDirectory() as temporary:
        # Make the folder absolute, as xschem runs inside it and HOME must point there
        folder = (Path(work or temporary) / name).resolve()
        lines = run_xschem(schematic, folder, cell).read_text().splitlines()

    # Check the top level and model lines
    statements = [line for line in lines if line.strip() and not line.startswith("*")]
    if cell and not (statements and statements[0].split()[:2] == [".subckt", name]):
        raise SchematicError(f"{source}: netlist does not open with .subckt {name}")
    if not cell and (not statements or statements[-1].strip().lower() != ".end"):
        raise SchematicError(f"{source}: bench netlist does not end with .end")
    if any(re.match(r"\.(include|lib)\b", line, re.I) for line in statements):
        raise SchematicError(f"{source}: netlist includes files; signoff supplies the models")

    # Replace xschem's title and folders
    if not lines[0].startswith("** sch_path: "):
        raise SchematicError(f"{source}: netlist opens with {lines[0]!r}, not xschem's sch_path line")
    title = f"* {name}: netlisted by xschem from {source}, sizes from {shown(parameters)}"
    body = [re.sub(r"^(\*\* (?:sch|sym)_path: ).*/", r"\1", line) for line in lines[1:]]
    text = "\n".join([title, *body]).rstrip() + "\n"

    # Substitute sizes and check connections
    text = substitute(text, values, source, keep)
    found = open_nets(text, source)
    if found:
        nets = ", ".join(f"{net} in {subcircuit}" for subcircuit, net in found)
        raise SchematicError(f"{source}: net used by one pin only: {nets}")
    found = repeated_names(text)
    if found:
        names = ", ".join(f"{name} in {subcircuit}" for subcircuit, name in found)
        raise SchematicError(f"{source}: instance name used twice: {names}")
    if counted:
        check_counts(text, values, source)

    # Write the netlist
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def subcircuit_names(text):
    """Return the lower-case names of the subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def drop_subcircuits(text, names, source):
    """Return a netlist without the definitions of the named subcircuits.

    A bench deck carries the cell's whole hierarchy as xschem writes it. signoff puts in the
    cell's own netlist and drops only the cell's subcircuit, so the copies of its blocks would
    stay behind as redefinitions that ngspice ignores. Raise SchematicError on a definition
    that never ends.
    """
    kept, dropping = [], None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if dropping is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            dropping = words[1]
            continue
        if dropping is not None:
            if keyword == ".ends":
                dropping = None
            continue
        kept.append(line)
    if dropping is not None:
        raise SchematicError(f"{source}: subcircuit {dropping} has no .ends")
    return "\n".join(kept) + "\n"


def build(root, cell=CELL, parameters=PARAMETERS, folder=FOLDER, benches=BENCHES, keep=CORNER_NAMES,
          counted=True):
    """Write a block's cell netlist to root/spice and each of its bench decks to root/bench.

    The benches are the schematics of folder whose names start with benches. A cell without
    benches is built alone. With counted, the cell's vector instances are checked against the
    counts of the parameter file. Returns the paths written, the cell first.
    """
    root, folder = Path(root), Path(folder)
    work = root / "xschem"

    # Netlist the cell
    print(f"netlist {cell}", flush=True)
    if not (folder / f"{cell}.sym").is_file():
        raise SchematicError(f"{cell} has no symbol {folder / cell}.sym, which sets its port order")
    written = [netlist(folder / f"{cell}.sch", root / "spice" / f"{cell}.spice", parameters, work=work,
                       counted=counted)]

    # Netlist the benches that exist
    hierarchy = subcircuit_names(written[0].read_text())
    schematics = sorted(folder.glob(f"{benches}*.sch"))
    for schematic in schematics:
        print(f"netlist bench {schematic.stem}", flush=True)
        if schematic.with_suffix(".sym").is_file():
            raise SchematicError(f"bench {schematic} has a symbol and would become a subcircuit")
        deck = netlist(schematic, root / "bench" / f"{schematic.stem}.sp", parameters, keep, work)

        # Leave the cell's hierarchy to the cell netlist
        deck.write_text(drop_subcircuits(deck.read_text(), hierarchy, schematic))
        written.append(deck)
    print(f"netlisted {cell} and {len(schematics)} benches ({shown(folder / benches)}*.sch)", flush=True)
    return written
