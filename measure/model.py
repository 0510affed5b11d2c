import cmath
import math
import os
import re
import resource
import subprocess
from pathlib import Path

# one BLAS thread: the bench runs beside others, and idle threads cost CPU time of their own
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from measure import irr_post  # noqa: E402
from measure.sine import fit_sine, time_window  # noqa: E402
from measure.wrdata import (  # noqa: E402
    RecordError,
    environment_value,
    read_parameters,
    read_record,
    report,
)

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "leiden_iq.sv", ROOT / "model" / "leiden_iq_tb.sv"]
IRR_DECK = ROOT / "benches" / "irr.sp"
A_REF = 0.01  # the model's detector reference amplitude, V
CENTRE_HZ = (1.0e6, 2.0e6)
EDGES_HZ = ((0.8e6, 1.2e6), (1.6e6, 2.4e6))
SUFFIX = ("a", "b")
SWEEP_CORNER = "tt"  # the stretch row reads range B at the typical corner alone
SWEEP_FIN_HZ = (1.6e6, 2.0e6, 2.4e6)
SWEEP_VIN = (0.02, 0.05, 0.1)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# NETWORK AC GRIDS
# The row's range at 50 mV steps where the sweep reads the law away from the lock, and at 100 mV
# elsewhere, where the transient scales the law at the lock; the other range at 100 mV. Each law
# is fitted over its points from the span's first figure below the lock to its second above: more
# than 0.15 V below, the VCRs near their threshold at ff_cold.
FINE_GRID = [round(0.45 + 0.05 * k, 3) for k in range(21)]
FINE_SPAN = (0.15, 0.15)
COARSE_GRID = [round(0.45 + 0.1 * k, 3) for k in range(11)]
COARSE_SPAN = (0.15, 0.35)

# FRONT-END RECORD
# The input envelope rises over RAMP_S to the row's amplitude over 1.1, and at STEP_S rises over
# RAMP_S again to the row's amplitude; where the sweep runs, it then moves on to the second
# amplitude. Raised-cosine ramps several IF cycles long reach I and Q alike, where a sudden step
# lands on each at another phase and sets the detectors ringing apart for microseconds. After each
# ramp, three windows in a row extrapolate the network's response, which settles as one
# exponential (node a's DC through Rb), and the detectors are read in the last of them.
RAMP_S = 2e-6
STEP_S = 8e-6
WINDOW_S = 2e-6
SETTLE_S = 0.5e-6    # from the end of a ramp to the first window
BEFORE_S = (STEP_S - WINDOW_S, STEP_S)
SEGMENT_S = RAMP_S + SETTLE_S + 3 * WINDOW_S
SETTLED = 1e-5       # relative drift between windows taken as settled, above trap's noise
MAX_RATIO = 0.9      # largest decay from one window to the next, for the extrapolation

# MAP
MAP_SWEEP = (0.05, 0.9, 0.005)  # vint, V: start, stop, step
MAP_MARGIN = 0.05               # V of vctrl past the lock points and the preset
MAP_POLE_HZ = 30e3              # read the map's phase near the loop's crossover
MAP_TOLERANCE = 0.02            # of the replica current, over the window
ERRAMP_FIT_HZ = 160e3
EXCESS_BAND_HZ = (1.5e6, 5e6)   # 2f of both ranges' edges
EXCESS_TOLERANCE = 0.5          # rad

# FRONT END
# The network as the top level builds it, with the followers on one reference diode at 1 uA, the
# 1 pF loads of the irr bench, both detectors on one 2 uA line and the error amplifier's input pair
# on each detector output. The same circuit serves the AC sweep and the transient.
FRONT_END = """
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vdd}}
Vrange range 0 {range_v}
{control}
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
Xfip lp_p i_p vbf vdd 0 follower
Xfin lp_n i_n vbf vdd 0 follower
Xfqp hp_p q_p vbf vdd 0 follower
Xfqn hp_n q_n vbf vdd 0 follower
XDf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibf vbf 0 1u
Cw_vbf vbf 0 20f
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

# Both ranges in one deck: the row's range on its fine grid, then the other range.
AC_DECK = """leiden-iq model fit, network AC against vctrl
.include {header}
.include {netlist}
.option num_threads=1
{front_end}
.control
set numdgt=12
{sweeps}
.endc
.end
"""
AC_SWEEP = """alter vrange dc = {range_v}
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
  let k_in = mag(na)
  let follower_i = mag(ii/(v(lp_p)-v(lp_n)))
  let follower_q = mag(qq/(v(hp_p)-v(hp_n)))
  echo "range {range_index} vctrl $v"
  print lp_re lp_im hp_re hp_im ratio k_in follower_i follower_q
  destroy
end"""
AC_NAMES = ("lp_re", "lp_im", "hp_re", "hp_im", "ratio", "k_in", "follower_i", "follower_q")
AC_SOURCE = """Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180"""

TRAN_DECK = """leiden-iq model fit, front end with the map holding vctrl at the lock
.include {header}
.include {netlist}
.option num_threads=1 reltol=1e-4 method={method}
.param fin={freq} va={amplitude} vb={second} t_step={t_step} t_second={t_second} t_ramp={t_ramp}
.func envelope(x) {{0.5*(1-cos(3.141592653589793*min(max(x,0),1)))}}
{front_end}
.tran {time_step} {t_stop} 0 {time_step}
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
TRAN_SOURCE = """Bsp sp 0 v = (va/1.1*envelope(time/t_ramp) + (va-va/1.1)*envelope((time-t_step)/t_ramp)
+ + (vb-va)*envelope((time-t_second)/t_ramp))/2*sin(6.283185307179586*fin*time)
Esn sn 0 sp 0 -1"""
FRONT_COLUMNS = {name: (name,) for name in ("time", "na", "lp", "hp", "ii", "qq", "deti", "detq")}

