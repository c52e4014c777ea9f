#!/usr/bin/env python3
# ============================================================================
# mismatch_budget.py - tail-current mismatch budget of the bias core
# ============================================================================
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubias.figures import FigureError, printed_figures  # noqa: E402
from rubias.ngspice import SimulationError, kit, model_header, run_deck  # noqa: E402

BUILD   = ROOT / "build" / "mismatch"
NETLIST = ROOT / "netlist"
FILES   = ("rubias_bias", "rubias_vref", "rubias_startup", "rubias_tailbias")
BLOCKS  = {"rubias_vref": "xref", "rubias_startup": "xstart", "rubias_tailbias": "xtail"}

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------
VDD     = 1.8       # V
TEMP    = 27.0      # C
V_TAIL  = 0.99      # V, the OTA's tail node at tt, as the bias bench finds it
OFFSET  = 1e-3      # V, gate offset of the sensitivity runs
SAMPLES = 30        # fixed seeds 1 to 30, as signoff draws them
WORKERS = 4

# Budget terms by unit group. Each PMOS unit on vbp acts through its
# difference from the core's diode, so every term also carries the diode's
# draw times the sum of its PMOS sensitivities.
DIODE = "xp2"
TERMS = {
    "V_R1 = VGS1 - VGS2": ("xp1", "xm1", "xm2"),
    "VREF and MR1":       ("xp3", "xp4", "xma", "xmb", "xms", "xmc", "xmr1"),
    "tail mirror":        ("xmt1", "xmtc"),
}

# Devices gated by the power-down lines carry no current while en is high,
# so they have no share and get no sensitivity run.
POWER_DOWN = ("pd", "pdb")

MOS_LINE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+([^$]*)")


class BudgetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
@dataclass
class Device:
    block: str
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float
    length: float
    group: str = ""
    sigma: float = 0.0
    sensitivity: float = 0.0

    @property
    def key(self):
        return f"{BLOCKS[self.block]}.{self.name}"


def devices():
    found = []
    for block in BLOCKS:
        for line in (NETLIST / f"{block}.spice").read_text().splitlines():
            match = MOS_LINE.match(line)
            if match is None or match[3] in POWER_DOWN:
                continue
            values = dict(re.findall(r"(\w+)=(\S+)", match[7]))
            if "m" in values:
                raise BudgetError(f"{block}: {match[1]} carries m=, which shares one mismatch draw")
            found.append(Device(block, match[1], match[2], match[3], match[4], match[6],
                                float(values["w"]), float(values["l"])))
    if not found:
        raise BudgetError("no MOS instances found in the core's netlists")
    return found


def group_units(found):
    """Name each device's unit group: parallel copies, the _N units and series stacks share one."""
    names = {(device.block, device.name) for device in found}
    parallel = {}
    for device in found:
        base = re.sub(r"_\d+$", "", device.name)
        if base[-1] in "bcd" and (device.block, base[:-1]) in names:
            base = base[:-1]
        shape = (device.block, device.model, device.width, device.length, device.gate, device.drain, device.source)
        device.group = parallel.setdefault(shape, base)
    return found


