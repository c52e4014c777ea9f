# ============================================================================
# bench.py - model bench of the channel at one corner
# ============================================================================
import math
import os
import re
import sys
from pathlib import Path

from model import netlist as cells
from model import rubias_model as rm
from rubias.figures import FigureError, printed_figures
from rubias.ngspice import SimulationError, run_deck, sequencer_view
from rubias.raw import RawFileError, read_raw
from sizing.mismatch_budget import BudgetError, kit_sigma

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
BAND_HZ         = (1.0, 1000.0)
REFERENCE_V     = 0.6
LEAST_SUPPLY_UA = 1.5         # the channel benches' dead-bias threshold
LOOP_GAIN       = 1000        # DC loop that holds the OTA output at the reference
LOOP_CAP_F      = 1e12        # so that the loop is open from far below 1 Hz

PAIR     = ("xm1", "xm2")
SINKS    = (("xm3a", "xm3b"), ("xm4a", "xm4b"))
LOADS    = ("xm7", "xm8")
CASCODES = ("xm5", "xm6", "xm9", "xm10")
SWITCH   = "xs1"       # the restore's switch on x, idle
PSEUDO   = ("xpra", "xprb")

BREAKDOWN = ("pair_flicker", "sink_flicker", "load_flicker", "ota_thermal", "cascode_bias")


class BenchError(RuntimeError):
    """A corner, netlist or block result that the bench cannot use."""


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------
def corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "name":    os.environ["SIGNOFF_CORNER"],
        "temp":    float(os.environ["SIGNOFF_TEMP"]),
    }


def includes(place):
    return f".include {place['header']}\n.include {place['netlist']}\n"


def device_paths(subcircuits, name, prefix):
    """{instance path: kit model} of every MOS below one subcircuit, as ngspice names them."""
    found = {}
    for instance in subcircuits[name]:
        path = f"{prefix}.{instance.name}"
        if instance.model in subcircuits:
            found.update(device_paths(subcircuits, instance.model, path))
        elif "fet" in instance.model:
            found[path] = instance.model
    return found


def probe(path, model, parameter):
    return f"@m.{path}.m{model}[{parameter}]"


# ---------------------------------------------------------------------------
# OTA alone
# ---------------------------------------------------------------------------
def ota_deck(place, ota_models):
    wanted = {device: ("gm", "gds", "gmbs") for device in (*PAIR, *sum(SINKS, ()), *LOADS)}
    echoes = []
    for device, parameters in wanted.items():
        for parameter in parameters:
            echoes += [f"  let {device}_{parameter} = {probe('xota.' + device, ota_models[device], parameter)}",
                       f'  echo "{device}_{parameter} = $&{device}_{parameter}"']
    return f"""Rubias OTA alone at {place['name']}
{includes(place)}.options sparse

* ---------------------------------------------------------------- supply and inputs
vdd    vdd  0    {{vdd}}
vref   ref  0    {REFERENCE_V}
vinn   inn  0    dc {REFERENCE_V} ac 1
iout   0    out  dc 0 ac 0
cout   out  0    1e-30

* ---------------------------------------------------------------- bias core and OTA
xbias  vdd  0    vdd  vref tail vbpc vbn vbnc rubias_bias
xota   vdd  0    inp  inn  out  tail vbpc vbn vbnc rubias_ota

* ---------------------------------------------------------------- DC-only output loop
* inp takes the reference plus the filtered output error, so out rests at
* the reference while the loop stays open at every analysed frequency.
eerror error 0   ref  out  {LOOP_GAIN}
rloop  error slow 1 noisy=0
cloop  slow  0   {LOOP_CAP_F:g}
einp   inp  ref  slow 0    1

* The loop's controlled sources are unbounded, so the operating point also
* has a solution with out at a rail and inp far outside the supply, which
* ngspice once found at ff_2v0_70c; the nodeset starts it at the intended one.
.nodeset v(out)={REFERENCE_V} v(inp)={REFERENCE_V} v(slow)=0

.control
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"
if supply_ua < {LEAST_SUPPLY_UA}
  echo "Error: supply current $&supply_ua uA, the bias has not started"
else
  let out_v = v(out)
  echo "out_v = $&out_v"
{chr(10).join(echoes)}

  noise v(out) vinn dec 10 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1
  write ota_total.raw
  setplot noise1
  write ota_density.raw frequency inoise_spectrum

* output admittance, inputs held
  alter @vinn[acmag] = 0
  alter @iout[acmag] = 1
  ac dec 1 1 1k
  let admittance = 1 / v(out)
  let g_out = real(admittance[0])
  let c_ota = imag(admittance[3]) / (2 * pi * 1000)
  echo "g_out = $&g_out"
  echo "c_ota = $&c_ota"

* input capacitance, output held in AC so that no Miller charge is counted
  alter @iout[acmag] = 0
  alter @vinn[acmag] = 1
  alter cout = 1
  ac dec 1 1 1k
  let input = -i(vinn)
  let c_inn = imag(input[3]) / (2 * pi * 1000)
  echo "c_inn = $&c_inn"
end
.endc

.end
"""


