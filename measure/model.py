import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from measure import irr_post
from measure.sine import fit_sine, time_window
from measure.wrdata import RecordError, environment_value, read_record, report

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "leiden_iq.sv", ROOT / "model" / "leiden_iq_tb.sv"]
A_REF = 0.01  # the model's detector reference amplitude, V
CENTRE_HZ = (1.0e6, 2.0e6)
SWEEP_FIN_HZ = (1.6e6, 2.0e6, 2.4e6)
SWEEP_VIN = (0.02, 0.05, 0.1)
VCTRL_GRID = [round(0.45 + 0.05 * k, 3) for k in range(21)]
LAW_SPAN = 0.15  # V either side of the lock, for the VCR law fit
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# FRONT END
# The network as the top level builds it, with the followers on their 1 uA lines, the 1 pF loads
# of the irr bench, both detectors on one 2 uA line and the error amplifier's input pair on each
# detector output. The same circuit serves the AC sweep and the transients.
FRONT_END = """
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vdd}}
Vrange range 0 {range_v}
Vctrl vctrl 0 {vctrl}
{source}
Rsp sp in_p 10k
Rsn sn in_n 10k
Csp in_p 0 1p
Csn in_n 0 1p
Xnet in_p in_n lp_p lp_n hp_p hp_n vctrl range vdd 0 rccr
Cw_lpp lp_p 0 10f
Cw_lpn lp_n 0 10f
Cw_hpp hp_p 0 10f
Cw_hpn hp_n 0 10f
Ifip ifip 0 1u
Ifin ifin 0 1u
Ifqp ifqp 0 1u
Ifqn ifqn 0 1u
Xfip lp_p i_p ifip vdd 0 follower
Xfin lp_n i_n ifin vdd 0 follower
Xfqp hp_p q_p ifqp vdd 0 follower
Xfqn hp_n q_n ifqn vdd 0 follower
Cip i_p 0 1p
Cin i_n 0 1p
Cqp q_p 0 1p
Cqn q_n 0 1p
Idet vref ibd 2u
Xdi i_p i_n det_i ibd vdd 0 leveldet
Xdq q_p q_n det_q ibd vdd 0 leveldet
Cw_deti det_i 0 10f
Cw_detq det_q 0 10f
Vtail vtail 0 0.95
{loads}
"""
LOAD = ("XL{out}{k} vtail {out} vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 "
        "ad=12.18 as=12.18 pd=84.58 ps=84.58")

AC_DECK = """leiden-iq model fit, network AC against vctrl
.include {header}
.include {netlist}
.option num_threads=1
{front_end}
.control
set numdgt=12
foreach v {grid}
  alter vctrl dc = $v
  ac lin 1 {freq} {freq}
  let na = v(xnet.na_p)-v(xnet.na_n)
  let lp = (v(lp_p)-v(lp_n))/na
  let hp = (v(hp_p)-v(hp_n))/na
  let ii = v(i_p)-v(i_n)
  let qq = v(q_p)-v(q_n)
  let lp_re = real(lp)
  let lp_im = imag(lp)
  let hp_re = real(hp)
  let hp_im = imag(hp)
  let ratio = mag(qq/ii)
  echo "vctrl $v"
  print lp_re lp_im hp_re hp_im ratio
end
.endc
.end
"""

# The amplitude steps by 10% at t_step, on a zero crossing, for the detectors' slope and poles.
TRAN_DECK = """leiden-iq model fit, front end at a fixed vctrl
.include {header}
.include {netlist}
.option num_threads=1 reltol=1e-4 method=gear
.param fin={freq} va={amplitude} t_step=30u
{front_end}
.tran 5n 50u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
let na = v(xnet.na_p)-v(xnet.na_n)
let lp = v(lp_p)-v(lp_n)
let hp = v(hp_p)-v(hp_n)
let ii = v(i_p)-v(i_n)
let qq = v(q_p)-v(q_n)
let deti = v(det_i)
let detq = v(det_q)
linearize na lp hp ii qq deti detq
wrdata front.dat na lp hp ii qq deti detq
.endc
.end
"""
TRAN_SOURCE = """Bsp sp 0 v = va/2*(time < t_step ? 1 : 1.1)*sin(6.283185307179586*fin*time)
Esn sn 0 sp 0 -1"""
AC_SOURCE = """Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180"""
FRONT_COLUMNS = {name: (name,) for name in ("time", "na", "lp", "hp", "ii", "qq", "deti", "detq")}

