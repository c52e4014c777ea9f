#!/usr/bin/env python3
# ============================================================================
# crossing.py - shortest benches at the supply and temperature crossings
# ============================================================================
import re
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

from rubias.figures import FigureError, generated_header, printed_figures, simple_table  # noqa: E402
from rubias.measure import MeasureError, gain_db_at, upper_3db_hz, worst_corner  # noqa: E402
from rubias.ngspice import SimulationError, model_header, netlist_commit, run_deck, spice_init, spice_settings  # noqa: E402
from rubias.raw import RawFileError, read_raw  # noqa: E402

BUILD = ROOT / "build" / "crossing"
REPORT = ROOT / "doc" / "crossing.rst"
CONFIG = ROOT / "signoff" / "rubias.toml"
LIMITS = ROOT / "signoff" / "rubias.limits.toml"

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str


# Res follows cap, because the channel contains no resistor. The slow
# sign-off corner leads the list, because it holds the least headroom.
CROSSINGS = (
    Crossing("ss_1v6_0c",           "ss", 1.6,  0, "high"),
    Crossing("ss_1v6_70c",          "ss", 1.6, 70, "high"),
    Crossing("ff_2v0_0c",           "ff", 2.0,  0, "low"),
    Crossing("ff_1v6_70c",          "ff", 1.6, 70, "low"),
    Crossing("ss_1v6_0c_cap_low",   "ss", 1.6,  0, "low"),
    Crossing("ff_2v0_70c_cap_high", "ff", 2.0, 70, "high"),
)

BENCHES = ("startup", "loop", "ac", "low_end")
PRINTED = {
    "startup": ("settle_us", "vref_v"),
    "loop":    ("pm_deg", "fc_khz"),
    "ac":      ("supply_ua", "headroom_tail_v", "headroom_tailcasc_v", "headroom_m2_v", "headroom_ms_v",
                "triode_margin_mr1_v"),
    "low_end": ("fold_v", "headroom_sink_v", "headroom_cascode_v"),
}

JUDGED = {
    "settle_us": "startup.settle_us",
    "pm_deg":    "loop.pm_deg",
    "gain_db":   "ac.gain_db",
    "fh_khz":    "ac.fh_khz",
}
SUPPORTING = ("vref_v", "fc_khz", "supply_ua")
HEADROOM = ("headroom_tail_v", "headroom_tailcasc_v", "headroom_m2_v", "headroom_ms_v", "triode_margin_mr1_v")
LOW_END = ("fold_v", "headroom_sink_v", "headroom_cascode_v")
FORMATS = {
    "settle_us":      ".1f",
    "pm_deg":         ".1f",
    "gain_db":        ".3f",
    "fh_khz":         ".3f",
    "vref_v":         ".4f",
    **{name: ".3f" for name in HEADROOM + LOW_END},
    "fc_khz":         ".3f",
    "supply_ua":      ".3f",
}

AC_REFERENCE_HZ = 100.0
REFERENCE_V = 0.6
LOW_END_V = 0.35        # ref - 0.25 V
AC_POINTS = 401
WORKERS = 2

# The supply guard repeats the ac bench's own, because a dead bias still gives
# a clean response. A run below it prints an error line and writes no raw file.
# The schematic core is simulated here, so its devices can be probed for
# the saturation margin (VDS - VDSAT) of the tail source, the tail cascode,
# M2 and MS, and the triode margin (VDSAT - VDS) of MR1's top device.
AC_CONTROL = """\
.control
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"
let headroom_tail_v = @m.xdut.xbias.xtail.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xtail.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let headroom_tailcasc_v = @m.xdut.xbias.xtail.xmtc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xbias.xtail.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let headroom_m2_v = @m.xdut.xbias.xref.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xref.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_ms_v = @m.xdut.xbias.xref.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xref.xms.msky130_fd_pr__nfet_01v8[vdsat]
let triode_margin_mr1_v = @m.xdut.xbias.xref.xmr1.msky130_fd_pr__nfet_01v8[vdsat] - @m.xdut.xbias.xref.xmr1.msky130_fd_pr__nfet_01v8[vds]
echo "headroom_tail_v = $&headroom_tail_v"
echo "headroom_tailcasc_v = $&headroom_tailcasc_v"
echo "headroom_m2_v = $&headroom_m2_v"
echo "headroom_ms_v = $&headroom_ms_v"
echo "triode_margin_mr1_v = $&triode_margin_mr1_v"
if supply_ua < 1.5
  echo "Error: supply current $&supply_ua uA, the bias has not started"
else
  ac dec 50 10m 1meg
  set filetype=binary
  write ac.raw v(out) v(in)
end
.endc
"""