def simulate_ota(place, subcircuits):
    ota_models = {instance.name: instance.model for instance in subcircuits["rubias_ota"]}
    for device in (*PAIR, *sum(SINKS, ()), *LOADS):
        if device not in ota_models:
            raise BenchError(f"rubias_ota has no device {device}")

    folder = place["folder"] / "ota"
    log = run_deck(folder, "ota", ota_deck(place, ota_models))
    names = ["supply_ua", "out_v", "g_out", "c_ota", "c_inn"]
    names += [f"{device}_{parameter}" for device in (*PAIR, *sum(SINKS, ()), *LOADS)
              for parameter in ("gm", "gds", "gmbs")]
    figures = printed_figures(log, names)
    if abs(figures["out_v"] - REFERENCE_V) > 1e-3:
        raise BenchError(f"the DC loop left the OTA output at {figures['out_v']} V")

    density = read_raw(folder / "ota_density.raw", "Noise Spectral Density",
                       ["frequency", "inoise_spectrum"], min_points=10)
    figures["frequency"] = density["frequency"]
    figures["density"] = density["inoise_spectrum"] ** 2
    figures["shares"] = noise_shares(folder / "ota_total.raw", subcircuits)
    figures["models"] = ota_models
    return figures


def noise_shares(raw, subcircuits):
    """Each breakdown group's share of the OTA's integrated input noise, from its own .noise."""
    paths = device_paths(subcircuits, "rubias_ota", "xota")
    paths.update(device_paths(subcircuits, "rubias_bias", "xbias"))
    names = {}
    for path, model in paths.items():
        stem = f"v(inoise_total.m.{path}.m{model})"
        names[path] = (stem, stem[:-1] + ".1overf)")
    traces = read_raw(raw, "Integrated Noise", [name for pair in names.values() for name in pair])

    groups = dict.fromkeys(BREAKDOWN, 0.0)
    stacks = sum(SINKS, ())
    for path, (total_name, flicker_name) in names.items():
        total = float(traces[total_name][0]) ** 2
        flicker = min(float(traces[flicker_name][0]) ** 2, total)
        device = path.split(".")[1] if path.startswith("xota.") and path.count(".") == 1 else None
        if device in PAIR:
            groups["pair_flicker"] += flicker
        elif device in stacks:
            groups["sink_flicker"] += flicker
        elif device in LOADS:
            groups["load_flicker"] += flicker
        elif device in CASCODES:
            groups["cascode_bias"] += flicker
        else:
            groups["cascode_bias"] += total
            continue
        groups["ota_thermal"] += total - flicker
    whole = sum(groups.values())
    if whole <= 0:
        raise BenchError("the OTA's .noise gave no device noise")
    return {group: power / whole for group, power in groups.items()}