# TUNING MAP
# The map on the network's eight VCR gates and its own supply, whose current is the exponential
# device's and as much again in the replica. The DC sweep gives the law; at the lock, the phase of
# vctrl over vint gives the pole.
BIAS = """Vdd vdd 0 {{vdd}}
Vref vref 0 {{vdd}}
Iref vref ibias 1u
Vpd pd 0 0
Xbias ibias pd vdd 0 vbf ib_err ib_st ib_det ib_pre bias
"""
GATE = ("XMv{k} 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 "
        "pd=1.58 ps=1.58")
GATES = "\n".join(GATE.format(k=k) for k in range(1, 9))
MAP_DECK = """leiden-iq model fit, tuning map
.include {header}
.include {netlist}
.option num_threads=1
{bias}
Vmap vmap 0 {{vdd}}
Vhold hold 0 0
Vint vint 0 0 ac 1
Xmap vint vctrl ib_pre hold pd vmap 0 tunemap
{gates}
Cw_vctrl vctrl 0 15f
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
dc vint {start} {stop} {step}
let vctrl = v(vctrl)
let replica = -1/2*i(vmap)
wrdata map_dc.txt vctrl replica
meas dc vint_lock when v(vctrl)={lock}
print vint_lock
alter vint dc = $&vint_lock
op
let pole_vctrl = v(vctrl)
print pole_vctrl
ac lin 1 {pole_freq} {pole_freq}
let phase = cph(v(vctrl))
print phase
ac dec 10 10k 10meg
set wr_singlescale
set wr_vecnames
let h_re = real(v(vctrl))
let h_im = imag(v(vctrl))
wrdata map_ac.txt h_re h_im
.endc
.end
"""

# ERROR AMPLIFIER
# Biased from the bias block's PTAT line and loaded by the map with the eight VCR gates, as in the
# erramp_ac bench. The loop is closed at DC through the inductor, with the inputs at the detectors'
# level and vint at the lock; the open-loop deck reads the preset and the rails.
ERRAMP_LOAD = """{bias}
Xmap out vctrl ib_pre hold pd vdd 0 tunemap
{gates}
Cw_out out 0 10f
Cw_vctrl vctrl 0 15f
Xdut inp inn out ib_err ib_st pd hold vdd 0 erramp
"""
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
ac dec 10 1m 10meg
set wr_singlescale
set wr_vecnames
let h = -v(out)/v(inn)
let h_re = real(h)
let h_im = imag(h)
wrdata erramp_ac.txt h_re h_im
.endc
.end
"""
ERRAMP_OPEN_DECK = """leiden-iq model fit, error amplifier and map preset and rails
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
let preset_vctrl = v(vctrl)
print preset preset_vctrl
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


# In the transient the map holds vctrl from a fixed vint, as in the top level. An ideal source on
# vctrl would short the signal that the VCR gates couple onto it, which moves R at the IF and the
# detectors' difference by about 20 uV (tt, range B).
AC_CONTROL = "Vctrl vctrl 0 0.8"
MAP_CONTROL = """Vint vint 0 {vint}
Vpd pd 0 0
Vhold hold 0 0
Vpre ibp 0 0
Xmap vint vctrl ibp hold pd vdd 0 tunemap
Cw_vctrl vctrl 0 15f"""


def front_end(range_index, control, source, vdd):
    loads = "\n".join(LOAD.format(out=out, k=k) for out in ("det_i", "det_q") for k in "abcd")
    return FRONT_END.format(range_v=range_index * vdd, control=control, source=source, loads=loads)


SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9}


SPICE_TOKEN = re.compile(r"(?i)(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])")
EXPRESSION_NAMES = re.compile(r"[A-Za-z_]\w*")


def spice_expression(expression, params):
    """Value of a numparam expression of numbers, min, max, comparisons, one ?: and plain .params."""
    if "?" in expression:
        condition, rest = expression.split("?", 1)
        if ":" not in rest:
            raise RecordError(f"cannot read the expression {expression!r}")
        chosen, other = rest.split(":", 1)
        taken = spice_expression(condition, params)
        return spice_expression(chosen if taken else other, params)
    expression = SPICE_TOKEN.sub(
        lambda m: repr(float(m.group(1)) * SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)),
        expression)
    for name in set(EXPRESSION_NAMES.findall(expression)) - {"min", "max", "e"}:
        if name.lower() not in params:
            raise RecordError(f"no plain .param gives {name}")
        expression = re.sub(rf"\b{name}\b", repr(spice_value(params[name.lower()], params)),
                            expression)
    if not re.fullmatch(r"[0-9eE.+\-*/(), minax<>=]*", expression):
        raise RecordError(f"cannot read the expression {expression!r}")
    try:
        return float(eval(expression, {"__builtins__": {}, "min": min, "max": max}))
    except (SyntaxError, TypeError, ZeroDivisionError, NameError) as error:
        raise RecordError(f"cannot read the expression {expression!r}: {error}") from None