# ERROR AMPLIFIER
# The loop is closed at DC through the inductor as in the erramp_ac bench, with the inputs at the
# detectors' level and the output at the lock; the open-loop deck reads the preset and the rails.
ERRAMP_LOAD = """XRf out vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=500
XCf vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
{gates}
Cw_out out 0 10f
Cw_vctrl vctrl 0 15f
Xdut inp inn out ib pd hold vdd 0 erramp
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Iib ib 0 1u
"""
GATE = ("XMv{k} 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 "
        "pd=1.58 ps=1.58")
ERRAMP_LOOP_DECK = """leiden-iq model fit, error amplifier in its loop
.include {header}
.include {netlist}
.option num_threads=1
{load}
Vhold hold 0 0
Vcm inp 0 {vcm}
Vshift out fb {shift}
Lbreak fb inn 1e12
Cinject inn ac 1
Vac ac 0 dc 0 ac 1
.control
set numdgt=12
op
let vos = v(inp)-v(inn)
print vos
alter Vshift dc = {shift_high}
op
let vos_high = v(inp)-v(inn)
print vos_high
alter Vshift dc = {shift}
ac dec 20 1m 10meg
set wr_singlescale
set wr_vecnames
let h = -v(out)/v(inn)
let f = v(vctrl)/v(out)
let h_re = real(h)
let h_im = imag(h)
let f_re = real(f)
let f_im = imag(f)
wrdata erramp_ac.txt h_re h_im f_re f_im
.endc
.end
"""
ERRAMP_OPEN_DECK = """leiden-iq model fit, error amplifier preset and rails
.include {header}
.include {netlist}
.option num_threads=1
{load}
Vhold hold 0 {{vdd}}
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
.control
set numdgt=12
op
let preset = v(out)
print preset
alter Vhold dc = 0
alter Vinp dc = {high}
op
let rail_high = v(out)
print rail_high
alter Vinp dc = {low}
op
let rail_low = v(out)
print rail_low
.endc
.end
"""


# SIMULATION

def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"^\s*error\b|\berror:|\berror on line", line, re.I):
            raise RecordError(f"{name}.sp: {line.strip()}")
    return result.stdout


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"cannot read the number {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{text!r} is not finite")
    return value


def figures(text, names):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(number(value))
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"no line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def front_end(range_index, vctrl, source, vdd):
    loads = "\n".join(LOAD.format(out=out, k=k) for out in ("det_i", "det_q") for k in "abcd")
    return FRONT_END.format(range_v=range_index * vdd, vctrl=vctrl, source=source, loads=loads)


# FIRST-ORDER SECTIONS
# A section a/(1 + j w/p) or a (j w/p)/(1 + j w/p), with a real, meets any one complex response
# exactly, so the sections reproduce each branch at the IF where they are read.

def lowpass_section(response, omega):
    x = math.tan(-cmath.phase(response))
    if x <= 0:
        raise RecordError(f"LP response {response:.6g} does not lag")
    return omega / x, abs(response) * math.hypot(1, x)


def highpass_section(response, omega):
    phase = cmath.phase(response)
    if not 0 < phase < math.pi / 2:
        raise RecordError(f"HP response {response:.6g} does not lead by 0 to 90 degrees")
    x = 1 / math.tan(phase)
    return omega / x, abs(response) * math.hypot(1, x) / x


# VCR LAW

def vcr_pole(v, k, vt, theta):
    overdrive = np.maximum(np.asarray(v) - vt, 1e-3)
    return k * overdrive / (1 + theta * overdrive)


def fit_vcr_law(vctrl, poles):
    vctrl = np.asarray(vctrl)
    poles = np.asarray(poles)
    slope = (poles[-1] - poles[0]) / (vctrl[-1] - vctrl[0])
    start = [slope, vctrl[0] - poles[0] / slope, 0.1]
    result = optimize.least_squares(lambda p: vcr_pole(vctrl, *p) / poles - 1, start,
                                    bounds=([0, -1, -0.5], [np.inf, 1.5, 10]))
    if not result.success or np.max(np.abs(result.fun)) > 0.02:
        raise RecordError(f"VCR law misses the AC poles by {100 * np.max(np.abs(result.fun)):.3g} %")
    return result.x


