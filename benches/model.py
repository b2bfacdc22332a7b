#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasError, polefit, read_ac, read_wrdata, thd  # noqa: E402
from meas import modelfit  # noqa: E402

OSDI = ROOT / "build" / "model" / "cuedrive.osdi"
CC = 2.4e-12                 # F, Cc as drawn; the fit scales gm1 and islew to it
COMPARED = (4, 5e3, 2.0)     # gain, Hz, Vpp out
CHECKED = (1, 1.0)           # gain and Vpp of a second comparison, inside the input range
FITTED_VPP = (1.4, 1.8)      # THD fit amplitudes below the compared one; beyond 2 Vpp the lower rail adds its own terms
LOOP_GAINS = (1, 2, 4, 8)
RAMP_START, RAMP_END = 120e-6, 720e-6   # s, the input's slow rise across the range
ITERATIONS = 7
# The transistor THD records start from the operating point in the sharing state, whose loop
# settles in microseconds, so a quarter period of settling and two periods recorded give the
# same harmonics as one period and four at less than half the cost.
SETTLE_PERIODS, RECORD_PERIODS = 0.25, 2
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such command|unable to open|undefined parameter|cannot open", re.I | re.M)


class BenchError(RuntimeError):
    pass


# DECKS

def pins(gain):
    return "\n".join(f"Vsel{code} s{code} 0 {{vddd*({gain}=={code})}}\nRsel{code} s{code} sel{code} 1k"
                     for code in (1, 2, 4, 8))


def transistor_deck(title, source, gain, body, open_loop=False):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    prefix = "xdut" if open_loop else "xdut.xopen"
    driver = ("XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre inn fb cuedrive_open\n"
              "Vinj fb inn dc 0 ac 1\nIinj 0 fb dc 0 ac 0" if open_loop else
              "XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive")
    fixture = "1e15" if open_loop else "1e9"
    nodes = ["g10", "pr1", "pr2", "pr3", "pr4"]
    inductors = "\n".join(f"Lfix{index} {prefix}.xcore.{node} {prefix}.vbo {fixture}"
                          for index, node in enumerate(nodes))
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/circuits/cuedrive.spice
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg
{source}
Rin in_src inp 1k

* GAIN AND REFRESH PINS
* The refresh stands still in its sharing state.
{pins(gain)}
Vphshare pshare 0 {{vddd}}
Vphpre ppre 0 0
Rphshare pshare phshare 1k
Rphpre ppre phpre 1k

* DRIVER
{driver}
XLOAD out 0 cuedrive_load cl=100p
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* M10's gate and the pseudo-resistors' midpoints rest on up to 1e16 Ohm cold; the inductors
* tie them to vbo at DC, where the refresh leaves them.
{inductors}

.control
set num_threads=1
{body}
.endc
.end
"""


def model_deck(title, source, gain, body, card, vdd, temp):
    return f"""{title}
.include {card}
.option method=gear reltol=1e-7 abstol=1e-15 vntol=1e-10 chgtol=1e-18
.temp {temp}