def spice_value(text, params):
    """A number with an optional scale, or a braced numparam expression."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return spice_expression(text[1:-1], params)
    match = SPICE_NUMBER.match(text)
    if not match:
        raise RecordError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def irr_time_step(text, fin):
    """The largest time step of the irr deck's .tran line at the IF fin, and its integration
    method, for the fit's own transient.

    The fit repeats the transistor bench's step and method, because the integration error moves
    the network's quadrature by a fraction of the error the fit is after.
    """
    # the bench's transistor run is the nominal one, with the kit's mismatch switch off
    params = {"fin": f"{fin!r}", "mc_mm_switch": "0"}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                params[name.lower()] = value
    lines = [line.split() for line in text.splitlines()
             if re.match(r"(?i)^\s*\.?tran\s", line)]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise RecordError("the irr deck has no single tran line to take the time step from")
    fields = lines[0]
    token = fields[4] if len(fields) > 4 else fields[1]
    if token.startswith("$&"):
        token = "{" + token[2:] + "}"
    step = spice_value(token, params)
    if not 0 < step <= 50e-9:
        raise RecordError(f"the irr deck's time step {step:.3g} s is out of range")
    methods = re.findall(r"(?im)^\.option\b.*\bmethod\s*=\s*(\w+)", text)
    if len(methods) > 1 or (methods and methods[0].lower() not in ("gear", "trap")):
        raise RecordError("the irr deck names no single method of integration")
    return step, (methods[0].lower() if methods else "trap")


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


def parse_ac_sweep(text, range_index, grid):
    rows = []
    current = None
    for line in text.splitlines():
        match = re.match(r"^range\s+(\d)\s+vctrl\s+([-+0-9.eE]+)\s*$", line)
        if match:
            current = None
            if int(match.group(1)) == range_index:
                current = {"vctrl": number(match.group(2))}
                rows.append(current)
            continue
        match = FIGURE.match(line)
        if match and current is not None:
            current[match.group(1).lower()] = number(match.group(2))
    if len(rows) != len(grid) or any(any(n not in row for n in AC_NAMES) for row in rows):
        raise RecordError(f"AC sweep of range {range_index} gave {len(rows)} complete rows "
                          f"of {len(grid)}")
    return rows


def fit_network_ac(rows, omega, span):
    vctrl = np.array([row["vctrl"] for row in rows])
    ratio = np.array([row["ratio"] for row in rows])
    # Q over I falls as vctrl lowers R
    crossing = np.flatnonzero((ratio[:-1] > 1) & (ratio[1:] <= 1))
    if crossing.size != 1 or np.any(np.diff(ratio) >= 0):
        raise RecordError("Q over I does not fall through 1 once over the vctrl grid")
    # ln(ratio) through the four nearest points, a cubic in vctrl
    k = int(np.clip(crossing[0] - 1, 0, len(rows) - 4))
    cubic = np.polynomial.Polynomial.fit(vctrl[k:k + 4], np.log(ratio[k:k + 4]), 3)
    roots = [r.real for r in cubic.roots()
             if abs(r.imag) < 1e-9 and vctrl[crossing[0]] <= r.real <= vctrl[crossing[0] + 1]]
    if len(roots) != 1:
        raise RecordError("Q over I does not cross 1 once between its grid points")
    lock = roots[0]
    near = (vctrl >= lock - span[0]) & (vctrl <= lock + span[1])
    if np.count_nonzero(near) < 5:
        raise RecordError(f"{np.count_nonzero(near)} grid points from {span[0]} V below the lock "
                          f"to {span[1]} V above")
    lp = [lowpass_section(complex(row["lp_re"], row["lp_im"]), omega) for row in rows]
    hp = [highpass_section(complex(row["hp_re"], row["hp_im"]), omega) for row in rows]
    law = {}
    for name, sections in (("lp", lp), ("hp", hp)):
        poles = np.array([pole for pole, _ in sections])[near]
        gains = np.array([gain for _, gain in sections])[near]
        law[name] = fit_vcr_law(vctrl[near], poles)
        law[name + "_gain"] = np.polyfit(vctrl[near], gains, 1)[::-1]
    for name in ("k_in", "follower_i", "follower_q"):
        law[name] = float(np.interp(lock, vctrl, [row[name] for row in rows]))
    return lock, law


def lock_at(law, freq_ratio, low, high):
    """vctrl at which the LP pole reaches freq_ratio times its value at the centre lock."""
    target = freq_ratio * vcr_pole(law["lock"], *law["lp"])
    return optimize.brentq(lambda v: vcr_pole(v, *law["lp"]) - target, low, high)


# TRANSIENT FITS

def fundamental(record, name, start, stop, freq):
    """The phasor at freq over whole cycles, referred to t = 0.

    The fit carries a ramp beside the offset: node a's DC still drifts in the windows, and a ramp
    left out leaks into the sine by a few parts in 10^4, with a sign that follows the window's
    phase.
    """
    t, v = time_window(record["time"], record[name], start, stop)
    fit_sine(t, v, freq)  # checks the record and the window
    weights = np.empty_like(t)
    steps = np.diff(t)
    weights[0], weights[-1] = steps[0] / 2, steps[-1] / 2
    weights[1:-1] = (steps[:-1] + steps[1:]) / 2
    phase = 2 * math.pi * freq * t
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t), t - t.mean()])
    root = np.sqrt(weights)
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return complex(sine, cosine)


def cycle_mean(record, name, start, stop):
    t, v = time_window(record["time"], record[name], start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def settled_response(first, second, third):
    """Limit of responses that settle as one exponential, from three equal windows in a row.

    Aitken's extrapolation, with one decay ratio shared by every response.
    """
    first, second, third = (np.asarray(x, dtype=complex) for x in (first, second, third))
    d1 = second - first
    d2 = third - second
    if np.max(np.abs(d2)) <= SETTLED * np.max(np.abs(third)):
        return third
    ratio = float(np.real(np.vdot(d1, d2)) / np.real(np.vdot(d1, d1)))
    if not 0 < ratio < MAX_RATIO:
        raise RecordError(f"the front end's response does not settle as one exponential "
                          f"(window to window ratio {ratio:.3g})")
    return third + d2 * ratio / (1 - ratio)


def responses(record, start, freq):
    """na, lp/na, hp/na, ii/lp and qq/hp, settled, from three windows from start."""
    values = []
    for k in range(3):
        window = (start + k * WINDOW_S, start + (k + 1) * WINDOW_S)
        na, lp, hp, ii, qq = (fundamental(record, name, *window, freq)
                              for name in ("na", "lp", "hp", "ii", "qq"))
        values.append([na, lp / na, hp / na, ii / lp, qq / hp])
    return dict(zip(("na", "lp", "hp", "follower_i", "follower_q"), settled_response(*values)))


def detector_point(record, window, freq):
    return {side: (abs(fundamental(record, signal, *window, freq)), cycle_mean(record, output, *window))
            for side, signal, output in (("i", "ii", "deti"), ("q", "qq", "detq"))}


def front_end_transient(folder, header, netlist, range_index, vint, vin, second, vdd, time_step,
                        method):
    freq = CENTRE_HZ[range_index]
    t_second = STEP_S + SEGMENT_S
    t_stop = t_second + (SEGMENT_S if second else 0)
    deck = TRAN_DECK.format(header=header, netlist=netlist, freq=freq, amplitude=vin,
                            second=second or vin, t_step=STEP_S, t_second=t_second,
                            t_ramp=RAMP_S, t_stop=t_stop, time_step=time_step, method=method,
                            front_end=front_end(range_index, MAP_CONTROL.format(vint=vint),
                                                TRAN_SOURCE, vdd))
    simulate(folder, "front", deck)
    record = read_record(folder / "front.dat", FRONT_COLUMNS)
    if record["time"][-1] < t_stop * (1 - 1e-6):
        raise RecordError(f"front.dat ends at {1e6 * record['time'][-1]:.4g} us")
    last = (t_second - WINDOW_S, t_second)
    fit = {
        "before": detector_point(record, BEFORE_S, freq),
        "row": detector_point(record, last, freq),
        "row_response": responses(record, STEP_S + RAMP_S + SETTLE_S, freq),
        "pole": detector_pole(record, freq, STEP_S, last[0], BEFORE_S, last),
    }
    if second:
        fit["second"] = detector_point(record, (t_stop - WINDOW_S, t_stop), freq)
        fit["second_response"] = responses(record, t_second + RAMP_S + SETTLE_S, freq)
    return fit


def ramp_response(pole_hz, t):
    """A double real pole's response to the raised-cosine ramp from 0 to 1, starting at t = 0."""
    a = 2 * math.pi * pole_hz
    x = np.clip(t / RAMP_S, 0, 1)
    ramp = 0.5 * (1 - np.cos(math.pi * x))
    step = t[1] - t[0]
    decay = math.exp(-a * step)
    first = np.empty_like(t)
    second = np.empty_like(t)
    first[0] = second[0] = 0.0
    for k in range(1, len(t)):
        first[k] = decay * first[k - 1] + (1 - decay) * ramp[k]
        second[k] = decay * second[k - 1] + (1 - decay) * first[k]
    return second


