#!/usr/bin/env python3
# ============================================================================
# vref_sweep.py - closed-loop temperature sweep of the VTH0 reference
# ============================================================================
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rubias.ngspice import SimulationError, model_header, run_deck  # noqa: E402
from rubias.raw import RawFileError, read_raw  # noqa: E402

NETLIST = ROOT / "netlist" / "rubias_vref.spice"
BUILD   = ROOT / "build" / "vref"

# ---------------------------------------------------------------------------
# Sweep plan
# ---------------------------------------------------------------------------
# FET corner and the resistor and capacitor corner that signoff pairs with it
PROCESSES = {"tt": None, "ss": "high", "ff": "low"}
VDD       = 1.8       # V
T_START   = 0.0       # C
T_STOP    = 70.0      # C
T_STEP    = 5.0       # C
I_P_FLOOR = 0.05e-6   # A, below this the core has fallen to its zero-current state

# MR1 is a series stack. Its bottom device has its source on vss, so its
# threshold carries no body effect and stands for the stack's.
IP_VECTOR  = "@m.xref.xp1.msky130_fd_pr__pfet_01v8_lvt[id]"
VTH_VECTOR = "@m.xref.xmr1c.msky130_fd_pr__nfet_01v8[vth]"

# Device vectors come back from the raw file wrapped in i() and v()
TRACES = {"ip":   f"i({IP_VECTOR})",
          "vth":  f"v({VTH_VECTOR})",
          "vref": "v(vref)",
          "vr1":  "v(xref.nr)"}
SWEEP = "temp-sweep"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(process):
    lines = [f"rubias_vref temperature sweep, {process}, {VDD:g} V"]
    lines += model_header(process, PROCESSES[process])
    lines += [f".include {NETLIST}",
              "",
              f"vdd  vdd 0 {VDD:g}",
              "xref vdd 0 0 vdd vref vbp rubias_vref",
              "",
              "* The core also has a zero-current state, so it is started biased.",
              f".nodeset v(vbp)={VDD - 0.6:g} v(vref)=0.82",
              "",
              "* The default reltol lets VREF wander by 0.1 mV from one step to",
              "* the next, a tenth of its spread, so it is tightened.",
              ".options reltol=1e-5",
              "",
              ".control",
              f"save v(vref) v(xref.nr) {IP_VECTOR} {VTH_VECTOR}",
              f"dc temp {T_START:g} {T_STOP:g} {T_STEP:g}",
              "write vref.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(process):
    (BUILD / process / "vref.raw").unlink(missing_ok=True)
    run_deck(BUILD / process, "vref", deck(process))
    return process


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
def load(process):
    points = int(round((T_STOP - T_START) / T_STEP)) + 1
    path = BUILD / process / "vref.raw"
    traces = read_raw(path, "DC transfer characteristic", [SWEEP] + list(TRACES.values()), points)
    temperature = traces[SWEEP]
    if not np.allclose(temperature, np.linspace(T_START, T_STOP, points)):
        raise RawFileError(f"{path}: temperatures {temperature} are not the sweep asked for")

    result = {"temp": temperature}
    result.update({key: traces[name] for key, name in TRACES.items()})
    result["ip"] = np.abs(result["ip"])
    if np.any(result["ip"] < I_P_FLOOR):
        raise RawFileError(f"{path}: I_P falls to {result['ip'].min() * 1e9:.1f} nA, the reference is not biased")
    return result


def table(process, result):
    temperature, vref, ip = result["temp"], result["vref"], result["ip"]
    slope = np.polyfit(temperature, vref, 1)[0]
    lines = [f"rubias_vref at {process}, {VDD:g} V",
             "",
             f"  {'T':>4}  {'I_P':>7}  {'VREF':>8}  {'V_R1':>6}  {'VREF - VTH1':>11}",
             f"  {'C':>4}  {'uA':>7}  {'V':>8}  {'mV':>6}  {'mV':>11}"]
    for index in range(temperature.size):
        overdrive = vref[index] - result["vth"][index]
        lines.append(f"  {temperature[index]:4.0f}  {ip[index] * 1e6:7.4f}  {vref[index]:8.5f}  "
                     f"{result['vr1'][index] * 1e3:6.2f}  {overdrive * 1e3:11.1f}")
    lines += ["",
              f"  dVREF/dT {slope * 1e6:+.1f} uV/K, VREF {np.ptp(vref) * 1e3:.2f} mV peak to peak, "
              f"I_P {(ip[-1] / ip[0] - 1) * 100:+.1f} % from {T_START:g} to {T_STOP:g} C",
              ""]
    return "\n".join(lines)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        try:
            list(pool.map(simulate, PROCESSES))
        except SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    try:
        text = "\n".join(table(process, load(process)) for process in PROCESSES)
    except RawFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (BUILD / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
