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
    par = read_parameters(os.path.join(folder, "irr.par"), ("t_pd", "t_hold", "t_window", "t_stop"))
    t, i, q = outputs(data)
    centres, errors = amplitude_error_db(t, i, q, 2e6, par["t_hold"])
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


def read_values(spec_dirs, rows):
    found = []
    for spec in spec_dirs:
        with open(os.path.join(spec, "values.csv")) as handle:
            for row in csv.DictReader(handle):
                if row["row"] in rows:
                    words = row["where"].split()
                    fields = dict(item.split("=") for item in words[1:] if "=" in item)
                    sample = int(words[-1]) if "sample" in words else None
                    found.append((row["row"], words[0], fields, sample, float(row["value"])))
    if not found:
        raise SystemExit(f"no rows {rows} in values.csv")
    return found


def printed_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


# IRR OVER INPUT AMPLITUDE
def plot_amplitude(spec_dirs):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    points = {}
    for row, corner, fields, _, value in read_values(spec_dirs, ("irr_range_a", "irr_range_b")):
        if float(fields["fin"]) in (1.0e6, 2.0e6):
            key = (corner, int(float(fields["range"])))
            points.setdefault(key, {})[float(fields["vin"])] = value
    for (corner, range_index), curve in sorted(points.items()):
        amplitudes = sorted(curve)
        axis.plot([1e3 * v for v in amplitudes], [curve[v] for v in amplitudes], marker="o",
                  markersize=3, color=f"C{CORNERS.index(corner)}",
                  linestyle="-" if range_index else "--",
                  label=f"{corner}, {'B' if range_index else 'A'}")
    sweep = os.path.join(find_run(spec_dirs, "model", r"tt_range_1(\.0)?_vin_0\.02"), "sweep.csv")
    with open(sweep) as handle:
        model = [row for row in csv.DictReader(handle) if float(row["fin_hz"]) == 2.0e6]
    axis.plot([1e3 * float(row["vin_v"]) for row in model], [float(row["irr_db"]) for row in model],
              marker="s", markersize=4, color="k", linestyle=":", label="model, tt, B")
    axis.axhline(35, color="k", linewidth=0.8)
    axis.set_xlabel("input amplitude (mV peak differential)")
    axis.set_ylabel("IRR (dB)")
    axis.set_title("Image rejection at the range centres, extracted core", fontsize=10)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "irr_amplitude.png"), dpi=90)


# VCTRL OVER FREQUENCY
def plot_vctrl(spec_dirs):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for range_index in (0, 1):
            folder = find_run(spec_dirs, "sweep", rf"{corner}_range_{range_index}(\.0)?_vin_0\.05")
            with open(os.path.join(folder, "run.log")) as handle:
                text = handle.read()
            values = [float(re.search(rf"^vc{k}\s+=\s+(\S+)", text, re.M).group(1)) for k in range(5)]
            start, step = 0.8e6 * (1 + range_index), 0.1e6 * (1 + range_index)
            axis.plot([(start + k * step) / 1e6 for k in range(5)], values, marker="o", markersize=3,
                      color=f"C{CORNERS.index(corner)}", label=corner if range_index else None)
    axis.set_xlabel("IF (MHz)")
    axis.set_ylabel("vctrl (V)")
    axis.set_title("Locked vctrl over both ranges, 50 mV, extracted core", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "vctrl.png"), dpi=90)


# MODEL AGAINST TRANSISTORS
def plot_model(spec_dirs):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    labels = []
    for k, corner in enumerate(CORNERS):
        for range_index in (0, 1):
            folder = find_run(spec_dirs, "model", rf"{corner}_range_{range_index}(\.0)?_vin_0\.02")
            figures = printed_figures(os.path.join(folder, "command.log"))
            x = 2 * k + range_index
            axis.bar(x - 0.2, figures["transistor_irr_db"], width=0.4, color="C0",
                     label="transistors" if x == 0 else None)
            axis.bar(x + 0.2, figures["irr_db"], width=0.4, color="C1", label="model" if x == 0 else None)
            labels.append(f"{corner}\n{'A' if range_index == 0 else 'B'}")
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, fontsize=6)
    axis.set_ylim(40, 80)
    axis.set_ylabel("IRR (dB)")
    axis.set_title("Model against the transistors, range centre, 20 mV", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "model.png"), dpi=90)


# MISMATCH SAMPLES
def plot_mismatch(spec_dirs):
    figure, axis = plt.subplots(figsize=(6, 3.0))
    for row, label, color in (("irr_mismatch", "50 mV", "C0"), ("irr_mismatch_low", "20 mV", "C1")):
        samples = sorted((sample, value) for name, _, _, sample, value in read_values(spec_dirs, (row,))
                         if name == row)
        axis.plot([s for s, _ in samples], [v for _, v in samples], marker="o", markersize=4,
                  linestyle="none", color=color, label=label)
    axis.axhline(30, color="k", linewidth=0.8)
    axis.set_xlabel("sample")
    axis.set_ylabel("IRR (dB)")
    axis.set_title("Fixed-seed mismatch samples, tt, 2 MHz, range B", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "mismatch.png"), dpi=90)


if __name__ == "__main__":
    folders = sys.argv[1:] or ["build/signoff/leiden_iq/spec"]
    plot_irr(folders)
    plot_amplitude(folders)
    plot_vctrl(folders)
    plot_lock(folders)
    plot_settle(folders)
    plot_model(folders)
    plot_mismatch(folders)