def detector_pole(record, freq, t_step, t_end, before, after):
    """The double real pole whose response to the amplitude ramp, averaged over each half IF
    cycle, follows the detectors' outputs.

    The ramp is slower than the detectors, so it fixes their delay, the sum of their time
    constants, better than the two poles apart; both are taken equal. The detector's step goes
    10 to 12% past its final value (tt, ff_hot), which real poles leave out, so the fit is held to
    25% of the step. Only the model's loop dynamics use the pole.
    """
    half = 0.5 / freq
    count = int(math.floor((t_end - t_step) / half * (1 + 1e-9)))
    edges = t_step + half * np.arange(count + 1)
    means = []
    for name in ("deti", "detq"):
        start, stop = (cycle_mean(record, name, *window) for window in (before, after))
        cycles = [cycle_mean(record, name, a, b) for a, b in zip(edges[:-1], edges[1:])]
        means.append((np.array(cycles) - start) / (stop - start))
    fine = np.linspace(0, edges[-1] - t_step, 2001)
    bins = [(fine >= lo - t_step) & (fine < hi - t_step) for lo, hi in zip(edges[:-1], edges[1:])]

    def residual(p):
        response = ramp_response(p[0], fine)
        model = np.array([np.mean(response[b]) for b in bins])
        return np.concatenate([model - m for m in means])

    result = optimize.least_squares(residual, [3e5], bounds=([2e4], [5e7]))
    if not result.success or np.max(np.abs(result.fun)) > 0.25:
        raise RecordError("a double pole does not follow the detectors' response to the ramp")
    return float(result.x[0])


def fit_detector(amplitudes, outputs):
    """Pedestal, slope and curvature of out = pedestal - d1 u - d2 u^2, u = ln(A / A_REF).

    The law passes exactly through every point given, two or three: the row's amplitude, the
    amplitude 10% below it and, where the sweep needs it, the other end of the amplitude range. The
    loop locks where the two detectors' outputs differ by the error amplifier's offset, tens of
    microvolts, so the law must hold exactly at the row's amplitude. Two points leave d2 at zero.
    """
    u = np.log(np.asarray(amplitudes) / A_REF)
    outputs = np.asarray(outputs)
    if len(u) == 2:
        d1 = -(outputs[1] - outputs[0]) / (u[1] - u[0])
        return outputs[0] + d1 * u[0], d1, 0.0
    if len(u) != 3:
        raise RecordError(f"the detector law takes two or three points, not {len(u)}")
    matrix = np.column_stack([np.ones_like(u), -u, -u ** 2])
    pedestal, d1, d2 = np.linalg.solve(matrix, outputs)
    return pedestal, d1, d2