# The OTA and its bias core alone, with out held at the swing's low end. A
# bounded servo on inn nulls the current into the output source. The bound
# (20 mV about the reference) keeps the operating point away from a second
# solution, in which the pair is fully steered and the cascode conducts
# backwards from its folding node, and which an unbounded servo often finds.
# The top sink device's margin is the whole stack's, because the stack
# saturates at its drain end.
LOW_END_CIRCUIT = f"""\
vdd    vdd   0     {{vdd}}
vref   ref   0     {REFERENCE_V}
vout   out   0     {LOW_END_V}
hservo error 0     vout 1e9
binn   inn   0     v = {REFERENCE_V} + 0.02 * tanh(v(error) / 0.02)

xbias  vdd   0     vref tail vbpc vbn vbnc rubias_bias
xota   vdd   0     ref  inn  out  tail vbpc vbn vbnc rubias_ota
"""

LOW_END_CONTROL = """\
.control
op
let supply_ua = -i(vdd) * 1e6
let servo_mv = (v(inn) - {reference}) * 1000
let fold_v = v(xota.f2)
let headroom_sink_v = @m.xota.xm4a.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_cascode_v = @m.xota.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_v = $&fold_v"
echo "headroom_sink_v = $&headroom_sink_v"
echo "headroom_cascode_v = $&headroom_cascode_v"
if supply_ua < 1.5
  echo "Error: supply current $&supply_ua uA, the bias has not started"
end
if abs(servo_mv) > 19
  echo "Error: inn at $&servo_mv mV from the reference, the servo cannot hold out"
end
.endc
""".format(reference=REFERENCE_V)

ROOT_INCLUDE = re.compile(r"""^\s*\.include\s+["']?\$ROOT/""", re.I)


class CrossingError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def bench_parts(bench):
    """Title line and circuit of a bench, without its $ROOT includes."""
    title, *body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    body = [line for line in body if not ROOT_INCLUDE.match(line)]
    if any("$ROOT" in line for line in body):
        raise CrossingError(f"benches/{bench}.sp refers to $ROOT outside an .include")
    return title, "\n".join(body)


def own_control(body, bench):
    body, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", body)
    if count != 1:
        raise CrossingError(f"benches/{bench}.sp has {count} control blocks, expected one")
    body, count = re.subn(r"(?im)^\.end\s*$", "", body)
    if count != 1:
        raise CrossingError(f"benches/{bench}.sp has {count} .end lines, expected one")
    return body.rstrip() + "\n\n" + AC_CONTROL + "\n.end\n"


def deck(crossing, bench, netlists, options, includes):
    if bench == "low_end":
        title, body = "Rubias OTA at the low end of the output swing", LOW_END_CIRCUIT + "\n" + LOW_END_CONTROL + ".end\n"
    else:
        title, body = bench_parts(bench)
    if bench == "ac":
        body = own_control(body, bench)

    lines = [title,
             f"* crossing {crossing.name}: {crossing.process}, {crossing.vdd:g} V, {crossing.temp:g} C, "
             f"res and cap {crossing.cap}"]
    lines += model_header(crossing.process, crossing.cap)
    lines += [f".option seed=1 {options}",
              f".temp {crossing.temp:g}",
              f".param vdd={crossing.vdd:g}"]
    lines += [f".include {path}" for path in [*includes, *netlists]]
    return "\n".join(lines) + "\n" + body


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass
class Run:
    crossing: Crossing
    bench: str
    deck: str
    figures: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def folder(self):
        return BUILD / self.crossing.name / self.bench


