import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.sine import amplitude_error_db  # noqa: E402
from measure.wrdata import read_parameters  # noqa: E402

OUT = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def find_run(spec_dirs, bench, pattern):
    for spec in spec_dirs:
        for folder in sorted(glob.glob(os.path.join(spec, bench, "*"))):
            if re.fullmatch(pattern, os.path.basename(folder)):
                return folder
    raise SystemExit(f"no {bench} run matching {pattern} in {spec_dirs}")


# IRR OVER FREQUENCY
def plot_irr(spec_dirs):
    points = {}
    for spec in spec_dirs:
        with open(os.path.join(spec, "values.csv")) as handle:
            for row in csv.DictReader(handle):
                if row["row"] not in ("irr_range_a", "irr_range_b"):
                    continue
                fields = dict(item.split("=") for item in row["where"].split()[1:])
                corner = row["where"].split()[0]
                key = (corner, float(fields["vin"]))
                points.setdefault(key, {})[float(fields["fin"])] = float(row["value"])
    if not points:
        raise SystemExit("no irr rows in values.csv")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for (corner, vin), curve in sorted(points.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        frequencies = sorted(curve)
        for band in ([f for f in frequencies if f < 1.4e6], [f for f in frequencies if f > 1.4e6]):
            if band:
                axis.plot(np.array(band) / 1e6, [curve[f] for f in band], marker="o", markersize=3,
                          linestyle="-" if vin < 0.05 else "--",
                          color=f"C{CORNERS.index(corner)}",
                          label=f"{corner}, {vin * 1e3:.0f} mV" if band[0] == frequencies[0] else None)
    axis.axhline(35, color="k", linewidth=0.8)
    axis.set_xlabel("IF (MHz)")
    axis.set_ylabel("IRR (dB)")
    axis.set_title("Image rejection, extracted network and detectors")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "irr.png"), dpi=90)


# TIME PLOTS
def outputs(data):
    return data["time"], data["v(i_p)"] - data["v(i_n)"], data["v(q_p)"] - data["v(q_n)"]


def time_plot(t, traces, centres, errors, title, name):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6))
    for label, values, color in traces:
        top.plot(t * 1e6, values, color=color, label=label)
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.set_title(title, fontsize=10)
    bottom.semilogy(centres * 1e6, errors, color="C1")
    bottom.axhline(0.2, color="k", linewidth=0.8)
    bottom.set_ylabel("|A_Q/A_I| (dB)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=90)


# LOCK FROM POWER-DOWN
def plot_lock(spec_dirs):
    folder = find_run(spec_dirs, "irr", r"tt_fin_2000000\.0_range_1(\.0)?_vin_0\.02")
    data = read_table(os.path.join(folder, "irr.dat"))
    t, i, q = outputs(data)
    centres, errors = amplitude_error_db(t, i, q, 2e6, 12e-6)
    time_plot(t, [("vctrl", data["vctrl"], "C0")], centres, errors,
              "Lock from power-down, tt, 2 MHz, 20 mV, extracted core", "lock.png")


# SETTLING ACROSS RANGE CHANGES
def plot_settle(spec_dirs):
    folder = find_run(spec_dirs, "settle", r"tt_range_1(\.0)?_vin_0\.02")
    data = read_table(os.path.join(folder, "settle.dat"))
    par = read_parameters(os.path.join(folder, "settle.par"),
                          ("t_enable", "t_change1", "t_change2", "t_stop", "f_start", "f_mid"))
    t, i, q = outputs(data)
    steps = [(par["t_enable"], par["f_start"]), (par["t_change1"], par["f_mid"]),
             (par["t_change2"], par["f_start"])]
    centres, errors = amplitude_error_db(t, i, q, steps, par["t_enable"] + 10e-6)
    time_plot(t, [("vctrl", data["vctrl"], "C0"), ("ready / 4", data["v(ready)"] / 4, "C2")],
              centres, errors,
              "Enable at 2.4 MHz, to 0.8 MHz and back, tt, 20 mV, extracted core", "settle.png")


if __name__ == "__main__":
    folders = sys.argv[1:] or ["build/signoff/leiden_iq/spec"]
    plot_irr(folders)
    plot_lock(folders)
    plot_settle(folders)