# ---------------------------------------------------------------------------
# Feedback network alone
# ---------------------------------------------------------------------------
def feedback_deck(place, models, switch_model):
    echoes = []
    for device in PSEUDO:
        for parameter in ("gm", "gds", "gbd"):
            echoes += [f"let {device}_{parameter} = {probe('xfb.' + device, models[device], parameter)}",
                       f'echo "{device}_{parameter} = $&{device}_{parameter}"']
    for parameter in ("gds", "gbd"):
        echoes += [f"let {SWITCH}_{parameter} = {probe('xrst.' + SWITCH, switch_model, parameter)}",
                   f'echo "{SWITCH}_{parameter} = $&{SWITCH}_{parameter}"']
    return f"""Rubias feedback network and idle restore at {place['name']}
{includes(place)}.options sparse

* ---------------------------------------------------------------- terminals
* x and out sit at the reference, as in the channel. The noise current
* into x is read through a 0 V source and a unit transresistance.
vin    in    0   0
vout   out   0   {REFERENCE_V}
vx     xheld 0   {REFERENCE_V}
vsense xheld x   0
itest  0     x   dc 0 ac 1
hsense sense 0   vsense 1

xfb    0     in  x    out  rubias_feedback

* ---------------------------------------------------------------- idle restore
* The sequencer's levels are held low, as in IDLE, so the switch on x is
* off and its well sits at the reference.
vdd    vdd   0   {{vdd}}
vref   ref   0   {REFERENCE_V}
vhold  hold  0   0
vtrack track 0   0
vrun   run   0   0
xbias  vdd   0   vdd  vref tail vbpc vbn vbnc rubias_bias
rtail  tail  0   400k
xrst   vdd   0   vdd  ref  x    out  vref vbpc vbn hold track run rstn clk over rubias_restore

.control
op
{chr(10).join(echoes)}
noise v(sense) itest dec 10 {BAND_HZ[0]:g} {BAND_HZ[1]:g}
setplot noise1
write feedback_density.raw frequency inoise_spectrum
.endc

.end
"""


def simulate_feedback(place, subcircuits):
    models = {instance.name: instance.model for instance in subcircuits["rubias_feedback"]}
    for device in PSEUDO:
        if device not in models:
            raise BenchError(f"rubias_feedback has no device {device}")
    restore = {instance.name: instance.model for instance in subcircuits["rubias_restore"]}
    if SWITCH not in restore:
        raise BenchError(f"rubias_restore has no device {SWITCH}")
    folder = place["folder"] / "feedback"
    log = run_deck(folder, "feedback", feedback_deck(place, models, restore[SWITCH]))
    names = [f"{device}_{parameter}" for device in PSEUDO for parameter in ("gm", "gds", "gbd")]
    figures = printed_figures(log, names + [f"{SWITCH}_gds", f"{SWITCH}_gbd"])
    density = read_raw(folder / "feedback_density.raw", "Noise Spectral Density",
                       ["frequency", "inoise_spectrum"], min_points=10)
    figures["frequency"] = density["frequency"]
    figures["density"] = density["inoise_spectrum"] ** 2
    return figures


# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------
def channel_deck(place, bench):
    """A channel bench's own deck, with the corner's models and netlists in place of its includes.

    signoff fills in $ROOT in the sequencer's view, so that d_cosim finds its
    compiled logic. Here a copy with the path written out stands in for it.
    """
    text = (ROOT / "benches" / bench).read_text()
    channel = ".include $ROOT/netlist/rubias.spice"
    logic = ".include $ROOT/netlist/rubias_seq.spice"
    for line in (channel, logic):
        if line not in text:
            raise BenchError(f"benches/{bench} no longer includes '{line}'")
    view = sequencer_view(ROOT, place["folder"])
    text = text.replace(channel, includes(place) + f".include {ROOT / 'netlist' / 'rubias.spice'}")
    return text.replace(logic, f".include {view}")


