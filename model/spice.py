"""Run a bench deck on the corner's header and cell netlist, and read the figures it prints."""
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# a singular matrix or a failed step is only a warning while gmin stepping can still recover
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|^\s*meas\w*\s.*\bfailed|"
                     r"simulation interrupted", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def environment():
    """The header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist, folder):
        if not path.exists():
            raise SpiceError(f"{path} is missing")
    return header, netlist, folder


def spiceinit(folder):
    """ngspice reads its start-up file from the folder it runs in."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compiled device models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    # decks include cells/ and benches/ by paths from the project's root
    root = Path(__file__).resolve().parent.parent
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_body(path):
    """A bench deck without its title line, to go after the header and the cells."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    return "\n".join(lines[1:]) + "\n"


def run(name, body, header, netlist, folder, options=None):
    """Write NAME.sp in folder, run it in batch mode and return its printed figures.

    Any error line, a non-zero exit or a figure that is not a number stops the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    root = Path(__file__).resolve().parent.parent
    parts = [f"* {name}", f".include {header}", f".include {netlist}"]
    if options:
        parts.append(f".options {options}")
    deck = "\n".join(parts) + "\n" + body.replace("$ROOT", str(root))
    if not deck.rstrip().lower().endswith(".end"):
        deck += ".end\n"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {status}"
        raise SpiceError(f"{name}: {detail} (see {log})")
    return figures(text, f"{name} ({log})")


def figures(text, source):
    """Every 'name = number' line; a printed figure that is not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        try:
            found[key] = float(value)
        except ValueError:
            raise SpiceError(f"{source}: {key} = {value} is not a number") from None
    return found


def need(found, keys, source):
    """The figures that a step uses, each present and finite."""
    missing = [key for key in keys if key not in found]
    if missing:
        raise SpiceError(f"{source}: did not print {', '.join(missing)}")
    bad = [key for key in keys if not found[key] == found[key] or abs(found[key]) == float("inf")]
    if bad:
        raise SpiceError(f"{source}: {', '.join(bad)} not finite")
    return [found[key] for key in keys]
