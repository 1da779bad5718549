import hashlib
import os
import re
from pathlib import Path

import numpy as np

from tq import spice

ROOT = Path(__file__).resolve().parent.parent

# What a table is made from: the cells, the block decks, the scripts that run and measure them, and
# tq/spice.py for its corner headers
DECKS = "benches/model_*.sp"
SOURCES = ("cells/*.spice", "cells/top/*.spice", DECKS, "tq/modelbench.py", "tq/spice.py", "tq/measure.py",
           "tq/modelparams.py")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)", re.I | re.M)
# A kit file reference: .include FILE, or .lib FILE SECTION (a .lib with one word opens a section)
KIT_INCLUDE = re.compile(r'^[ \t]*\.(?:include|inc)[ \t]+"?([^"\s]+)"?[ \t]*$'
                         r'|^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\w+[ \t]*$', re.I | re.M)
KIT_LABEL = "$PDK_ROOT/ihp-sg13g2"
DIGEST_LABEL = "sources sha256"
DIGEST_LINE = re.compile(rf"^# {re.escape(DIGEST_LABEL)} (\S*)\s*$", re.M)


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *items = line.split()
        if not items:
            raise ValueError(f"{path}:{number}: {name} has no value")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            numbers = [float(item) for item in items]
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a list of numbers") from None
        values[name] = numbers[0] if len(numbers) == 1 else numbers
    return values


# TRIM PULL
# The band table is measured at one trim code, and one band is also measured at several codes.
# A code adds capacitance to the tank, so its pull is a change of 1 / f^2 that holds for every
# band and tuning voltage.

TRIM_LEVELS = 32


def trim_table(values):
    """The table's trim code, the measured codes and their frequencies, checked."""
    names = ("osc_table_trim_code", "osc_trim_code", "osc_trim_hz")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the table")
    table_code = values["osc_table_trim_code"]
    codes = values["osc_trim_code"]
    hz = values["osc_trim_hz"]
    if isinstance(table_code, list):
        raise ValueError("osc_table_trim_code needs one value")
    if not isinstance(codes, list) or not isinstance(hz, list) or len(codes) != len(hz):
        raise ValueError("osc_trim_code and osc_trim_hz need lists of one length")
    if any(code != int(code) for code in codes + [table_code]):
        raise ValueError("trim codes must be whole numbers")
    codes = [int(code) for code in codes]
    if codes[0] != 0 or codes[-1] != TRIM_LEVELS - 1 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError(f"osc_trim_code must rise from 0 to {TRIM_LEVELS - 1}")
    if int(table_code) not in codes:
        raise ValueError(f"the table's trim code {table_code:g} is not among osc_trim_code")
    if not all(f > 0 for f in hz):
        raise ValueError("osc_trim_hz must be positive")
    return int(table_code), codes, hz


def trim_frequency(values, frequency, code):
    """A frequency of the band table moved to another trim code."""
    table_code, codes, hz = trim_table(values)
    inverse = 1 / np.asarray(hz, dtype=float) ** 2
    added = np.interp(code, codes, inverse) - np.interp(table_code, codes, inverse)
    frequency = np.asarray(frequency, dtype=float)
    return frequency / np.sqrt(1 + frequency ** 2 * added)


# DIVIDER DELAY BY MODULUS
# The first 2/3 cell moves the divided edge with the low modulus bits, and the bits above p1 move it
# by well under 0.1 ps. A modulus outside the measured ones takes the delay of the nearest measured
# modulus with the same p1 and p0.

DIV_KEYS = ("div_modulus", "div_modulus_delay_s")
LOW_BITS = 3


def divider_table(values):
    """The measured moduli and the divided edge's delay at each, checked."""
    missing = [name for name in DIV_KEYS if name not in values]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the table")
    moduli, delays = (values[name] if isinstance(values[name], list) else [values[name]] for name in DIV_KEYS)
    if len(moduli) != len(delays):
        raise ValueError("div_modulus and div_modulus_delay_s need lists of one length")
    if any(m != int(m) for m in moduli) or any(b <= a for a, b in zip(moduli, moduli[1:])):
        raise ValueError("div_modulus must hold rising whole numbers")
    moduli = [int(m) for m in moduli]
    if {m & LOW_BITS for m in moduli} != set(range(LOW_BITS + 1)):
        raise ValueError("div_modulus must cover every state of p1 and p0")
    if not all(d > 0 for d in delays):
        raise ValueError("div_modulus_delay_s must be positive")
    return moduli, [float(d) for d in delays]