def parse_ac_sweep(text):
    rows = []
    current = None
    for line in text.splitlines():
        match = re.match(r"^vctrl\s+([-+0-9.eE]+)\s*$", line)
        if match:
            current = {"vctrl": number(match.group(1))}
            rows.append(current)
            continue
        match = FIGURE.match(line)
        if match and current is not None:
            current[match.group(1).lower()] = number(match.group(2))
    names = ("lp_re", "lp_im", "hp_re", "hp_im", "ratio")
    if len(rows) != len(VCTRL_GRID) or any(any(n not in row for n in names) for row in rows):
        raise RecordError(f"AC sweep gave {len(rows)} complete rows of {len(VCTRL_GRID)}")
    return rows


def fit_network_ac(rows, omega):
    vctrl = np.array([row["vctrl"] for row in rows])
    ratio = np.array([row["ratio"] for row in rows])
    # Q over I falls as vctrl lowers R
    crossing = np.flatnonzero((ratio[:-1] > 1) & (ratio[1:] <= 1))
    if crossing.size != 1:
        raise RecordError("Q over I does not cross 1 once over the vctrl grid")
    k = crossing[0]
    lock = vctrl[k] + (ratio[k] - 1) / (ratio[k] - ratio[k + 1]) * (vctrl[k + 1] - vctrl[k])
    near = np.abs(vctrl - lock) <= LAW_SPAN
    lp = [lowpass_section(complex(row["lp_re"], row["lp_im"]), omega) for row in rows]
    hp = [highpass_section(complex(row["hp_re"], row["hp_im"]), omega) for row in rows]
    law = {}
    for name, sections in (("lp", lp), ("hp", hp)):
        poles = np.array([pole for pole, _ in sections])[near]
        gains = np.array([gain for _, gain in sections])[near]
        law[name] = fit_vcr_law(vctrl[near], poles)
        law[name + "_gain"] = np.polyfit(vctrl[near], gains, 1)[::-1]
    return lock, law


# TRANSIENT FITS

def fundamental(record, name, start, stop, freq):
    t, v = time_window(record["time"], record[name], start, stop)
    fit = fit_sine(t, v, freq)
    return fit.amplitude * cmath.exp(1j * fit.phase)


