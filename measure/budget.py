import concurrent.futures
import math
import os
import re
import subprocess
import sys

from measure.wrdata import RecordError, environment_value, report

# KIT MISMATCH
# per device, sigma = constant / sqrt(W L), from the kit's models_global.spice
VT_SIGMA_MV_UM = {
    "nfet_01v8": 3.356,
    "nfet_01v8_lvt": 5.456,
    "pfet_01v8": 5.856,
    "pfet_01v8_lvt": 10.89,
}
RES_HIGH_PO_SIGMA_PCT_UM = 2.06

WORKERS = 4
SHIFT_MV = 1.0
STRETCH_PCT = 1.0

# GROUPS
# device name patterns of circuit/leveldet.spice, in the order of the budget table
GROUPS = [
    ("bias_diodes", r"XMb\d"),
    ("input_coupling", r"XR[tb][pn]$"),
    ("stage1_pair", r"XMg1"),
    ("stage1_tail", r"XMt\d"),
    ("stage1_loads", r"XR[lc]1"),
    ("stage2_pair", r"XMg2"),
    ("stage2_tail", r"XMu\d"),
    ("stage2_loads", r"XR[lc]2"),
    ("rectifier1_pairs", r"XMl\d"),
    ("rectifier2_pairs", r"XMh\d"),
    ("rectifier_tails", r"XM[lh][ab][a-d]"),
    ("load_ro", r"XRo"),
    ("buffer", r"XMf$"),
    ("buffer_sink", r"XMfs"),
]

# PAIR DECK
# Two detectors on one bias line behind real followers, at equal inputs, loaded by the error
# amplifier's input pair. The amplitude steps by 10% at t_step for the slope D.
DECK = """leiden-iq detector pair at equal inputs
.include {header}
.include {netlist}
{perturbed}
.option num_threads=1 reltol=1e-4 method=gear
.param fin=1e6 t_step=30u t_stop=50u
.param va={{0.495*vin/2}}
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vdd}}
Bsp sp 0 v = va*(time < t_step ? 1 : 1.1)*sin(6.283185307179586*fin*time)
Esn sn 0 sp 0 -1
Rsip sp aip 30k
Rsin sn ain 30k
Rsqp sp aqp 30k
Rsqn sn aqn 30k
XDf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibf vbf 0 1u
Xfip aip dip vbf vdd 0 follower
Xfin ain din vbf vdd 0 follower
Xfqp aqp dqp vbf vdd 0 follower
Xfqn aqn dqn vbf vdd 0 follower
Cdip dip 0 1p
Cdin din 0 1p
Cdqp dqp 0 1p
Cdqn dqn 0 1p
Ib vref ibd 2u
Xdi dip din outi ibd vdd 0 {first}
Xdq dqp dqn outq ibd vdd 0 leveldet
Vtail vtail 0 0.95
{loads}
.save v(outi) v(outq)
.tran 5n {{t_stop}} 0 5n
.control
run
meas tran i1 avg v(outi) from=22u to=30u
meas tran q1 avg v(outq) from=22u to=30u
meas tran i2 avg v(outi) from=42u to=50u
meas tran q2 avg v(outq) from=42u to=50u
print i1 q1 i2 q2
.endc
.end
"""
LOAD = ("XM{out}{k} vtail {out} vtail vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=20 "
        "ad=12.18 as=12.18 pd=84.58 ps=84.58")


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise RecordError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def devices(body):
    """Name, kind and kit sigma of every transistor and poly resistor of a subcircuit."""
    found = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = models[0].replace("sky130_fd_pr__", "")
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
        area = float(sizes["w"]) * float(sizes["l"])
        if model in VT_SIGMA_MV_UM:
            found.append((fields[0], "mos", VT_SIGMA_MV_UM[model] / math.sqrt(area)))
        elif model.startswith("res_high_po"):
            found.append((fields[0], "res", RES_HIGH_PO_SIGMA_PCT_UM / math.sqrt(area)))
    return found


