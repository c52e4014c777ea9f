#!/usr/bin/env python3
# ============================================================================
# mismatch.py - fixed-seed mismatch record of the channel
# ============================================================================
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubias.figures import FigureError, generated_header, printed_figures, sample_statistics, simple_table  # noqa: E402
from rubias.ngspice import netlist_commit  # noqa: E402

CONFIG = "signoff/rubias.toml"
REPORT = ROOT / "doc" / "mismatch.rst"
SAMPLES = 30
SAMPLE_FOLDER = re.compile(r"^(?P<point>.+)_sample_(?P<index>\d+)$")
VOID_LINE = re.compile(r"^(?P<error>Error: .+)$", re.M)
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?P<netlist>.+?); runs in ", re.M)


class MismatchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Record:
    bench: str
    corner: str
    at: str
    figures: tuple
    formats: tuple


RECORDS = (
    Record("bias",    "tt_1v8_27c", "",        ("itail_ua", "vref_v"),               (".4f", ".4f")),
    Record("startup", "ss_1v6_0c",  "",        ("settle_us", "vref_v"),              (".2f", ".4f")),
    Record("ac",      "tt_1v8_27c", "",        ("fh_khz", "fl_hz", "gain_db", "supply_ua"), (".3f", ".3g", ".3f", ".3f")),
    Record("ac",      "ss_1v6_0c",  "",        ("fh_khz", "fl_hz", "gain_db", "supply_ua"), (".3f", ".3g", ".3f", ".3f")),
    Record("ac",      "ff_2v0_70c", "",        ("fh_khz", "fl_hz", "gain_db", "supply_ua"), (".3f", ".3g", ".3f", ".3f")),
    Record("offset",  "tt_1v8_27c", "temp=27,70", ("vos_mv",),                       (".2f",)),
    Record("swing",   "ss_1v6_0c",  "temp=0",  ("thd_pct", "shift_mv", "out_peak_mv", "restores"), (".3f", ".2f", ".1f", ".0f")),
    Record("overload", "ss_1v6_0c", "temp=0",  ("recover_ms", "restores_up", "restores_down",
                                                "restores_small_up", "restores_small_down", "iref_na"),
           (".0f", ".0f", ".0f", ".0f", ".0f", ".3f")),
    Record("window",  "ss_1v6_0c",  "",        ("trip_high_mv", "release_high_mv", "trip_low_mv", "release_low_mv", "iq_na"),
           (".1f", ".1f", ".1f", ".1f", ".1f")),
    Record("clock",   "ss_1v6_0c",  "",        ("period_ms", "duty", "irun_na"), (".3f", ".3f", ".1f")),
)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(record):
    """Run one bench over its samples with signoff sim, and return its log and run folder."""
    command = ["signoff", "sim", CONFIG, record.bench, "--corner", record.corner, "--samples", str(SAMPLES)]
    if record.at:
        command += ["--at", record.at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr

    # signoff sim exits 1 when a row misses, which is a result worth recording.
    # Runs that gave no value are caught when the sample logs are read.
    if done.returncode not in (0, 1):
        raise MismatchError(f"{' '.join(command)} exited with {done.returncode}:\n{output}")
    netlist = NETLIST_LINE.search(output)
    if netlist is None:
        raise MismatchError(f"{' '.join(command)} did not say which netlists it simulated:\n{output}")
    folder = ROOT / "build" / "signoff" / f"rubias.sim.{record.bench}" / "spec" / record.bench
    return netlist["netlist"], folder


def sampled_points(record, folder):
    """{point: {figure: [values]}} from every sample folder of one run, and
    the samples that voided themselves, as (point, index, error line)."""
    points = {}
    voided = []
    for run in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if match is None:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise MismatchError(f"{log} is missing")
        text = log.read_text()
        point = points.setdefault(match["point"], {name: [] for name in record.figures})
        # A run with an Error line is void, as signoff takes it, whatever
        # figures it printed after it: a failed operating point, say.
        said = VOID_LINE.search(text)
        if said is not None:
            voided.append((match["point"], int(match["index"]), said["error"]))
            continue
        try:
            values = printed_figures(text, record.figures)
        except FigureError as error:
            raise MismatchError(f"{log}: {error}") from error
        for name, value in values.items():
            point[name].append(value)

    if not points:
        raise MismatchError(f"{folder} holds no sample folder")
    for point, values in points.items():
        lost = sum(1 for where, _, _ in voided if where == point)
        counts = {len(series) for series in values.values()}
        if counts != {SAMPLES - lost}:
            raise MismatchError(f"{record.bench} at {point} has {counts} samples and {lost} voided, "
                                f"expected {SAMPLES} in all")
    return points, voided


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def table_rows(record, points):
    rows = []
    for point, values in sorted(points.items()):
        for name, number_format in zip(record.figures, record.formats):
            mean, sigma, least, greatest = sample_statistics(values[name])
            rows.append([record.bench, point, name, str(len(values[name])),
                         format(mean, number_format), format(sigma, number_format),
                         format(mean - 3 * sigma, number_format), format(mean + 3 * sigma, number_format),
                         f"{least:{number_format}} to {greatest:{number_format}}"])
    return rows


def voided_list(voided):
    if not voided:
        return "Every sample gave its figures."
    lines = [f"- {bench} at {point}, sample {index}: {error}" for bench, point, index, error in sorted(voided)]
    return ("These samples voided themselves and gave no figure, so the table's\n"
            "statistics are of the others (column n):\n\n" + "\n".join(lines))


def report(rows, voided, netlists, state, seconds):
    table = simple_table(["bench", "point", "figure", "n", "mean", "sigma", "mean - 3 sigma", "mean + 3 sigma", "range"],
                         rows)
    simulated = "\n".join(sorted(f"- {bench}: {netlist}" for bench, netlist in netlists.items()))
    return f"""\
{generated_header("mismatch.rst", "sweeps/mismatch.py", "Rubias mismatch record")}
This file is generated by sweeps/mismatch.py through ``make mismatch`` and
is rewritten on every run. It holds the fixed-seed mismatch spread of the
channel's figures, simulated on the netlists of commit {state}.

1 Results
=========

Each bench ran {SAMPLES} fixed-seed mismatch samples at every point listed in
the table below. Sigma is the sample standard deviation (n - 1), and the
range is the least and greatest of the samples.

{table}

{voided_list(voided)}

2 Method
========

Each bench was run by ``signoff sim {CONFIG} BENCH --corner CORNER
--samples {SAMPLES}``, and the ac bench at every temperature of the
bandwidth_mismatch row. The offset bench ran at 70 C as well as at 27 C,
because the pseudo-resistor's well leakage grows with temperature. The
swing and overload benches ran at ss_1v6_0c and 0 C, where the output
stage has the least headroom, so that the restore detector's thresholds
are tried against the swing (no restore during the 2.5 mV sine) and
against the output left after a 300 mV and a 50 mV step. The window
bench gives the restore's two thresholds on each side of ref (trip and
release) on their own, and the clock bench the oscillator's period, both at
ss_1v6_0c and 0 C. The
figures were read from each sample's run.log. Signoff reported the
netlists as follows. It names the cells that it simulated as schematics, and
a cell with a layout that it does not name (rubias_bias) was simulated from
its extraction.

{simulated}

The {len(RECORDS)} runs took {seconds:.0f} s of wall time.
"""


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    started = time.monotonic()
    state = netlist_commit(ROOT, ["netlist", "benches", "layout", "signoff"])
    rows = []
    voided = []
    netlists = {}
    for record in RECORDS:
        netlist, folder = simulate(record)
        netlists[f"{record.bench} at {record.corner}"] = netlist
        points, record_voided = sampled_points(record, folder)
        voided += [(record.bench, point, index, error) for point, index, error in record_voided]
        record_rows = table_rows(record, points)
        rows += record_rows
        for row in record_rows:
            print("  ".join(row), flush=True)

    seconds = time.monotonic() - started
    REPORT.write_text(report(rows, voided, netlists, state, seconds))
    print(f"\nNetlists of commit {state}, {seconds:.0f} s of wall time, written to {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, FigureError, subprocess.CalledProcessError, OSError) as error:
        sys.exit(f"mismatch: {error}")