# TUNING MAP FIT

def replica_current(vint, i0, n_ut):
    return i0 * np.exp(np.asarray(vint) / n_ut)


def replica_vctrl(current, ispec, vt, nr_ut):
    """The inverse of the replica's EKV law, Is ln^2(1 + exp((vctrl - Vt) / (2 nr Ut)))."""
    return vt + 2 * nr_ut * np.log(np.expm1(np.sqrt(np.asarray(current) / ispec)))


def replica_gm(current, ispec, nr_ut):
    root = np.sqrt(np.asarray(current) / ispec)
    return np.sqrt(np.asarray(current) * ispec) * -np.expm1(-root) / nr_ut


def fit_map_law(vint, vctrl, current):
    """I0 and n Ut of the exponential device, Is, Vt and nr Ut of the replica, from a DC sweep.

    ln I_r is a line in vint. sqrt(I_r) is a line in vctrl in strong inversion, which gives the
    start of the EKV fit. Each law must hold the replica current within MAP_TOLERANCE over the
    points given, which must rise together. A square law missed by 5% at ff_cold, where the low
    end of the window nears moderate inversion.
    """
    vint, vctrl, current = (np.asarray(x, dtype=float) for x in (vint, vctrl, current))
    if len(vint) < 5:
        raise RecordError(f"the map's window holds {len(vint)} points of the sweep")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current))):
        raise RecordError("the map's sweep holds a non-finite value")
    if np.any(current <= 0) or np.any(np.diff(vint) <= 0) or np.any(np.diff(vctrl) <= 0) \
            or np.any(np.diff(current) <= 0):
        raise RecordError("vctrl and the replica current do not rise with vint across the window")
    slope, intercept = np.polyfit(vint, np.log(current), 1)
    n_ut = 1 / slope
    i0 = math.exp(intercept)

    # sqrt(I_r) = 2 nr Ut a ln(1 + exp(x)), whose slope a in strong inversion leaves nr Ut free
    root_slope, root_intercept = np.polyfit(vctrl, np.sqrt(current), 1)
    start = [root_slope, -root_intercept / root_slope, 0.04]

    def residual(p):
        slope_a, vt, nr_ut = p
        return (2 * nr_ut * slope_a * np.logaddexp(0, (vctrl - vt) / (2 * nr_ut))
                / np.sqrt(current) - 1)

    result = optimize.least_squares(residual, start, x_scale=[root_slope, 0.1, 0.01],
                                    bounds=([0, -1, 0.005], [np.inf, 2, 0.2]), max_nfev=2000)
    slope_a, vt, nr_ut = result.x
    ispec = (2 * nr_ut * slope_a) ** 2
    exponential = np.max(np.abs(replica_current(vint, i0, n_ut) / current - 1))
    ekv = np.max(np.abs((1 + result.fun) ** 2 - 1))
    if not (n_ut > 0 and result.success) or max(exponential, ekv) > MAP_TOLERANCE:
        raise RecordError(f"the map's law misses its sweep by {100 * exponential:.3g} % "
                          f"(exponential) and {100 * ekv:.3g} % (replica) of the current")
    return {"map_i0": i0, "map_n_ut": n_ut, "map_ispec": ispec, "map_vt": vt, "map_nr_ut": nr_ut}


def read_map_sweep(path):
    lines = Path(path).read_text().splitlines()
    if not lines or [name.lower() for name in lines[0].split()] != ["v-sweep", "vctrl", "replica"]:
        raise RecordError(f"{Path(path).name} does not start with its column names")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"{Path(path).name}: cannot read '{line.strip()}'")
        rows.append([number(x) for x in fields])
    if len(rows) < 10:
        raise RecordError(f"{Path(path).name} holds {len(rows)} rows")
    return np.array(rows)


def map_window(sweep, low, high):
    """The rows of the sweep whose vctrl lies between low and high, and their vint span."""
    vint, vctrl = sweep[:, 0], sweep[:, 1]
    if np.any(np.diff(vctrl) <= 0):
        raise RecordError("vctrl does not rise with vint over the map's sweep")
    if not vctrl[0] < low < high < vctrl[-1]:
        raise RecordError(f"the map's sweep spans vctrl {vctrl[0]:.3g} to {vctrl[-1]:.3g} V, "
                          f"not the window {low:.3g} to {high:.3g} V")
    inside = (vctrl >= low) & (vctrl <= high)
    return sweep[inside], float(np.interp(low, vctrl, vint)), float(np.interp(high, vctrl, vint))


# ERROR AMPLIFIER FIT

def erramp_response(f, a0, fu, fz, fp2):
    s = 2j * math.pi * f
    return (a0 * (1 + s / (2 * math.pi * fz)) / (1 + s * a0 / (2 * math.pi * fu))
            / (1 + s / (2 * math.pi * fp2)))


