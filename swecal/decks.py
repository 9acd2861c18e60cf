# ---------------------------------------------------------------------------
# decks.py  Bench decks assembled and run outside signoff's deck runner
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from swecal.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def replace_once(pattern, replacement, text, missing):
    """text with the one match of pattern replaced; MeasureError(missing) unless there is exactly one."""
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise MeasureError(missing)
    return text


def header_at(header, temperature):
    """The corner header with its temperature replaced."""
    return replace_once(r"(?m)^\.temp\s+\S+", f".temp {temperature}", header, "header has no single .temp line")


def expand(text):
    """Deck text with $ROOT filled in, and project includes that use $ROOT written out."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line)
        if match and "$ROOT" in (ROOT / match.group(1)).read_text():
            lines += expand((ROOT / match.group(1)).read_text()).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def netlist_cells(text):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))


def deck(source, header, netlist, cells=frozenset()):
    """A bench deck made runnable by hand, as signoff assembles one.

    Includes that only define cells already in the netlist are dropped, as
    signoff drops a deck's own copies of the cells.
    """
    lines = []
    for line in Path(source).read_text().splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line)
        defined = netlist_cells((ROOT / match.group(1)).read_text()) if match else set()
        if not defined or not defined <= cells:
            lines.append(line)
    lines = expand("\n".join(lines)).splitlines()
    return "\n".join([lines[0], header, f".include {netlist}"] + lines[1:]) + "\n"


def simulate(directory, name, text):
    directory.mkdir(parents=True, exist_ok=True)

    # ngspice lowercases the d_cosim path, so the logic is linked into the run folder
    def link(match):
        alias = directory / "cosim_logic"
        if not alias.is_symlink():
            alias.symlink_to(match.group(1))
        return 'sim_args=["./cosim_logic"]'

    text = re.sub(r'sim_args=\["([^"]+)"\]', link, text)
    (directory / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (directory / f"{name}.log").write_text(result.stdout)
    failed = re.search(r"^\s*Error|Unable to open input file|mismatched XSPICE/co-simulator",
                       result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed, see {directory / (name + '.log')}")
