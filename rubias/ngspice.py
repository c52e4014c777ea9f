# ============================================================================
# ngspice.py - batch ngspice runs in their own folders
# ============================================================================
import os
import re
import subprocess
import tomllib
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# A failed dynamic gmin step is only a warning: ngspice goes on to true gmin
# and source stepping, and prints an abort when those fail too. So is a
# singular matrix in the first Newton attempt, which at gmin 1e-18 leaves the
# nodes between devices that are still off with almost no conductance, and
# after which ngspice starts gmin stepping. A singular matrix that ends the
# run comes as an error line.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|failed!|aborted|^(?!\s*warning:).*singular matrix|iteration limit|"
                     r"not converge|timestep too small|could not find|"
                     r"no such vector|no such variable|not available or has zero length")


class SimulationError(RuntimeError):
    """An ngspice run that exited badly or reported an error, or a deck that cannot be written."""


# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------
def kit():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def library_section(library, name):
    """Cards of one section of a model library, with whole paths and called sections written out."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if match is None:
        raise SimulationError(f"{library} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_header(process, passive=None):
    """Model cards of one process section, with its resistor and capacitor corner, as lines.

    The kit pairs passive corners with tt only, so a passive corner ("high" or
    "low") is swapped into the section the way signoff does it.
    """
    text = "\n".join(library_section(kit() / "sky130.lib.spice", process))
    if passive is not None:
        swaps = (("res_nom", f"res_{passive}"),
                 ("cap_nom", f"cap_{passive}"),
                 ("res_typical__cap_typical", f"res_{passive}__cap_{passive}"))
        for old, new in swaps:
            if old not in text:
                raise SimulationError(f"section {process} names no {old} to replace")
            text = text.replace(old, new)
    return text.split("\n")


def spice_settings(config, root):
    """Options and include files of a configuration's [spice] section, which signoff adds to every run."""
    spice = tomllib.loads(Path(config).read_text()).get("spice", {})
    includes = spice.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    paths = []
    for include in includes:
        path = Path(os.path.expandvars(include))
        path = path if path.is_absolute() else Path(root) / path
        if not path.is_file():
            raise SimulationError(f"[spice] include {include} is not a file")
        paths.append(path)
    return spice.get("options", ""), paths


def spice_init(config):
    """Control lines of a configuration's [spice] init, which signoff adds to every run's start-up file."""
    init = tomllib.loads(Path(config).read_text()).get("spice", {}).get("init", [])
    return [init] if isinstance(init, str) else list(init)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_deck(folder, name, text, init=()):
    """Write folder/name.sp, run it in batch mode on one thread, return its log text.

    The folder gets its own .spiceinit, so the run does not depend on HOME;
    init adds control lines to it, such as a configuration's [spice] init.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init))
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}, see {log}")
    if "Compatibility modes selected" not in output:
        raise SimulationError(f"ngspice did not read {folder / '.spiceinit'}, see {log}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log}")
    return output



def sequencer_view(root, folder):
    """A copy of the sequencer's d_cosim view with $ROOT written out.

    signoff fills in $ROOT when it runs a deck, so that d_cosim finds the
    compiled logic; a deck run outside signoff includes this copy instead.
    """
    view = Path(root) / "netlist" / "rubias_seq.spice"
    if not (Path(root) / "build" / "rubias_seq_cosim.so").is_file():
        raise SimulationError("build/rubias_seq_cosim.so is missing (make)")
    copy = Path(folder) / view.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(view.read_text().replace("$ROOT", str(root)))
    return copy

def netlist_commit(root, paths):
    """Short commit of the work tree, marked when any of paths has uncommitted changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", *paths).strip()
    return head + (" with uncommitted changes" if changed else "")