def ac_figures(folder):
    traces = read_raw(folder / "ac.raw", "AC Analysis", ["frequency", "v(out)", "v(in)"], AC_POINTS)
    frequency = traces["frequency"].real
    response = traces["v(out)"] / traces["v(in)"]
    return {"gain_db": gain_db_at(frequency, response, AC_REFERENCE_HZ),
            "fh_khz": upper_3db_hz(frequency, response, AC_REFERENCE_HZ) / 1e3}


def simulate(run):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    try:
        text = run_deck(run.folder, "run", run.deck, spice_init(CONFIG))
        run.figures = printed_figures(text, PRINTED[run.bench])
        if run.bench == "ac":
            run.figures.update(ac_figures(run.folder))
    except (SimulationError, CrossingError, FigureError, RawFileError, MeasureError) as error:
        run.failure = str(error)
    return run


# ---------------------------------------------------------------------------
# Limits and tables
# ---------------------------------------------------------------------------
def limits():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    found = {}
    for figure, key in JUDGED.items():
        # A crossing is one run without mismatch, so rows over samples are left out.
        matches = [row for row in rows if row.get("figure") == key and "samples" not in row]
        if len(matches) != 1:
            raise CrossingError(f"{LIMITS.name} has {len(matches)} unsampled rows on {key}, expected one")
        row = matches[0]
        if row.get("min") is None and row.get("max") is None:
            raise CrossingError(f"row {row['name']} on {key} has no limit")
        found[figure] = (row["name"], row.get("min"), row.get("max"))
    return found


def misses(value, minimum, maximum):
    return (minimum is not None and value < minimum) or (maximum is not None and value > maximum)


def limit_text(minimum, maximum):
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    return f"at least {minimum:g}" if minimum is not None else f"at most {maximum:g}"