def cycle_mean(record, name, start, stop):
    t, v = time_window(record["time"], record[name], start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def front_end_transient(folder, tag, header, netlist, range_index, vctrl, amplitude, vdd):
    freq = CENTRE_HZ[range_index]
    run_folder = folder / tag
    run_folder.mkdir(exist_ok=True)
    deck = TRAN_DECK.format(header=header, netlist=netlist, freq=freq, amplitude=amplitude,
                            front_end=front_end(range_index, vctrl, TRAN_SOURCE, vdd))
    simulate(run_folder, "front", deck)
    record = read_record(run_folder / "front.dat", FRONT_COLUMNS)
    windows = ((20e-6, 30e-6), (40e-6, 50e-6))
    points = []
    for start, stop in windows:
        points.append({name: fundamental(record, name, start, stop, freq)
                       for name in ("na", "lp", "hp", "ii", "qq")}
                      | {name: cycle_mean(record, name, start, stop) for name in ("deti", "detq")})
    return record, points


def detector_poles(record, freq, t_step=30e-6):
    """Two real poles whose response, averaged over each IF cycle, follows the amplitude step.

    The detector's step goes 10 to 12% past its final value (tt, ff_hot), which two real poles
    leave out, so the fit is held to 25% of the step. Only the model's loop dynamics use them.
    """
    period = 1 / freq
    edges = t_step + period * np.arange(0, 21)
    t = record["time"]
    means = {}
    for name in ("deti", "detq"):
        before = cycle_mean(record, name, t_step - 10 * period, t_step)
        after = cycle_mean(record, name, t[-1] - 10 * period, t[-1])
        cycles = [cycle_mean(record, name, a, b) for a, b in zip(edges[:-1], edges[1:])]
        means[name] = (np.array(cycles) - before) / (after - before)
    fine = np.linspace(0, edges[-1] - t_step, 4001)

    def averaged(p):
        a, b = 2 * math.pi * p[0], 2 * math.pi * p[1]
        if abs(a - b) < 1e-3 * a:
            b = a * 1.001
        step = 1 - (b * np.exp(-a * fine) - a * np.exp(-b * fine)) / (b - a)
        return np.array([np.mean(step[(fine >= lo - t_step) & (fine < hi - t_step)])
                         for lo, hi in zip(edges[:-1], edges[1:])])

    def residual(p):
        model = averaged(p)
        return np.concatenate([model - means["deti"], model - means["detq"]])

    result = optimize.least_squares(residual, [4e5, 4.5e5], bounds=([2e4, 2e4], [5e7, 5e7]))
    if not result.success or np.max(np.abs(result.fun)) > 0.25:
        raise RecordError("two poles do not follow the detectors' step response")
    return sorted(result.x)


def fit_detector(amplitudes, outputs):
    """Pedestal, slope and curvature of out = pedestal - d1 u - d2 u^2, u = ln(A / A_REF).

    The law passes exactly through the first three points, the row's amplitude and its 10% step
    and the other amplitude: the loop locks where the two detectors' outputs differ by the error
    amplifier's offset, tens of microvolts, so the law must hold exactly at the row's amplitude.
    """
    u = np.log(np.asarray(amplitudes[:3]) / A_REF)
    matrix = np.column_stack([np.ones_like(u), -u, -u ** 2])
    pedestal, d1, d2 = np.linalg.solve(matrix, np.asarray(outputs[:3]))
    return pedestal, d1, d2


# ERROR AMPLIFIER FIT

def erramp_response(f, a0, fu, fz, fp2):
    s = 2j * math.pi * f
    return (a0 * (1 + s / (2 * math.pi * fz)) / (1 + s * a0 / (2 * math.pi * fu))
            / (1 + s / (2 * math.pi * fp2)))


def fit_erramp(table):
    """DC gain, unity-gain frequency, zero and second pole of the loaded error amplifier.

    The zero may come out negative, in the right half-plane: the magnitude flattens above the
    crossover while the phase keeps falling.
    """
    f, h, filter_response = table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]
    if f[0] > 0.01:
        raise RecordError(f"the AC sweep starts at {f[0]:.3g} Hz, above the dominant pole")
    a0 = abs(h[0])
    use = (f >= 1e3) & (f <= 1e6)

    def residual(p):
        model = erramp_response(f[use], a0, *p)
        return np.concatenate([np.log(np.abs(model) / np.abs(h[use])),
                               np.angle(model / h[use])])

    best = None
    for zero in (-3e5, 3e5):
        result = optimize.least_squares(residual, [7e4, zero, 1e6],
                                        bounds=([1e3, -1e9, 1e4], [1e7, 1e9, 1e9]))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None or np.max(np.abs(best.fun)) > 0.5:
        raise RecordError("an integrator with a zero and a second pole does not follow the "
                          "error amplifier's AC")
    near = int(np.argmin(np.abs(f - 100e3)))
    filter_hz = f[near] / math.tan(-np.angle(filter_response[near]))
    return a0, *best.x, filter_hz


def read_ac_table(path):
    # wrdata with one scale and named columns: frequency h_re h_im f_re f_im
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "h_re", "h_im", "f_re", "f_im"]:
        raise RecordError(f"{Path(path).name} does not start with its column names")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 5:
            raise RecordError(f"{Path(path).name}: cannot read '{line.strip()}'")
        rows.append([number(x) for x in fields])
    if len(rows) < 20:
        raise RecordError(f"{Path(path).name} holds {len(rows)} frequency rows")
    return np.array(rows)


# MODEL RUN