Vdd vdd 0 {vdd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
{source}
Rin in_src inp 1k
NDUT vdd 0 inp vmid out cuedrive_fit gain={gain}
CL out 0 100p

.control
pre_osdi {OSDI}
set num_threads=1
{body}
.endc
.end
"""


def sine(gain, fsig, vpp):
    return f"Vin in_src 0 dc 1.3 sin(1.3 {vpp / (2 * gain):.9g} {fsig:.9g})"


def thd_body(fsig, points=2000, settle=1, periods=4):
    step = 1 / (fsig * points)
    return (f"tran {step:.9g} {(settle + periods) / fsig:.9g} {settle / fsig:.9g} {step:.9g}\n"
            "linearize v(out)\nwrdata thd.dat v(out)")


# RUNS

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    found = ERRORS.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return output


def run_thd(folder, name, deck):
    simulate(folder, name, deck)
    wave = read_wrdata(folder / "thd.dat")
    (folder / "thd.dat").rename(folder / f"{name}.dat")
    return wave


def harmonics(wave, fsig, periods=4):
    result = thd(wave.signals[0], wave.step, fsig, harmonics=9, periods=periods)
    return result.thd_dbc, result.harmonics_dbc[2], result.harmonics_dbc[3]


def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        raise MeasError(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count)]


# TRANSISTOR RUNS

def loop_runs(folder):
    body = """op
ac dec 40 0.1 1g
set voltage_run = $curplot
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 0.1 1g
set current_run = $curplot
let vx1 = {$voltage_run}.v(fb)
let ix1 = {$voltage_run}.i(vinj)
let vx2 = {$current_run}.v(fb)
let ix2 = {$current_run}.i(vinj)
let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
wrdata loop.dat loop"""
    loops = {}
    for gain in LOOP_GAINS:
        name = f"loop_g{gain}"
        simulate(folder, name, transistor_deck(f"cuedrive loop gain, gain {gain}",
                                               "Vin in_src 0 1.3", gain, body, open_loop=True))
        (folder / "loop.dat").rename(folder / f"{name}.dat")
        loops[gain] = read_ac(folder / f"{name}.dat")
    return loops


STEP_SOURCE = "Vin in_src 0 pwl(0 1.3 3u 1.3 3.01u 0.8 6u 0.8 6.01u 1.8 10u 1.8 10.01u 0.8 14u 0.8)"


def step_run(folder):
    source = STEP_SOURCE
    body = """save v(out) i(vdd)
tran 2n 14u 0 5n
linearize v(out) i(vdd)
wrdata step.dat v(out) i(vdd)"""
    simulate(folder, "step", transistor_deck("cuedrive large step, gain 1", source, 1, body))
    return read_columns(folder / "step.dat", 2)


def sweep_run(folder, name, gain, reach):
    """A slow ramp of the input from vmid - reach to vmid + reach, after a settled start at vmid.

    The ramp is a transient, so that Cb holds its charge as it does at signal frequencies; an
    operating point would tie M10's gate to vbo through the fixture.
    """
    low, high = 1.3 - reach, 1.3 + reach
    source = f"Vin in_src 0 pwl(0 1.3 20u 1.3 {RAMP_START * 1e6:g}u {low:.6g} {RAMP_END * 1e6:g}u {high:.6g})"
    body = f"""save v(inp) v(out) v(vmid) i(vmid)
tran 0.5u {RAMP_END * 1e6:g}u 0 0.5u
linearize v(inp) v(out) v(vmid) i(vmid)
wrdata {name}.dat v(inp) v(out) v(vmid) i(vmid)"""
    simulate(folder, name, transistor_deck(f"cuedrive input ramp, gain {gain}", source, gain, body))
    columns = read_columns(folder / f"{name}.dat", 4)
    ramp = columns[0] >= RAMP_START + 5e-6
    return [column[ramp] for column in columns[1:]]


# FIT

def fit_loop(loops):
    first = polefit(loops[1].frequency, loops[1].signals[0])
    a0 = 10 ** (first.dc_gain_db / 20)
    tau_switch = 1 / (2 * math.pi * first.extra_pole_mhz * 1e6)
    band = (1e4, first.ugf_mhz * 1e6)
    taus = [modelfit.feedback_tau(loops[gain].frequency, loops[gain].signals[0], loops[1].signals[0],
                                  gain, tau_switch, band) for gain in LOOP_GAINS[1:]]
    parameters = {
        "cc": CC,
        "gm1": 2 * math.pi * CC * a0 * first.dominant_hz,
        "a0": a0,
        "fpair": first.pair_mhz * 1e6,
        "zeta": first.zeta,
        "fzero": first.zero_mhz * 1e6,
        "tau_g1": tau_switch,
    }
    parameters.update({f"tau_g{gain}": tau for gain, tau in zip(LOOP_GAINS[1:], taus)})
    figures = {"gbw_mhz": parameters["gm1"] / (2 * math.pi * CC) / 1e6,
               "ugf_mhz": first.ugf_mhz, "dominant_hz": first.dominant_hz,
               "dc_loop_db": first.dc_gain_db, "loop_fit_rms_db": first.rms_db}
    for gain, tau in zip(LOOP_GAINS[1:], taus):
        figures[f"fb_pole_g{gain}_mhz"] = 1e-6 / (2 * math.pi * tau)
    return parameters, figures


def fit_step(columns):
    time_axis, out, supply = columns
    rise, fall = modelfit.slew_rates(time_axis, out, 20e-9)
    iq = -modelfit.window_mean(time_axis, supply, 1e-6, 3e-6)
    parameters = {"islew_rise": CC * rise, "islew_fall": CC * fall, "iq": iq}
    figures = {"slew_v_us": min(rise, fall) / 1e6, "slew_rise_v_us": rise / 1e6,
               "slew_fall_v_us": fall / 1e6, "idd_ua": iq * 1e6}
    return parameters, figures


def fit_ramps(ramps, wide):
    """Static terms from the ramp at each gain inside the range, swing limits from the one beyond it."""
    parameters, figures = {}, {}
    for gain, (inp, out, mid, current) in ramps.items():
        relative = out - mid
        terms = modelfit.static_terms(inp - mid, relative, gain)
        parameters.update({f"c2_g{gain}": terms.quadratic, f"c3_g{gain}": terms.cubic})
        figures[f"static_gain_error_g{gain}_pct"] = 100 * (terms.slope - 1)
        if gain == COMPARED[0]:
            linear = np.abs(relative) <= modelfit.STATIC_SPAN
            ladder = modelfit.conductance(relative[linear], current[linear])
            if ladder <= 0:
                raise MeasError(f"the ladder current does not follow the output (slope {ladder:g} S)")
            parameters.update(vos=terms.offset, rlad=1 / ladder)
            slope, offset = terms.slope, terms.offset

    inp, out, mid, _ = wide
    ideal = mid + 8 * slope * (inp - mid + offset)
    swing = modelfit.swing_fit(ideal, out)
    parameters.update(vlo=swing.low, vhi=swing.high, vknee=swing.knee)
    figures["swing_fit_mv"] = 1e3 * swing.rms
    return parameters, figures


# MODEL

def model_thd(folder, card, vpp, name, gain=COMPARED[0]):
    fsig = COMPARED[1]
    deck = model_deck(f"cuedrive model THD, gain {gain}, {vpp:g} Vpp", sine(gain, fsig, vpp), gain,
                      thd_body(fsig, settle=2), card, os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])
    return harmonics(run_thd(folder, name, deck), fsig)


def model_slew(folder, card):
    body = """tran 2n 14u 0 5n
linearize v(out)
wrdata model_step.dat v(out)"""
    simulate(folder, "model_step", model_deck("cuedrive model large step, gain 1", STEP_SOURCE, 1, body, card,
                                              os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"]))
    time_axis, out = read_columns(folder / "model_step.dat", 1)
    return modelfit.slew_rates(time_axis, out, 20e-9)


def fit_harmonics(folder, parameters, measured):
    """Scale a2 and a3 until the model's HD2 and HD3 meet the transistors' at the fitted amplitudes."""
    card = folder / "model_card.spice"
    target2 = [measured[vpp][1] for vpp in FITTED_VPP]
    target3 = [measured[vpp][2] for vpp in FITTED_VPP]

    # Start from the open-loop terms that the loop gain at each harmonic would divide down
    gain, fsig, _ = COMPARED
    loop = parameters["a0"] / gain
    dominant = parameters["gm1"] / (2 * math.pi * CC * parameters["a0"])
    peak = FITTED_VPP[0] / 2
    for order, key, target in ((2, "a2", target2), (3, "a3", target3)):
        suppression = abs(1 + loop / (1 + 1j * order * fsig / dominant))
        level = 10 ** (target[0] / 20) * suppression
        parameters[key] = level * (2 / peak if order == 2 else 4 / peak**2)

    # Either sign of each term, then scale
    best = None
    for sign2 in (1, -1):
        for sign3 in (1, -1):
            trial = dict(parameters, a2=sign2 * parameters["a2"], a3=sign3 * parameters["a3"])
            for iteration in range(ITERATIONS):
                if iteration:
                    trial["a2"] = modelfit.rescale(trial["a2"], target2, [level[1] for level in levels])
                    trial["a3"] = modelfit.rescale(trial["a3"], target3, [level[2] for level in levels])
                modelfit.write_card(card, "cuedrive_fit", trial)
                levels = [model_thd(folder, card, vpp, f"model_fit_{index}")
                          for index, vpp in enumerate(FITTED_VPP)]
            misses = [abs(target2[index] - level[1]) + abs(target3[index] - level[2])
                      for index, level in enumerate(levels)]
            if best is None or sum(misses) < best[0]:
                best = (sum(misses), dict(trial))
    parameters.update(best[1])
    modelfit.write_card(card, "cuedrive_fit", parameters)
    return card, best[0] / 4


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; run this bench through signoff")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; build it with `make build/model/cuedrive.osdi`")
    folder = Path(os.environ["SIGNOFF_DIR"])
    started = time.monotonic()
    figures = {}

    # TRANSISTORS
    parameters, found = fit_loop(loop_runs(folder))
    figures.update(found)
    ramps = {gain: sweep_run(folder, f"ramp_g{gain}", gain, min(1.0 / gain, 0.5)) for gain in LOOP_GAINS}
    wide = sweep_run(folder, "swing_g8", 8, 0.32)
    for fit in (fit_step(step_run(folder)), fit_ramps(ramps, wide)):
        parameters.update(fit[0])
        figures.update(fit[1])
    gain, fsig, vpp_compared = COMPARED
    measured = {}
    for index, vpp in enumerate(FITTED_VPP + (vpp_compared,)):
        deck = transistor_deck(f"cuedrive THD, {vpp:g} Vpp", sine(gain, fsig, vpp), gain,
                               thd_body(fsig, settle=SETTLE_PERIODS, periods=RECORD_PERIODS))
        measured[vpp] = harmonics(run_thd(folder, f"thd_{index}", deck), fsig, periods=RECORD_PERIODS)

    check_gain, check_vpp = CHECKED
    deck = transistor_deck(f"cuedrive THD, gain {check_gain}, {check_vpp:g} Vpp", sine(check_gain, fsig, check_vpp),
                           check_gain, thd_body(fsig, settle=SETTLE_PERIODS, periods=RECORD_PERIODS))
    checked = harmonics(run_thd(folder, "thd_check", deck), fsig, periods=RECORD_PERIODS)

    # MODEL
    card, miss = fit_harmonics(folder, parameters, measured)
    checked_model = model_thd(folder, card, check_vpp, "model_check", gain=check_gain)
    model = model_thd(folder, card, vpp_compared, "model_compared")
    transistor = measured[vpp_compared]
    rise, fall = model_slew(folder, card)
    figures.update(model_slew_rise_v_us=rise / 1e6, model_slew_fall_v_us=fall / 1e6)

    lines = [f"thd_error_db = {abs(model[0] - transistor[0]):.3f}",
             f"thd_signed_db = {model[0] - transistor[0]:.3f}",
             f"thd_transistor_dbc = {transistor[0]:.3f}",
             f"hd2_transistor_dbc = {transistor[1]:.3f}",
             f"hd3_transistor_dbc = {transistor[2]:.3f}",
             f"thd_model_dbc = {model[0]:.3f}",
             f"hd2_model_dbc = {model[1]:.3f}",
             f"hd3_model_dbc = {model[2]:.3f}",
             f"harmonic_fit_db = {miss:.3f}",
             f"thd_g1_transistor_dbc = {checked[0]:.3f}",
             f"thd_g1_model_dbc = {checked_model[0]:.3f}",
             f"thd_g1_error_db = {checked_model[0] - checked[0]:.3f}"]
    for index, vpp in enumerate(FITTED_VPP):
        lines += [f"hd2_fit{index + 1}_dbc = {measured[vpp][1]:.3f}", f"hd3_fit{index + 1}_dbc = {measured[vpp][2]:.3f}"]
    lines.append(f"hd2_law = {modelfit.amplitude_law(FITTED_VPP, [measured[vpp][1] for vpp in FITTED_VPP]):.3f}")
    lines.append(f"hd3_law = {modelfit.amplitude_law(FITTED_VPP, [measured[vpp][2] for vpp in FITTED_VPP]):.3f}")
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"model_{name} = {value:.6g}" for name, value in parameters.items()]
    lines.append(f"bench_s = {time.monotonic() - started:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