def tables(figures, bounds):
    def cell(crossing, figure):
        value = figures[crossing.name][figure]
        text = format(value, FORMATS[figure])
        if figure in bounds and misses(value, *bounds[figure][1:]):
            text += " (miss)"
        return text

    results = simple_table(
        ["crossing", "process", "vdd (V)", "temp (C)", "cap", *JUDGED],
        [[crossing.name, crossing.process, f"{crossing.vdd:.1f}", f"{crossing.temp:g}", crossing.cap,
          *(cell(crossing, figure) for figure in JUDGED)] for crossing in CROSSINGS])

    worst_rows = []
    for figure, (row, minimum, maximum) in bounds.items():
        name, value = worst_corner({name: values[figure] for name, values in figures.items()}, minimum, maximum)
        verdict = "missed" if misses(value, minimum, maximum) else "met"
        worst_rows.append([figure, row, limit_text(minimum, maximum), name, format(value, FORMATS[figure]), verdict])
    worst = simple_table(["figure", "row", "limit", "worst crossing", "value", "result"], worst_rows)

    supporting = simple_table(
        ["crossing", *SUPPORTING],
        [[crossing.name, *(cell(crossing, figure) for figure in SUPPORTING)] for crossing in CROSSINGS])
    headroom = simple_table(
        ["crossing", *HEADROOM],
        [[crossing.name, *(cell(crossing, figure) for figure in HEADROOM)] for crossing in CROSSINGS])
    low_end = simple_table(
        ["crossing", *LOW_END],
        [[crossing.name, *(cell(crossing, figure) for figure in LOW_END)] for crossing in CROSSINGS])
    return results, worst, supporting + "\n\n" + headroom, low_end, any(row[-1] == "missed" for row in worst_rows)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(results, worst, supporting, low_end, state, seconds):
    return f"""\
{generated_header("crossing.rst", "sweeps/crossing.py", "Rubias supply and temperature crossings")}
This file is generated by sweeps/crossing.py through ``make crossing`` and
is rewritten on every run. The figures come from the schematic, simulated
on the netlists of commit {state}.

1 Crossings
===========

The sign-off corners tie slow transistors to 1.6 V and 0 C and fast
transistors to 2.0 V and 70 C. The specification allows any supply from 1.6
to 2.0 V at any temperature from 0 to 70 C, so the shortest bench of each
block is also run where supply and temperature cross against the process.
The MIM capacitor corners are run against the opposite transistors as well.
Res follows cap, because the channel contains no resistor. The slow
sign-off corner ss_1v6_0c is run first, because it holds the least
headroom.

2 Results
=========

The judged figures of every crossing are listed in the table below. A figure
outside its limit is marked as a miss.

{results}

The worst crossing of each figure, taken by its margin to the limits of the
row named, is given in the table below.

{worst}

The benches also print the figures below, which are recorded without a
limit. The second table holds the saturation margin (VDS - VDSAT) of the
tail source unit, the tail cascode, M2 and MS, and the triode margin
(VDSAT - VDS) of the top device of MR1, from the ac bench's operating point.

{supporting}

The output stage is also solved with out held at {LOW_END_V:g} V, the low end
of the output swing (ref - 0.25 V). The table below gives the folding node
f2 and the saturation margins (VDS - VDSAT) of the sink stack, read on its
top device xm4a, and of the cascode xm6. At ss_1v6_0c both must keep at
least 50 mV.

{low_end}

3 Method
========

Each crossing runs three benches and the low-end deck, each in its own
folder under build/crossing/ on one ngspice thread, with two runs at a time. A deck holds
the kit's model section for the process with its passive corner swapped in,
the temperature, the supply parameter, every netlist/\\*.spice file and the
bench's circuit, so the bias core is simulated as a schematic here. The
startup and loop benches run unchanged. The ac bench's control block is
replaced by an operating point and an AC sweep from 10 mHz to 1 MHz at 50
points a decade, written to a binary raw file. Its gain at
{AC_REFERENCE_HZ:g} Hz and its upper -3 dB frequency are read from that file
through rubias.raw.read_raw and rubias.measure.upper_3db_hz. The low-end
deck holds the bias core and the OTA alone, with out held by a source and
inn set by a servo, bounded to 20 mV about the reference, that nulls the
current into that source. The
{len(CROSSINGS) * len(BENCHES)} runs took {seconds:.0f} s of wall time.
"""


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    started = time.monotonic()
    bounds = limits()
    netlists = sorted((ROOT / "netlist").glob("*.spice"))
    if not netlists:
        raise CrossingError("netlist/ holds no .spice file")

    options, includes = spice_settings(CONFIG, ROOT)
    state = netlist_commit(ROOT, ["netlist", "benches", "signoff/rubias.toml"])
    runs = [Run(crossing, bench, deck(crossing, bench, netlists, options, includes))
            for bench in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(simulate, runs):
            status = run.failure or ", ".join(f"{name} = {value:.5g}" for name, value in run.figures.items())
            print(f"{run.crossing.name:22} {run.bench:8} {status}", flush=True)

    seconds = time.monotonic() - started
    failed = [run for run in runs if run.failure]
    if failed:
        print(f"\n{len(failed)} of {len(runs)} runs failed, {REPORT.relative_to(ROOT)} is left as it was:")
        for run in failed:
            print(f"  {run.crossing.name} {run.bench}: {run.failure} (see {run.folder / 'run.log'})")
        return 1

    figures = {crossing.name: {} for crossing in CROSSINGS}
    for run in runs:
        figures[run.crossing.name].update(run.figures)
    results, worst, supporting, low_end, missed = tables(figures, bounds)
    REPORT.write_text(report(results, worst, supporting, low_end, state, seconds))

    print(f"\nNetlists of commit {state}, schematic, {seconds:.0f} s of wall time\n")
    print(results, worst, supporting, low_end, sep="\n\n")
    print(f"\n{'Some figures miss their limits' if missed else 'Every figure meets its limit'}, "
          f"written to {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, SimulationError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"crossing: {error}")