def fit_erramp(table):
    """DC gain, unity-gain frequency, zero and second pole of the loaded error amplifier.

    The zero may come out negative, in the right half-plane: the magnitude flattens above the
    crossover while the phase keeps falling. The fit ends at ERRAMP_FIT_HZ, past the strongest
    loop's crossover, because above it the phase falls faster than one zero and one pole follow.
    """
    f, h = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if f[0] > 0.01:
        raise RecordError(f"the AC sweep starts at {f[0]:.3g} Hz, above the dominant pole")
    a0 = abs(h[0])
    use = (f >= 1e3) & (f <= ERRAMP_FIT_HZ)
    if np.count_nonzero(use) < 10:
        raise RecordError(f"the AC sweep holds {np.count_nonzero(use)} points in the fit's span")

    def residual(p):
        model = erramp_response(f[use], a0, *p)
        return np.concatenate([np.log(np.abs(model) / np.abs(h[use])),
                               np.angle(model / h[use])])

    best = None
    for zero in (-3e5, 3e5):
        result = optimize.least_squares(residual, [3e4, zero, 1e6],
                                        bounds=([1e3, -1e9, 1e4], [1e7, 1e9, 1e8]))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None or np.max(np.abs(best.fun)) > 0.5:
        raise RecordError("an integrator with a zero and a second pole does not follow the "
                          "error amplifier's AC")
    return (a0, *best.x)


def read_ac_table(path):
    # wrdata with one scale and named columns: frequency h_re h_im
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "h_re", "h_im"]:
        raise RecordError(f"{Path(path).name} does not start with its column names")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"{Path(path).name}: cannot read '{line.strip()}'")
        rows.append([number(x) for x in fields])
    if len(rows) < 20:
        raise RecordError(f"{Path(path).name} holds {len(rows)} frequency rows")
    return np.array(rows)


def allpass_response(f, fa):
    s = 2j * math.pi * np.asarray(f)
    return (1 - s / (2 * math.pi * fa)) / (1 + s / (2 * math.pi * fa))


def fit_excess_phase(erramp_table, map_table, fit, map_pole_hz):
    """Corner of two all-pass sections that give the path from the detectors to vctrl its phase
    at 2f.

    Above the fit's band the error amplifier's phase keeps falling, to -324 degrees at 2 MHz
    (tt), and the map's mirror node adds 32 degrees there to its one pole. The detectors' 2f
    ripple reaches vctrl through both, and its phase there sets the error it leaves on I and Q, so
    the sections take both up over EXCESS_BAND_HZ. They add about 3 degrees of lag at 25 kHz.
    """
    f, h = erramp_table[:, 0], erramp_table[:, 1] + 1j * erramp_table[:, 2]
    fm, m = map_table[:, 0], map_table[:, 1] + 1j * map_table[:, 2]
    use = (f >= EXCESS_BAND_HZ[0]) & (f <= EXCESS_BAND_HZ[1])
    if np.count_nonzero(use) < 4 or fm[0] > 0.1 * map_pole_hz or fm[-1] < EXCESS_BAND_HZ[1]:
        raise RecordError("the AC sweeps do not span the 2f band and the map's pole")
    dc = m[0] * (1 + 1j * fm[0] / map_pole_hz)
    excess = np.interp(np.log(f[use]), np.log(fm), np.unwrap(np.angle(m / dc * (1 + 1j * fm / map_pole_hz))))
    target = np.angle(h[use]) + excess
    base = np.angle(erramp_response(f[use], *fit))

    def residual(p):
        phase = base + 2 * np.angle(allpass_response(f[use], 10 ** p[0]))
        return np.angle(np.exp(1j * (phase - target)))

    best = min((optimize.least_squares(residual, [start], bounds=([4], [9]))
                for start in (5.5, 6, 6.5, 7)), key=lambda r: r.cost)
    if not best.success or np.max(np.abs(best.fun)) > EXCESS_TOLERANCE:
        raise RecordError(f"two all-pass sections miss the phase at 2f by "
                          f"{np.degrees(np.max(np.abs(best.fun))):.3g} degrees")
    return float(10 ** best.x[0])


# MODEL RUN

def run_model(folder, params, fin, vin, range_index, times, wave=None):
    binary = folder / "leiden_iq_tb.vvp"
    if not binary.exists():
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                                + [str(p) for p in MODEL_SOURCES], capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"iverilog failed: {result.stderr.strip()[:300]}")
    command = ["vvp", "-n", str(binary), f"+model_params={params}", f"+fin={fin:.9g}",
               f"+vin={vin:.9g}", f"+range={range_index}"]
    command += [f"+{name}={value:.9g}" for name, value in times.items()]
    if wave:
        command.append(f"+wave={wave}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise RecordError(f"model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    values = figures(result.stdout, ("irr_db", "gain_error_pct", "phase_error_deg", "vctrl_v"))
    return {name: value[-1] for name, value in values.items()}


# TRANSISTOR IRR

def transistor_irr(folder, header, netlist, fin, vin, range_index):
    """The irr bench at the row's point, its figures, and its record's times."""
    run_folder = folder / "irr"
    run_folder.mkdir(exist_ok=True)
    lines = IRR_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".param fin={fin:.9g}"] + lines[1:]) + "\n"
    simulate(run_folder, "irr", deck)
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_FIN", "SIGNOFF_VIN")}
    os.environ.update(SIGNOFF_DIR=str(run_folder), SIGNOFF_FIN=f"{fin:.9g}", SIGNOFF_VIN=f"{vin:.9g}")
    try:
        result = irr_post.measure()
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    times = read_parameters(run_folder / "irr.par", ("t_pd", "t_hold", "t_stop"))
    return result, {name: times[name] for name in ("t_pd", "t_hold", "t_stop")}


# PARAMETERS