def perturbed(body, target, kind):
    """The subcircuit renamed leveldet_shifted, with one gate shifted by 1 mV or one resistor 1% longer."""
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            line = line.replace(fields[1], "leveldet_shifted", 1)
        elif fields and fields[0] == target:
            if kind == "mos":
                gate = fields[2]
                fields[2] = gate + "_shifted"
                line = " ".join(fields) + f"\nVshift {gate}_shifted {gate} {SHIFT_MV}m"
            else:
                line = re.sub(r"\bl=([\d.]+)",
                              lambda m: f"l={float(m.group(1)) * (1 + STRETCH_PCT / 100):.6g}", line)
        lines.append(line)
    return "\n".join(lines)


def simulate(folder, tag, header, netlist, body=None):
    loads = "\n".join(LOAD.format(out=out, k=k) for out in ("outi", "outq") for k in "abcd")
    deck = DECK.format(header=header, netlist=netlist, perturbed=body or "",
                       first="leveldet_shifted" if body else "leveldet", loads=loads)
    path = os.path.join(folder, f"pair_{tag}.sp")
    with open(path, "w") as stream:
        stream.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    values = dict(re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)\s*$", result.stdout, re.M))
    try:
        return {name: float(values[name]) for name in ("i1", "q1", "i2", "q2")}
    except KeyError:
        raise RecordError(f"the pair run {tag} printed no averages; see {path}") from None


def error_pct(run, slope):
    return 100 * (run["q1"] - run["i1"]) / slope


def measure():
    environment_value("SIGNOFF_VIN")
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist_path):
        raise RecordError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist_path) as stream:
        netlist = stream.read()
    body = subcircuit(netlist, "leveldet")
    subcircuit(netlist, "follower")

    # NOMINAL
    nominal = simulate(folder, "nominal", header, netlist_path)
    slope = ((nominal["i1"] - nominal["i2"]) + (nominal["q1"] - nominal["q2"])) / 2 / math.log(1.1)
    if slope <= 0:
        raise RecordError(f"the detector slope is {1e3 * slope:.3g} mV per neper")

    # SHIFTS
    shifted = devices(body)

    def one(device):
        name, kind, _ = device
        return name, simulate(folder, name, header, netlist_path, perturbed(body, name, kind))

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(pool.map(one, shifted))

    # TABLE
    base = error_pct(nominal, slope)
    rows = []
    for name, kind, sigma in shifted:
        sensitivity = error_pct(runs[name], slope) - base
        per = SHIFT_MV if kind == "mos" else STRETCH_PCT
        rows.append((name, kind, sigma, sensitivity / per, abs(sensitivity / per) * sigma))
    with open(os.path.join(folder, "budget.txt"), "w") as stream:
        stream.write(f"D {1e3 * slope:.2f} mV per neper, output {nominal['i1']:.4f} V\n")
        for name, kind, sigma, sensitivity, part in sorted(rows, key=lambda row: -row[4]):
            unit = "mV" if kind == "mos" else "%"
            stream.write(f"{name:10s} sigma {sigma:.3f} {unit}  {sensitivity:+.3f} % per {unit}"
                         f"  {part:.3f} %\n")

    figures = {"d_mv": 1e3 * slope}
    total = 0.0
    for label, pattern in GROUPS:
        part = math.sqrt(sum(row[4] ** 2 for row in rows if re.match(pattern, row[0])))
        figures[f"{label}_pct"] = part
        total += part ** 2
    grouped = {row[0] for row in rows if any(re.match(p, row[0]) for _, p in GROUPS)}
    missing = [row[0] for row in rows if row[0] not in grouped]
    if missing:
        raise RecordError(f"devices in no group: {' '.join(missing)}")
    figures["detector_pct"] = math.sqrt(total)
    figures["pair_pct"] = math.sqrt(2 * total)
    return figures


if __name__ == "__main__":
    report("budget", measure)