def modulus_delay(values, moduli):
    """The divided edge's delay for each modulus of a sequence, in seconds."""
    measured, delays = divider_table(values)
    table = dict(zip(measured, delays))

    def delay(modulus):
        if modulus in table:
            return table[modulus]
        same = [m for m in measured if m & LOW_BITS == modulus & LOW_BITS]
        return table[min(same, key=lambda m: abs(m - modulus))]

    moduli = np.asarray(moduli)
    if np.any(moduli != np.round(moduli)):
        raise ValueError("moduli must be whole numbers")
    lookup = {int(m): delay(int(m)) for m in np.unique(moduli)}
    return np.array([lookup[int(m)] for m in moduli.ravel()]).reshape(moduli.shape)


def write(path, values, comments=()):
    lines = [f"# {text}" for text in comments]
    for name, value in values.items():
        items = value if isinstance(value, (list, tuple)) else [value]
        lines.append(name + " " + " ".join(f"{float(item):.9g}" for item in items))
    Path(path).write_text("\n".join(lines) + "\n")


# SOURCES DIGEST

def sources(root=ROOT):
    """The files a table is made from, as paths relative to root: the SOURCES patterns and every
    file of the tree that a model deck includes."""
    root = Path(root)
    names = set()
    for pattern in SOURCES:
        found = [path.relative_to(root).as_posix() for path in root.glob(pattern) if path.is_file()]
        if not found:
            raise ValueError(f"no {pattern} under {root}")
        names.update(found)
    for deck in sorted(root.glob(DECKS)):
        for name in INCLUDE.findall(deck.read_text()):
            name = os.path.normpath(name)
            if name.startswith("..") or not (root / name).is_file():
                raise ValueError(f"{deck.relative_to(root).as_posix()} includes {name}, which is not in the tree")
            names.add(Path(name).as_posix())
    return sorted(names)


def kit_name(path):
    """A path that our headers name, relative to the kit."""
    try:
        return Path(os.path.normpath(path)).relative_to(spice.PDK).as_posix()
    except ValueError:
        raise ValueError(f"{path} is not in the kit at {spice.PDK}") from None


def kit_sources(kit=None):
    """The kit's files that a table is made from, relative to the kit: each library that our corner
    headers name, every file those include in any section, and the standard cells that every deck
    takes. kit stands in for $PDK_ROOT/ihp-sg13g2."""
    kit = Path(kit) if kit else spice.PDK
    pending = [kit_name(spice.STDCELLS)]
    for corner in (*spice.CORNERS, *spice.CROSSINGS):
        for match in KIT_INCLUDE.finditer(spice.own_header(corner)):
            pending.append(kit_name(match.group(1) or match.group(2)))
    names = set()
    while pending:
        name = pending.pop()
        if name in names:
            continue
        if not (kit / name).is_file():
            raise ValueError(f"no {name} in the kit at {kit}")
        names.add(name)

        # ngspice looks for a relative include beside the file that has it
        for match in KIT_INCLUDE.finditer((kit / name).read_text(errors="replace")):
            included = match.group(1) or match.group(2)
            if os.path.isabs(included):
                pending.append(kit_name(included))
                continue
            included = os.path.normpath(os.path.join(os.path.dirname(name), included))
            if included.startswith(".."):
                raise ValueError(f"{name} includes {included}, which is outside the kit")
            pending.append(Path(included).as_posix())
    return sorted(names)


def digest(root=ROOT, kit=None):
    """sha256 over each source's relative path and bytes, the tree's and then the kit's. Neither
    the folders, git nor the file times enter it, so a fresh clone anywhere on the same kit gives
    the committed tables' digest."""
    root = Path(root)
    kit = Path(kit) if kit else spice.PDK
    hasher = hashlib.sha256()
    files = [(name, root / name) for name in sources(root)]
    files += [(f"{KIT_LABEL}/{name}", kit / name) for name in kit_sources(kit)]
    for name, path in files:
        data = path.read_bytes()
        hasher.update(f"{name}\0{len(data)}\0".encode())
        hasher.update(data)
    return hasher.hexdigest()


def digest_comment(value):
    return f"{DIGEST_LABEL} {value}"


def sources_comment():
    return ("sources " + ", ".join(SOURCES) + ", the tree's files that the decks include, and the kit's model "
            "libraries and standard cells that the corner headers and decks load")


def table_digest(path):
    """The digest a table was written with, or None if it has no single digest line."""
    found = DIGEST_LINE.findall(Path(path).read_text())
    if len(found) != 1 or not re.fullmatch(r"[0-9a-f]{64}", found[0]):
        return None
    return found[0]


def check_digest(path, tree=None):
    """A table is only read with the tree whose digest it carries; returns that digest."""
    tree = tree or digest()
    found = table_digest(path)
    if found is None:
        raise ValueError(f"{path}: no sources digest, the tree's is {tree}; run make model-params")
    if found != tree:
        raise ValueError(f"{path}: sources digest {found} differs from the tree's {tree}; "
                         "a source of the tables changed since make model-params wrote it")
    return found