def bench_value(bench, pattern):
    match = re.search(pattern, (ROOT / "benches" / bench).read_text(), re.M | re.I)
    if match is None:
        raise BenchError(f"benches/{bench} has no line matching {pattern}")
    return cells.spice_number(match[1])


def simulate_channel(place):
    ac_log = run_deck(place["folder"] / "channel_ac", "ac", channel_deck(place, "ac.sp"))
    figures = printed_figures(ac_log, ["supply_ua", "gain_db", "fh_khz", "fl_hz"])
    noise_log = run_deck(place["folder"] / "channel_noise", "noise", channel_deck(place, "noise.sp"))
    figures.update(printed_figures(noise_log, ["vn_uvrms"]))
    return figures


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def capacitors(subcircuits, card):
    feedback = subcircuits["rubias_feedback"]
    found = {
        "c_in":     cells.capacitance(feedback, "inn", "in", card),
        "c_f":      cells.capacitance(feedback, "inn", "out", card),
        "c_load":   cells.capacitance(feedback, "out", "vss", card, kinds=("mim",)),
        "wire_out": cells.capacitance(feedback, "out", "vss", card, kinds=("wire",)),
        "wire_inn": cells.capacitance(feedback, "inn", "vss", card),
    }
    for name in ("c_in", "c_f", "c_load"):
        if found[name] <= 0:
            raise BenchError(f"rubias_feedback holds no capacitor for {name}")
    return found


def offset_terms(figures, ota_instances):
    sizes = {instance.name: instance for instance in ota_instances}

    def sigma(device):
        instance = sizes[device]
        return kit_sigma(instance.model.removeprefix("sky130_fd_pr__"),
                         instance.parameters["w"], instance.parameters["l"])

    terms = [(figures[f"{device}_gm"], sigma(device)) for device in PAIR + LOADS]
    for stack in SINKS:
        sensitivities = rm.stack_sensitivities([figures[f"{device}_gm"] for device in stack],
                                               [figures[f"{device}_gds"] for device in stack],
                                               [figures[f"{device}_gmbs"] for device in stack])
        terms += [(sensitivity, sigma(device)) for sensitivity, device in zip(sensitivities, stack)]
    return terms


