#!/usr/bin/env python3
# ============================================================================
# powerup.py - output residual after power-up and wake, to 2 s
# ============================================================================
import argparse
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubias.figures import FigureError, printed_figures  # noqa: E402
from rubias.ngspice import SimulationError, model_header, netlist_commit, run_deck, sequencer_view, spice_init, spice_settings  # noqa: E402

BUILD = ROOT / "build" / "powerup"
CONFIG = ROOT / "signoff" / "rubias.toml"
LIMITS = ROOT / "signoff" / "rubias.limits.toml"

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
CORNERS = ("tt_1v8_27c", "ss_1v6_0c")

# The sine is the channel bench's electrode signal. Both runs keep the step
# below a twentieth of the restore's clock period.
SIGNALS = {
    "quiet": ("0",              "50u"),
    "sine":  ("sin(0 1m 100)",  "50u"),
}

# The channel starts either with the supply ramp, en tied to vdd, or from
# power-down, en rising 10 ms after the ramp. Times count from that start.
STARTS = {
    "supply": 0.0,
    "en":     10e-3,
}

STOP_S = 2.0
WORKERS = 4
AIM_MV = 2.0
AIM_AT = "350ms"

# Each residual is the mean over the 10 ms before its time, one period of the sine.
WINDOWS = {
    "50ms":  (40e-3, 50e-3),
    "350ms": (0.34,  0.35),
    "1s":    (0.99,  1.0),
    "2s":    (1.99,  2.0),
}
FIGURES = ("settled_v", "op_supply_ua", "supply_1s_ua", *(f"residual_{label}_mv" for label in WINDOWS))

class PowerupError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str | None


def corners():
    found = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    plan = []
    for name in CORNERS:
        if name not in found:
            raise PowerupError(f"{LIMITS.name} has no corner {name}")
        row = found[name]
        plan.append(Corner(name, row["process"], float(row["vdd"]), float(row["temp"]), row.get("cap")))
    return plan


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
CIRCUIT = """\
* ---------------------------------------------------------------- supply and reference
vdd     vdd    0  dc {{vdd}} pwl(0 0 10u {{vdd}})
ven     ensrc  0  dc {{vdd}} {enable}
ren     ensrc  en 1k
vref    refsrc 0  0.6
rref    refsrc ref 100k

* ---------------------------------------------------------------- electrode
vsig    sig    0  {signal}
relec   sig    in 1meg noisy=0
celec   sig    in 47n

* ---------------------------------------------------------------- channel and next stage
xdut    vdd 0 en in ref out rubias
cload   out    0  1p
"""

# The operating point takes the dc value of vdd and the transient starts from
# the ramp at 0 V. The settled value is the channel's own operating point,
# so it holds the OTA's offset and the well leakage but no reset charge.
CONTROL = """\
.control
op
let settled_v = v(out)
let op_supply_ua = -i(vdd) * 1e6
echo "settled_v = $&settled_v"
echo "op_supply_ua = $&op_supply_ua"

save v(out) v(in) v(xdut.x) v(xdut.hold) v(xdut.track) i(vdd)
tran 10u {stop:g} 0 {step}
{measures}
meas tran supply_a avg i(vdd) from={supply_from:g} to={supply_to:g}
let supply_1s_ua = -supply_a * 1e6
echo "supply_1s_ua = $&supply_1s_ua"

set filetype=binary
write powerup.raw v(out) v(in) v(xdut.x) v(xdut.hold) v(xdut.track)
.endc
"""


def measures(offset):
    lines = []
    for label, (start, stop) in WINDOWS.items():
        lines += [f"meas tran out_{label} avg v(out) from={start + offset:g} to={stop + offset:g}",
                  f"let residual_{label}_mv = (out_{label} - op1.settled_v) * 1000",
                  f'echo "residual_{label}_mv = $&residual_{label}_mv"']
    return "\n".join(lines)