def fit_parameters(folder, header, netlist, range_index, vin, vdd, sweep):
    """The model's parameters at the corner, and the notes that the bench prints.

    The row's range is fitted in full. The other range takes its sections, input factor and
    followers from the AC law alone and the row's detector law, so that every run writes a whole
    parameter set; make model-params takes each range from its own run.
    """
    params = {}
    notes = {}
    suffix = SUFFIX[range_index]
    other = 1 - range_index
    time_step, method = irr_time_step(IRR_DECK.read_text(), CENTRE_HZ[range_index])
    notes["fit_time_step_ns"] = 1e9 * time_step

    # NETWORK AC
    row_grid = (FINE_GRID, FINE_SPAN) if sweep else (COARSE_GRID, COARSE_SPAN)
    sweeps = [(range_index, *row_grid), (other, COARSE_GRID, COARSE_SPAN)]
    text = simulate(folder, "ac", AC_DECK.format(
        header=header, netlist=netlist, front_end=front_end(range_index, AC_CONTROL, AC_SOURCE, vdd),
        sweeps="\n".join(AC_SWEEP.format(range_v=index * vdd, range_index=index,
                                         grid=" ".join(f"{v:g}" for v in grid),
                                         freq=CENTRE_HZ[index]) for index, grid, _ in sweeps)))
    laws = {}
    for index, grid, span in sweeps:
        lock, law = fit_network_ac(parse_ac_sweep(text, index, grid), 2 * math.pi * CENTRE_HZ[index],
                                   span)
        law["lock"] = lock
        laws[index] = law
        notes[f"ac_lock_{SUFFIX[index]}_v"] = lock
    lock = laws[range_index]["lock"]

    # TUNING MAP AT THE LOCK
    pole_text = simulate(folder, "map", MAP_DECK.format(
        header=header, netlist=netlist, bias=BIAS, gates=GATES, start=MAP_SWEEP[0],
        stop=MAP_SWEEP[1], step=MAP_SWEEP[2], lock=f"{lock:.9g}", pole_freq=MAP_POLE_HZ))
    pole = figures(pole_text, ("vint_lock", "pole_vctrl", "phase"))
    vint_lock = pole["vint_lock"][-1]
    if abs(pole["pole_vctrl"][-1] - lock) > 1e-3:
        raise RecordError(f"the map sits at vctrl {pole['pole_vctrl'][-1]:.4g} V for the pole, "
                          f"not at the lock {lock:.4g} V")

    # FRONT-END TRANSIENT
    second = (0.1 if vin < 0.06 else 0.02) if sweep else None
    transient = front_end_transient(folder, header, netlist, range_index, vint_lock, vin, second,
                                    vdd, time_step, method)
    omega = 2 * math.pi * CENTRE_HZ[range_index]
    law = laws[range_index]
    amplitudes = [vin] + ([second] if second else [])
    terms = {}
    for amplitude, response in zip(amplitudes, [transient["row_response"]]
                                   + ([transient["second_response"]] if second else [])):
        lp_pole, lp_gain = lowpass_section(response["lp"], omega)
        hp_pole, hp_gain = highpass_section(response["hp"], omega)
        terms[amplitude] = (abs(response["na"]) ** 2, {
            "lp_pole": lp_pole / vcr_pole(lock, *law["lp"]) - 1,
            "hp_pole": hp_pole / vcr_pole(lock, *law["hp"]) - 1,
            "lp_gain": lp_gain / np.polyval(law["lp_gain"][::-1], lock) - 1,
            "hp_gain": hp_gain / np.polyval(law["hp_gain"][::-1], lock) - 1,
        })
    # large-signal terms, relative to the AC law at the lock, against node a amplitude squared
    a2_1, c_1 = terms[vin]
    for name in ("lp_pole", "hp_pole", "lp_gain", "hp_gain"):
        c2 = 0.0
        if second:
            a2_2, c_2 = terms[second]
            c2 = (c_2[name] - c_1[name]) / (a2_2 - a2_1)
        params[f"{name}_c0_{suffix}"] = c_1[name] - c2 * a2_1
        params[f"{name}_c2_{suffix}"] = c2
        params[f"{name}_c0_{SUFFIX[other]}"] = 0.0
        params[f"{name}_c2_{SUFFIX[other]}"] = 0.0

    row = transient["row_response"]
    params[f"k_in_{suffix}"] = abs(row["na"]) / vin
    params[f"follower_i_{suffix}"] = abs(row["follower_i"])
    params[f"follower_q_{suffix}"] = abs(row["follower_q"])
    params[f"k_in_{SUFFIX[other]}"] = laws[other]["k_in"]
    params[f"follower_i_{SUFFIX[other]}"] = laws[other]["follower_i"]
    params[f"follower_q_{SUFFIX[other]}"] = laws[other]["follower_q"]
    for index in (range_index, other):
        for name in ("lp", "hp"):
            k, vt, theta = laws[index][name]
            params.update({f"{name}_k_{SUFFIX[index]}": k, f"{name}_vt_{SUFFIX[index]}": vt,
                           f"{name}_theta_{SUFFIX[index]}": theta,
                           f"{name}_g0_{SUFFIX[index]}": laws[index][name + "_gain"][0],
                           f"{name}_g1_{SUFFIX[index]}": laws[index][name + "_gain"][1]})

    # DETECTORS
    points = ["row", "before"] + (["second"] if second else [])
    detector = {side: fit_detector([transient[p][side][0] for p in points],
                                   [transient[p][side][1] for p in points]) for side in ("i", "q")}
    for name in (suffix, SUFFIX[other]):
        params[f"det_pedestal_{name}"] = (detector["i"][0] + detector["q"][0]) / 2
        params[f"det_offset_{name}"] = detector["q"][0] - detector["i"][0]
        for side in ("i", "q"):
            params[f"det_{side}_d1_{name}"] = detector[side][1]
            params[f"det_{side}_d2_{name}"] = detector[side][2]
    params["det_pole1_hz"] = params["det_pole2_hz"] = transient["pole"]
    vcm = (transient["row"]["i"][1] + transient["row"]["q"][1]) / 2

    # ERROR AMPLIFIER PRESET AND RAILS
    load = ERRAMP_LOAD.format(bias=BIAS, gates=GATES)
    open_loop = simulate(folder, "erramp_open", ERRAMP_OPEN_DECK.format(
        header=header, netlist=netlist, load=load, vcm=f"{vcm:.9g}", high=f"{vcm + 0.02:.9g}",
        low=f"{vcm - 0.02:.9g}"))
    levels = figures(open_loop, ("preset", "preset_vctrl", "rail_high", "rail_low"))
    preset_vctrl = levels["preset_vctrl"][-1]

    # TUNING MAP LAW
    # the window spans the lock points at both ranges' edges and the preset
    corners = [lock_at(laws[index], edge / CENTRE_HZ[index], 0.05, 1.75)
               for index in (0, 1) for edge in EDGES_HZ[index]] + [preset_vctrl]
    low, high = min(corners) - MAP_MARGIN, max(corners) + MAP_MARGIN
    sweep_rows = read_map_sweep(folder / "map_dc.txt")
    inside, vint_low, vint_high = map_window(sweep_rows, low, high)
    params.update(fit_map_law(*inside.T))
    current = replica_current(vint_lock, params["map_i0"], params["map_n_ut"])
    gm = float(replica_gm(current, params["map_ispec"], params["map_nr_ut"]))
    pole_hz = MAP_POLE_HZ / math.tan(-pole["phase"][-1])
    params["map_c"] = gm / (2 * math.pi * pole_hz)
    params["map_preset"] = levels["preset"][-1]
    params["map_vint_low"] = vint_low
    params["map_vint_high"] = vint_high
    notes.update(map_pole_khz=1e-3 * pole_hz, map_n_ut_mv=1e3 * params["map_n_ut"],
                 map_vint_lock_v=vint_lock, map_preset_vctrl_v=preset_vctrl)

    # ERROR AMPLIFIER IN ITS LOOP
    loop = simulate(folder, "erramp_loop", ERRAMP_LOOP_DECK.format(
        header=header, netlist=netlist, load=load, vcm=f"{vcm:.9g}", shift=f"{vint_lock - vcm:.9g}",
        shift_high=f"{vint_lock + 0.02 - vcm:.9g}"))
    offsets = figures(loop, ("vos", "vos_high"))
    erramp_table = read_ac_table(folder / "erramp_ac.txt")
    a0, fu, fz, fp2 = fit_erramp(erramp_table)
    fa = fit_excess_phase(erramp_table, read_ac_table(folder / "map_ac.txt"), (a0, fu, fz, fp2),
                          pole_hz)
    params.update(ea_a0=a0, ea_fu_hz=fu, ea_fz_hz=fz, ea_fp2_hz=fp2, ea_fa_hz=fa,
                  ea_vos=offsets["vos"][-1],
                  ea_vlock=vint_lock, ea_vmin=levels["rail_low"][-1],
                  ea_vmax=levels["rail_high"][-1])
    notes["ea_a0_dc"] = 0.02 / (offsets["vos_high"][-1] - offsets["vos"][-1])
    return params, notes