def evaluate(place, caps, ota, feedback, ota_instances):
    gm1 = 0.5 * (ota["xm1_gm"] + ota["xm2_gm"])
    c_in, c_f = caps["c_in"], caps["c_f"]
    c_p = ota["c_inn"] + caps["wire_inn"]
    c_next = bench_value("ac.sp", r"^cload\s+out\s+0\s+(\S+)")
    r_feed = bench_value("noise.sp", r"^rref\s+\S+\s+ref\s+(\S+)")

    # gain and bandwidth
    beta = rm.feedback_factor(c_in, c_f, c_p)
    a0 = rm.dc_gain(gm1, ota["g_out"])
    gain = rm.midband_gain(c_in, c_f, beta, a0)
    c_out = rm.output_load(caps["c_load"], c_next, ota["c_ota"] + caps["wire_out"], c_f, beta)
    fh_hz = rm.upper_corner_hz(beta, gm1, c_out)

    # pseudo-resistor from x to out, and the idle switch from x to ref
    halves = [feedback[f"{device}_gm"] + feedback[f"{device}_gds"] + feedback[f"{device}_gbd"] for device in PSEUDO]
    conductance = rm.series(*halves)
    switch = feedback[f"{SWITCH}_gds"] + feedback[f"{SWITCH}_gbd"]
    fl_hz = rm.lower_corner_hz(conductance, c_f)

    # offset
    sigma_in = rm.input_offset_sigma(gm1, offset_terms(ota, ota_instances))
    vos_3sigma = rm.output_offset_3sigma(sigma_in)

    # noise
    white, flicker, alpha = rm.fit_density(ota["frequency"], ota["density"])
    shape = lambda frequency: rm.noise_gain_power(frequency, c_in, c_f, c_p, conductance)
    ota_power = rm.band_power(white, flicker, alpha, *BAND_HZ, shape=shape)
    feed_power = rm.band_power(rm.thermal_density(r_feed, place["temp"]), 0.0, 1.0, *BAND_HZ, shape=shape)
    # The pseudo-resistor's noise current is the block's own .noise, not 4kTG.
    # Most of its conductance is MOS junctions, which have no noise source in
    # ngspice, so 4kTG is printed beside it and left out of the total.
    pseudo_density = feedback["density"] * rm.current_to_input_power(feedback["frequency"], c_in)
    pseudo_power = rm.sampled_band_power(feedback["frequency"], pseudo_density, *BAND_HZ)
    pseudo_4ktg = rm.junction_thermal_power(conductance + switch, place["temp"], c_in, *BAND_HZ)

    breakdown = {group: ota_power * share for group, share in ota["shares"].items()}
    breakdown["pseudo"] = pseudo_power
    breakdown["feed"] = feed_power

    return {
        "gain_db":       rm.decibels(gain),
        "fh_khz":        fh_hz / 1e3,
        "fl_hz":         fl_hz,
        "vos_3sigma_mv": vos_3sigma * 1e3,
        "vn_uvrms":      rm.rms(ota_power, pseudo_power, feed_power) * 1e6,
        "breakdown":     {name: math.sqrt(power) * 1e6 for name, power in breakdown.items()},
        "pseudo_4ktg":   math.sqrt(pseudo_4ktg) * 1e6,
        "parameters": {
            "gm1_us":            gm1 * 1e6,
            "a0_db":             rm.decibels(a0),
            "cin_pf":            c_in * 1e12,
            "cf_ff":             c_f * 1e15,
            "cp_pf":             c_p * 1e12,
            "cout_pf":           c_out * 1e12,
            "g_pseudo_fs":       conductance * 1e15,
            "ota_white_nv":      math.sqrt(white) * 1e9,
            "ota_flicker_nv_1hz": math.sqrt(flicker) * 1e9,
            "ota_flicker_slope": alpha,
        },
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(model, channel):
    bw_error = abs(model["fh_khz"] / channel["fh_khz"] - 1) * 100
    noise_error = abs(20 * math.log10(model["vn_uvrms"] / channel["vn_uvrms"]))
    lines = [
        ("gain_db",         model["gain_db"]),
        ("fh_khz",          model["fh_khz"]),
        ("vos_3sigma_mv",   model["vos_3sigma_mv"]),
        ("vn_uvrms",        model["vn_uvrms"]),
        ("fl_model_hz",     model["fl_hz"]),
        ("gain_sim_db",     channel["gain_db"]),
        ("fh_sim_khz",      channel["fh_khz"]),
        ("fl_sim_hz",       channel["fl_hz"]),
        ("vn_sim_uvrms",    channel["vn_uvrms"]),
        ("bw_error_pct",    bw_error),
        ("noise_error_db",  noise_error),
    ]
    lines += [(f"vn_{name}_uvrms", value) for name, value in model["breakdown"].items()]
    lines.append(("vn_pseudo_4ktg_uvrms", model["pseudo_4ktg"]))
    lines += list(model["parameters"].items())
    for name, value in lines:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    try:
        place = corner()
        subcircuits = cells.read_subcircuits(place["netlist"])
        for name in ("rubias_bias", "rubias_ota", "rubias_feedback"):
            if name not in subcircuits:
                raise BenchError(f"{place['netlist']} holds no subcircuit {name}")
        caps = capacitors(subcircuits, cells.mim_card(place["header"]))

        ota = simulate_ota(place, subcircuits)
        feedback = simulate_feedback(place, subcircuits)
        model = evaluate(place, caps, ota, feedback, subcircuits["rubias_ota"])
        channel = simulate_channel(place)
        report(model, channel)
    except (BenchError, BudgetError, SimulationError, RawFileError, FigureError, cells.NetlistError,
            ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
