# ============================================================================
# ngspice.py - batch ngspice runs in their own folders
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# A failed dynamic gmin step is only a warning: ngspice goes on to true gmin
# and source stepping, and prints an abort when those fail too.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|failed!|aborted|singular matrix|iteration limit|"
                     r"not converge|timestep too small|could not find|"
                     r"no such vector|no such variable|not available or has zero length")


class SimulationError(RuntimeError):
    """An ngspice run that exited badly or reported an error."""


def run_deck(folder, name, text):
    """Write folder/name.sp, run it in batch mode on one thread, return its log text.

    The folder gets its own .spiceinit, so the run does not depend on HOME.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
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
