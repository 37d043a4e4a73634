# ---------------------------------------------------------------------------
# ngspice_runs.py   decks of a command bench, run through ngspice
# ---------------------------------------------------------------------------
"""A command bench gets the corner's model header and the cells' netlist
from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Each run here takes a
bench deck from benches/, puts the header and netlist under its title
line, sets the deck's own .param lines to the values asked for, and runs
ngspice in a folder of its own under $SIGNOFF_DIR.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the options signoff gives its own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|cannot open", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def set_params(text, params):
    """Replace the value of each named .param line of a deck; every name must be there."""
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+\s*$", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise SimulationError(f"deck has {count} lines '.param {name} = ...', wants exactly one")
    return text


class Corner:
    """The corner that signoff runs this command at, read from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.temp_c = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ["SIGNOFF_VREF"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    def deck(self, source, params, vdd=None):
        """Deck text: title, corner header (vdd replaced), netlist, then the bench's body."""
        lines = (ROOT / source).read_text().splitlines()
        title, body = lines[0], "\n".join(lines[1:])
        header = self.header
        if vdd is not None:
            header, count = re.subn(r"^\.param vdd=\S+$", f".param vdd={vdd}", header, flags=re.MULTILINE)
            if count != 1:
                raise SimulationError("the corner header has no single '.param vdd=' line")
        return f"{title}\n{header}\n.include {self.netlist}\n{set_params(body, params)}\n"

    def run(self, name, source, params=None, vdd=None, outputs=()):
        """Run one deck in its own folder; return the folder and ngspice's log."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        (folder / "run.sp").write_text(self.deck(source, params or {}, vdd))
        environ = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environ,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
        error = ERROR_LINE.search(log)
        if error:
            raise SimulationError(f"{folder}: ngspice reported '{error.group(0).strip()}'")
        for output in outputs:
            if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
                raise SimulationError(f"{folder}: no {output} written")
        return folder, log


def printed(log, name):
    """The number that a deck echoed as 'name = number'; a missing or garbled one raises."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"'{name} = number' printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"'{name} = {found[0]}' is not a number") from None