def run_model(folder, params, fin, vin, range_index, wave=None):
    binary = folder / "leiden_iq_tb.vvp"
    if not binary.exists():
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                                + [str(p) for p in MODEL_SOURCES], capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"iverilog failed: {result.stderr.strip()[:300]}")
    command = ["vvp", "-n", str(binary), f"+model_params={params}", f"+fin={fin:.9g}",
               f"+vin={vin:.9g}", f"+range={range_index}"]
    if wave:
        command.append(f"+wave={wave}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise RecordError(f"model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    values = figures(result.stdout, ("irr_db", "gain_error_pct", "phase_error_deg", "vctrl_v"))
    return {name: value[-1] for name, value in values.items()}


# TRANSISTOR IRR

def transistor_irr(folder, header, netlist, fin, vin, range_index):
    run_folder = folder / "irr"
    run_folder.mkdir(exist_ok=True)
    lines = (ROOT / "benches" / "irr.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".param fin={fin:.9g}"] + lines[1:]) + "\n"
    simulate(run_folder, "irr", deck)
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_FIN", "SIGNOFF_VIN")}
    os.environ.update(SIGNOFF_DIR=str(run_folder), SIGNOFF_FIN=f"{fin:.9g}", SIGNOFF_VIN=f"{vin:.9g}")
    try:
        return irr_post.measure()
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


# PARAMETERS

def fit_parameters(folder, header, netlist, vin, vdd):
    params = {}
    notes = {}
    second = 0.1 if vin < 0.06 else 0.02
    level = {}
    for range_index, suffix in ((0, "a"), (1, "b")):
        freq = CENTRE_HZ[range_index]
        omega = 2 * math.pi * freq
        ac = simulate(folder, f"ac_{suffix}", AC_DECK.format(
            header=header, netlist=netlist, grid=" ".join(f"{v:g}" for v in VCTRL_GRID), freq=freq,
            front_end=front_end(range_index, 0.8, AC_SOURCE, vdd)))
        lock, law = fit_network_ac(parse_ac_sweep(ac), omega)
        notes[f"ac_lock_{suffix}"] = lock

        runs = {}
        for amplitude in (vin, second):
            record, points = front_end_transient(folder, f"front_{suffix}_{amplitude:g}", header,
                                                 netlist, range_index, lock, amplitude, vdd)
            runs[amplitude] = (record, points)

        # large-signal terms, relative to the AC law at the lock, against node a amplitude squared
        terms = {}
        for amplitude, (_, points) in runs.items():
            first = points[0]
            lp_pole, lp_gain = lowpass_section(first["lp"] / first["na"], omega)
            hp_pole, hp_gain = highpass_section(first["hp"] / first["na"], omega)
            a2 = abs(first["na"]) ** 2
            terms[amplitude] = (a2, {
                "lp_pole": lp_pole / vcr_pole(lock, *law["lp"]) - 1,
                "hp_pole": hp_pole / vcr_pole(lock, *law["hp"]) - 1,
                "lp_gain": lp_gain / np.polyval(law["lp_gain"][::-1], lock) - 1,
                "hp_gain": hp_gain / np.polyval(law["hp_gain"][::-1], lock) - 1,
            })
        (a2_1, c_1), (a2_2, c_2) = terms[vin], terms[second]
        for name in ("lp_pole", "hp_pole", "lp_gain", "hp_gain"):
            c2 = (c_2[name] - c_1[name]) / (a2_2 - a2_1)
            params[f"{name}_c0_{suffix}"] = c_1[name] - c2 * a2_1
            params[f"{name}_c2_{suffix}"] = c2

        first = runs[vin][1][0]
        params[f"k_in_{suffix}"] = abs(first["na"]) / vin
        params[f"follower_i_{suffix}"] = abs(first["ii"] / first["lp"])
        params[f"follower_q_{suffix}"] = abs(first["qq"] / first["hp"])
        for name in ("lp", "hp"):
            k, vt, theta = law[name]
            params.update({f"{name}_k_{suffix}": k, f"{name}_vt_{suffix}": vt,
                           f"{name}_theta_{suffix}": theta,
                           f"{name}_g0_{suffix}": law[name + "_gain"][0],
                           f"{name}_g1_{suffix}": law[name + "_gain"][1]})

        # detectors: four points each, at both amplitudes and their 10% steps
        detector = {}
        for side, signal, output in (("i", "ii", "deti"), ("q", "qq", "detq")):
            amplitudes = [abs(p[signal]) for _, points in runs.values() for p in points]
            outputs = [p[output] for _, points in runs.values() for p in points]
            detector[side] = fit_detector(amplitudes, outputs)
        params[f"det_pedestal_{suffix}"] = (detector["i"][0] + detector["q"][0]) / 2
        params[f"det_offset_{suffix}"] = detector["q"][0] - detector["i"][0]
        for side in ("i", "q"):
            params[f"det_{side}_d1_{suffix}"] = detector[side][1]
            params[f"det_{side}_d2_{suffix}"] = detector[side][2]
        level[suffix] = (runs[vin][1][0]["deti"] + runs[vin][1][0]["detq"]) / 2
        if suffix == "b":
            poles = detector_poles(runs[vin][0], freq)

    params["det_pole1_hz"], params["det_pole2_hz"] = poles

    # error amplifier at the range B lock and detector level
    lock = notes["ac_lock_b"]
    vcm = level["b"]
    load = ERRAMP_LOAD.format(gates="\n".join(GATE.format(k=k) for k in range(1, 9)))
    loop = simulate(folder, "erramp_loop", ERRAMP_LOOP_DECK.format(
        header=header, netlist=netlist, load=load, vcm=f"{vcm:.9g}", shift=f"{lock - vcm:.9g}",
        shift_high=f"{lock + 0.1 - vcm:.9g}"))
    offsets = figures(loop, ("vos", "vos_high"))
    a0, fu, fz, fp2, filter_hz = fit_erramp(read_ac_table(folder / "erramp_ac.txt"))
    open_loop = simulate(folder, "erramp_open", ERRAMP_OPEN_DECK.format(
        header=header, netlist=netlist, load=load, vcm=f"{vcm:.9g}", high=f"{vcm + 0.02:.9g}",
        low=f"{vcm - 0.02:.9g}"))
    levels = figures(open_loop, ("preset", "rail_high", "rail_low"))
    params.update(ea_a0=a0, ea_fu_hz=fu, ea_fz_hz=fz, ea_fp2_hz=fp2, ea_vos=offsets["vos"][-1], ea_vlock=lock,
                  ea_vmin=levels["rail_low"][-1], ea_vmax=levels["rail_high"][-1],
                  ea_preset=levels["preset"][-1], filter_hz=filter_hz)
    notes["ea_a0_dc"] = 0.1 / (offsets["vos_high"][-1] - offsets["vos"][-1])
    return params, notes


def write_parameters(path, params, corner):
    lines = [f"# model parameters at {corner}, written by the model bench (measure/model.py)"]
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def measure():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not folder.is_dir():
        raise RecordError("SIGNOFF_DIR is not a folder")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    range_index = int(environment_value("SIGNOFF_RANGE"))
    if range_index not in (0, 1):
        raise RecordError(f"SIGNOFF_RANGE = {range_index} is not 0 or 1")
    vin = environment_value("SIGNOFF_VIN")
    vdd = environment_value("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    params, notes = fit_parameters(folder, header, netlist, vin, vdd)
    params_path = folder / "model.params"
    write_parameters(params_path, params, corner)

    fin = CENTRE_HZ[range_index]
    model = run_model(folder, params_path, fin, vin, range_index, wave=folder / "model_wave.txt")
    transistors = transistor_irr(folder, header, netlist, fin, vin, range_index)

    result = {
        "irr_db": model["irr_db"],
        "irr_delta_db": abs(model["irr_db"] - transistors["irr_db"]),
        "transistor_irr_db": transistors["irr_db"],
        "gain_error_pct": model["gain_error_pct"],
        "phase_error_deg": model["phase_error_deg"],
        "transistor_gain_error_pct": transistors["gain_error_pct"],
        "transistor_phase_error_deg": transistors["phase_error_deg"],
        "vctrl_v": model["vctrl_v"],
        "transistor_vctrl_v": transistors["vctrl_v"],
        "detector_slope_mv": 1e3 * params[f"det_i_d1_{'ab'[range_index]}"],
        "detector_offset_uv": 1e6 * params[f"det_offset_{'ab'[range_index]}"],
        "erramp_fu_khz": 1e-3 * params["ea_fu_hz"],
    }
    # range B over frequency and amplitude, from either range's fit
    sweep = [(f, v, run_model(folder, params_path, f, v, 1)["irr_db"])
             for f in SWEEP_FIN_HZ for v in SWEEP_VIN]
    with open(folder / "sweep.csv", "w") as stream:
        stream.write("fin_hz,vin_v,irr_db\n")
        stream.writelines(f"{f:.9g},{v:.9g},{irr:.6g}\n" for f, v, irr in sweep)
    result["irr_sweep_min_db"] = min(irr for _, _, irr in sweep)
    return result


if __name__ == "__main__":
    report("model", measure)