def deck(corner, start, signal, options, includes, netlists):
    source, step = SIGNALS[signal]
    offset = STARTS[start]
    enable = "pwl(0 0 10u {vdd})" if offset == 0 else f"pwl(0 0 {offset:.9g} 0 {offset + 10e-9:.9g} {{vdd}})"
    lines = ["Rubias output residual after power-up",
             f"* {corner.name}, {start}, {signal}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"]
    lines += model_header(corner.process, corner.cap)
    lines += [f".option seed=1 {options}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    lines += [f".include {path}" for path in [*includes, *netlists]]
    lines += ["", CIRCUIT.format(signal=source, enable=enable, start=offset),
              CONTROL.format(stop=STOP_S + offset, step=step, measures=measures(offset),
                             supply_from=0.99 + offset, supply_to=1 + offset), ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass
class Run:
    corner: Corner
    start: str
    signal: str
    deck: str
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    failure: str = ""

    @property
    def folder(self):
        return BUILD / self.corner.name / self.start / self.signal


def simulate(run):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    started = time.monotonic()
    try:
        run.figures = printed_figures(run_deck(run.folder, "run", run.deck, spice_init(CONFIG)), FIGURES)
        if run.figures["op_supply_ua"] < 1.5:
            raise PowerupError(f"operating point supply current {run.figures['op_supply_ua']:.3g} uA, "
                               "the bias has not started")
    except (SimulationError, PowerupError, FigureError) as error:
        run.failure = str(error)
    run.seconds = time.monotonic() - started
    return run


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
def table(runs):
    headers = ["corner", "start", "signal", "settled (V)", *(f"at {label} (mV)" for label in WINDOWS), "supply (uA)", "run (s)"]
    rows = []
    for run in runs:
        if run.failure:
            rows.append([run.corner.name, run.start, run.signal, "failed", *[""] * (len(headers) - 4)])
            continue
        rows.append([run.corner.name, run.start, run.signal, f"{run.figures['settled_v']:.4f}",
                     *(f"{run.figures[f'residual_{label}_mv']:+.2f}" for label in WINDOWS),
                     f"{run.figures['supply_1s_ua']:.3f}", f"{run.seconds:.0f}"])
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    line = lambda cells: "  ".join(str(cell).rjust(width) for cell, width in zip(cells, widths))
    return "\n".join([line(headers), line(["-" * width for width in widths]), *map(line, rows)])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Output residual after power-up")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeatable)")
    parser.add_argument("--start", action="append", choices=tuple(STARTS), help="one start (repeatable)")
    parser.add_argument("--signal", action="append", choices=tuple(SIGNALS), help="one signal (repeatable)")
    arguments = parser.parse_args()

    started = time.monotonic()
    options, includes = spice_settings(CONFIG, ROOT)
    if "gmin" not in options:
        raise PowerupError(f"{CONFIG.name} sets no gmin in [spice] options")
    netlists = sorted((ROOT / "netlist").glob("*.spice"))
    if not netlists:
        raise PowerupError("netlist/ holds no .spice file")

    view = ROOT / "netlist" / "rubias_seq.spice"
    if view not in netlists:
        raise PowerupError("netlist/ holds no rubias_seq.spice")
    try:
        copy = sequencer_view(ROOT, BUILD)
    except SimulationError as error:
        raise PowerupError(str(error)) from error
    netlists = [copy if path == view else path for path in netlists]

    state = netlist_commit(ROOT, ["netlist", "signoff/rubias.toml"])
    plan = [corner for corner in corners() if not arguments.corner or corner.name in arguments.corner]
    starts = [start for start in STARTS if not arguments.start or start in arguments.start]
    signals = [signal for signal in SIGNALS if not arguments.signal or signal in arguments.signal]
    runs = [Run(corner, start, signal, deck(corner, start, signal, options, includes, netlists))
            for corner in plan for start in starts for signal in signals]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(simulate, runs):
            status = run.failure or ", ".join(f"{name} = {value:.5g}" for name, value in run.figures.items())
            print(f"{run.corner.name:12} {run.start:6} {run.signal:6} {status}", flush=True)

    seconds = time.monotonic() - started
    summary = (f"Netlists of commit {state}, schematic, [spice] options \"{options}\", "
               f"{seconds:.0f} s of wall time\n"
               f"Residual: out minus the operating point's out, mean of the 10 ms before each time after the start, "
               f"aim {AIM_MV:g} mV at 0.35 s without signal\n\n{table(runs)}\n")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "results.txt").write_text(summary)
    print("\n" + summary)

    failed = [run for run in runs if run.failure]
    for run in failed:
        print(f"{run.corner.name} {run.signal}: {run.failure} (see {run.folder / 'run.log'})")
    quiet = [run for run in runs if run.signal == "quiet" and not run.failure]
    missed = [run for run in quiet if abs(run.figures[f"residual_{AIM_AT}_mv"]) > AIM_MV]
    print(f"{len(missed)} of {len(quiet)} runs without signal miss the aim of {AIM_MV:g} mV at 0.35 s")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerupError, SimulationError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"powerup: {error}")