# ---------------------------------------------------------------------------
# Kit threshold sigma
# ---------------------------------------------------------------------------
def kit_sigma(model, width, length):
    """Sigma of one device's threshold from the kit's matching constant and its geometry factors (V)."""
    continuous = kit() / "continuous"
    constants = dict(re.findall(r"^\+\s*(sw_mm_vth0_\w+)\s*=\s*([0-9.eE+-]+)",
                                (continuous / "models_global.spice").read_text(), re.M))
    text = (continuous / "models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s.*?^\.ends", text, re.S | re.M)
    if body is None:
        raise BudgetError(f"the kit has no subcircuit sky130_fd_pr__{model}")
    body = body[0]

    expression = re.search(r"delvto\s*=\s*\{(.*?)\}\s*$", body, re.M)[1]
    inner = re.search(r"swx_vth\s*=\s*\{(.*?)\}\s*$", body, re.M)
    if inner is not None:
        expression = expression.replace("swx_vth", f"({inner[1]})")

    # Only the draw's own term is kept: every corner and process parameter is
    # zeroed and the Gaussian draw set to one.
    expression = expression.replace("AGAUSS(0,1.0,1)", "1")
    for name, value in constants.items():
        expression = re.sub(rf"\b{name}\b", value, expression)
    expression = re.sub(r"\bsw_\w+", "0", expression)
    for name, value in (("mismatch_factor", 1), ("MC_MM_SWITCH", 1), ("mult", 1), ("w", width), ("l", length)):
        expression = re.sub(rf"\b{name}\b", repr(float(value)), expression)
    if re.search(r"[A-Za-z_]{2,}", expression.replace("sqrt", "")):
        raise BudgetError(f"unresolved names in the mismatch term of {model}: {expression}")
    return eval(expression, {"__builtins__": {}, "sqrt": np.sqrt})


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def netlist_copy(folder, target=None, offset=0.0):
    """The core's netlists in folder, with a gate source in series with one device."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        lines = (NETLIST / f"{name}.spice").read_text().splitlines()
        if target is not None and name == target.block:
            edited = []
            for line in lines:
                match = MOS_LINE.match(line)
                if match and match[1] == target.name:
                    words = line.split()
                    edited.append(f"voffset {words[2]} goffset {offset:g}")
                    words[2] = "goffset"
                    line = " ".join(words)
                edited.append(line)
            lines = edited
        (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")
    return folder


def deck(netlists, process, seed=None):
    lines = [f"rubias_bias tail current, {process}, {VDD:g} V, {TEMP:g} C"]
    lines += model_header(process)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {netlists / name}.spice" for name in FILES]
    lines += ["",
              f".temp {TEMP:g}",
              f"vdd   vdd  0 {VDD:g}",
              "xbias vdd  0 vdd vref tail vbpc vbn vbnc rubias_bias",
              f"vtail tail 0 {V_TAIL:g}",
              "",
              "* The core also has a zero-current state, so it is started biased.",
              f".nodeset v(xbias.vbp)={VDD - 0.6:g} v(vref)=0.8",
              ".options reltol=1e-6",
              "",
              ".control",
              "op",
              "let itail_a = i(vtail)",
              "let vref_v = v(vref)",
              'echo "itail_a = $&itail_a"',
              'echo "vref_v = $&vref_v"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(job):
    folder, netlists, process, seed = job
    text = run_deck(folder, "run", deck(netlists, process, seed))
    if "stepping failed" in text:
        raise BudgetError(f"the operating point in {folder} did not converge")
    values = printed_figures(text, ("itail_a", "vref_v"))
    return values["itail_a"], values["vref_v"]


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------
def budget():
    found = group_units(devices())
    for device in found:
        device.sigma = kit_sigma(device.model, device.width, device.length)

    if BUILD.exists():
        shutil.rmtree(BUILD)
    plain = netlist_copy(BUILD / "nominal")
    jobs = [(plain, plain, "tt", None)]
    for device in found:
        for sign, tag in ((+1, "up"), (-1, "down")):
            folder = netlist_copy(BUILD / "offset" / f"{device.key}.{tag}", device, sign * OFFSET)
            jobs.append((folder, folder, "tt", None))
    jobs += [(BUILD / "samples" / f"seed{seed}", plain, "tt_mm", seed) for seed in range(1, SAMPLES + 1)]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(simulate, jobs))

    nominal = results[0][0]
    for index, device in enumerate(found):
        up, down = results[1 + 2 * index][0], results[2 + 2 * index][0]
        device.sensitivity = (up - down) / (2 * OFFSET * 1e3) / nominal
    drawn = np.array([result[0] for result in results[-SAMPLES:]])
    vref = np.array([result[1] for result in results[-SAMPLES:]])
    if drawn.min() < 0.5 * nominal:
        raise BudgetError(f"a sample's tail current is {drawn.min() * 1e6:.3f} uA, the core has not started")
    return found, nominal, drawn, vref


def contribution(device):
    return abs(device.sensitivity * device.sigma * 1e3) * 100


def table(found, nominal, drawn, vref):
    groups = {}
    for device in found:
        groups.setdefault((device.block, device.group), []).append(device)

    lines = [f"rubias_bias tail current mismatch at tt, {VDD:g} V, {TEMP:g} C, tail held at {V_TAIL:g} V",
             f"I_tail {nominal * 1e6:.4f} uA. Threshold sigma from the kit's matching constants",
             "(models_global.spice) with the geometry factors of each device's delvto.",
             "sigma and dI/I are those of one unit (of the top device of a stack).",
             "",
             f"  {'block':8} {'unit group':10} {'model':14} {'W':>5} {'L':>5} {'units':>5} {'sigma':>6} "
             f"{'dI/I':>7} {'share':>6}",
             f"  {'':8} {'':10} {'':14} {'um':>5} {'um':>5} {'':>5} {'mV':>6} {'%/mV':>7} {'%':>6}"]
    shares = {}
    for (block, group), members in groups.items():
        first = members[0]
        share = float(np.sqrt(sum(contribution(member) ** 2 for member in members)))
        shares[group] = share ** 2
        lines.append(f"  {block.removeprefix('rubias_'):8} {group:10} {first.model:14} {first.width:5g} "
                     f"{first.length:5g} {len(members):5d} {first.sigma * 1e3:6.3f} "
                     f"{first.sensitivity * 100:+7.3f} {share:6.3f}")

    predicted = float(np.sqrt(sum(shares.values())))
    simulated = float(np.std(drawn, ddof=1) / np.mean(drawn) * 100)

    diode = [device for device in found if device.block == "rubias_vref" and device.name == DIODE]
    if len(diode) != 1:
        raise BudgetError(f"rubias_vref has no mirror diode {DIODE}")
    diode = diode[0]
    lines += ["", f"  Budget terms, each PMOS unit taken against the diode {DIODE}"]
    terms = []
    for term, members in TERMS.items():
        inside = [device for device in found if device.group in members]
        pmos = sum(device.sensitivity for device in inside if device.gate == "vbp")
        variance = sum(contribution(device) ** 2 for device in inside) + (pmos * diode.sigma * 1e5) ** 2
        terms.append(variance)
        lines.append(f"    {term:28} {np.sqrt(variance):6.3f} %")
    cross = np.sqrt(max(0.0, predicted ** 2 - sum(terms)))
    lines.append(f"    {'cross terms through ' + DIODE:28} {cross:6.3f} %  (root of their variance)")
    lines += ["",
              f"  root-sum-square of every group    {predicted:6.3f} %",
              f"  simulated, {SAMPLES} fixed seeds          {simulated:6.3f} %  "
              f"(I_tail {drawn.min() * 1e6:.3f} to {drawn.max() * 1e6:.3f} uA, "
              f"VREF sigma {np.std(vref, ddof=1) * 1e3:.2f} mV)",
              ""]
    return "\n".join(lines)


def main():
    try:
        result = budget()
    except (SimulationError, BudgetError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(*result)
    (BUILD / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