def write_parameters(path, params, corner, range_index=None):
    lines = [f"# model parameters at {corner}, written by the model bench (measure/model.py)"]
    if range_index is not None:
        lines.append(f"# range {'AB'[1 - range_index]}: the AC law alone, with range "
                     f"{'AB'[range_index]}'s detector law")
    lines += [f"{name} {value:.10g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds():
    """User time so far of the bench and of the simulators it has run."""
    return sum(resource.getrusage(who).ru_utime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def measure():
    start = cpu_seconds()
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
    sweep = corner == SWEEP_CORNER and range_index == 1

    params, notes = fit_parameters(folder, header, netlist, range_index, vin, vdd, sweep)
    params_path = folder / "model.params"
    write_parameters(params_path, params, corner, range_index)

    # the model runs the transistor bench's record
    fitted = cpu_seconds()
    fin = CENTRE_HZ[range_index]
    transistors, times = transistor_irr(folder, header, netlist, fin, vin, range_index)
    simulated = cpu_seconds()
    model = run_model(folder, params_path, fin, vin, range_index, times,
                      wave=folder / "model_wave.txt")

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
        "transistor_tau_us": transistors["tau_us"],
        "detector_slope_mv": 1e3 * params[f"det_i_d1_{SUFFIX[range_index]}"],
        "detector_offset_uv": 1e6 * params[f"det_offset_{SUFFIX[range_index]}"],
        "erramp_fu_khz": 1e-3 * params["ea_fu_hz"],
    } | notes

    # range B over frequency and amplitude, where the stretch row reads it
    if sweep:
        points = [(f, v, run_model(folder, params_path, f, v, 1, times)["irr_db"])
                  for f in SWEEP_FIN_HZ for v in SWEEP_VIN]
        with open(folder / "sweep.csv", "w") as stream:
            stream.write("fin_hz,vin_v,irr_db\n")
            stream.writelines(f"{f:.9g},{v:.9g},{irr:.6g}\n" for f, v, irr in points)
        result["irr_sweep_min_db"] = min(irr for _, _, irr in points)
    result.update(fit_cpu_s=fitted - start, transistor_irr_cpu_s=simulated - fitted,
                  model_cpu_s=cpu_seconds() - simulated)
    return result


if __name__ == "__main__":
    report("model", measure)
