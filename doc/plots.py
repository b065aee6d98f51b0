#!/usr/bin/env python3
# =============================================================================
# plots.py  Datasheet curves from the sign-off runs
# =============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numbat_vref import pi  # noqa: E402

PDK = "ihp-sg13g2"
DEM_STATES = 9
NOMINAL = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
VREF_MV = 600.0
ACCURACY = 0.015
PSRR_MIN_DB = 30
PM_MIN_DEG = 55
LOGIC_THRESHOLD = 0.6

# 6 x 4 in at 100 dpi gives the 600 x 400 px of every picture.
SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    """A run folder or a rerun that gives no curve."""


# -----------------------------------------------------------------------------
# run folders
# -----------------------------------------------------------------------------
def run_folders(runs, bench, name):
    """Run folders of one bench named name (a glob), newest first.

    A whole `signoff run` (folder vref) and single `signoff sim` runs
    (vref.sim.BENCH, or any --out that starts so) are searched.
    """
    found = []
    for config in [runs / "vref"] + sorted(runs.glob(f"vref.sim.{bench}*")):
        found += [p for p in (config / "spec" / bench).glob(name) if p.is_dir()]
    return sorted(found, key=lambda p: p.stat().st_mtime, reverse=True)


def newest(runs, bench, names, needs):
    for name in names:
        for folder in run_folders(runs, bench, name):
            if all((folder / item).is_file() for item in needs):
                return folder
    raise PlotError(f"no {bench} run with {', '.join(needs)} under {runs}")


def views(folder):
    """Which leaves the run simulated extracted, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        return "views unknown"
    extracted = re.findall(r"^\* (\w+), extracted", path.read_text(), re.M)
    if not extracted:
        return "schematic"
    return "extracted " + " ".join(sorted(extracted)) + ", other cells schematic"


def describe(folder):
    try:
        return f"{folder.relative_to(ROOT)} ({views(folder)})"
    except ValueError:
        return f"{folder} ({views(folder)})"


# -----------------------------------------------------------------------------
# reruns in build/plots
# -----------------------------------------------------------------------------
def run_ngspice(deck, folder):
    """Runs one deck in batch mode with the kit's .spiceinit beside it."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    init = pdk_root / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise PlotError(f"{init} not found; set PDK_ROOT to the folder that holds {PDK}")
    shutil.copy(init, folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=PDK)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"ngspice failed on {deck}, see {log}")


def insert_after(text, pattern, lines, deck):
    """Text with lines added after the first line that matches pattern."""
    match = re.search(pattern, text, re.M)
    if match is None:
        raise PlotError(f"{deck} has no line matching '{pattern}'")
    end = text.index("\n", match.end()) + 1
    return text[:end] + lines + "\n" + text[end:]


def rerun(source, work, deck_name, copies, edit, output, fresh):
    """Copy of a run's deck with its own wrdata, run again in work.

    The rerun is skipped while its output is newer than the source deck.
    """
    deck = work / deck_name
    result = work / output
    if not fresh and result.is_file() and result.stat().st_mtime > (source / deck_name).stat().st_mtime:
        return result
    work.mkdir(parents=True, exist_ok=True)
    result.unlink(missing_ok=True)
    for name in copies:
        shutil.copy(source / name, work / name)
    deck.write_text(edit((source / deck_name).read_text(), deck))
    run_ngspice(deck, work)
    if not result.is_file():
        raise PlotError(f"{deck} wrote no {output}")
    return result


WRDATA = "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"


def read_columns(path, count):
    """Columns of a wrdata file of real vectors, after its header line."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != count:
        raise PlotError(f"{path}: expected {count} columns, found {data.shape[1]}")
    return data.T


# -----------------------------------------------------------------------------
# figure helpers
# -----------------------------------------------------------------------------
def new_figure(rows=1, sharex=True, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=sharex,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, np.atleast_1d(axes)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# -----------------------------------------------------------------------------
# a. output against temperature (drift bench)
# -----------------------------------------------------------------------------
def read_sweep(path):
    temps, volts = read_columns(path, 2)
    return dict(zip(np.rint(temps).astype(int), volts))


def period_mean(folder):
    """Mean over the nine DEM states at every temperature that all nine reached."""
    states = []
    for k in range(DEM_STATES):
        points = {}
        for side in ("down", "up"):
            path = folder / f"state{k}_{side}.txt"
            if path.is_file():
                points.update(read_sweep(path))
        if not points:
            return None
        states.append(points)
    common = sorted(set.intersection(*(set(s) for s in states)))
    if len(common) < 2:
        return None
    temps = np.array(common, dtype=float)
    mean = np.array([np.mean([s[t] for s in states]) for t in common])
    return temps, mean


def model_curve(runs, corner):
    """Hook for numbat_vref.model: (temps, volts) after calibration, or None.

    The model bench leaves model_parameters.json in its run folder, and
    model.load(path).after_calibration() gives (code, output on Model.temps).
    Until both exist no model curve is drawn.
    """
    try:
        from numbat_vref import model
    except ImportError:
        return None
    for folder in run_folders(runs, "model", corner):
        path = folder / "model_parameters.json"
        if path.is_file():
            fitted = model.load(path)
            _, output = fitted.after_calibration()
            return np.asarray(fitted.temps, dtype=float), np.asarray(output, dtype=float)
    return None


def plot_drift(runs, work, out, fresh):
    folders = {}
    for folder in reversed(run_folders(runs, "drift", "*")):
        folders[folder.name] = folder
    curves = {name: period_mean(folder) for name, folder in folders.items()}
    curves = {name: curve for name, curve in curves.items() if curve is not None}
    if not curves:
        raise PlotError(f"no drift run under {runs} holds nine completed state sweeps")

    figure, (axis,) = new_figure()
    sampled = False
    for name in sorted(curves):
        temps, mean = curves[name]
        if name in NOMINAL:
            continue
        axis.plot(temps, mean * 1e3, color="0.6", linewidth=0.8,
                  label=None if sampled else "mismatch samples, tt")
        sampled = True
    for name in NOMINAL:
        if name in curves:
            temps, mean = curves[name]
            axis.plot(temps, mean * 1e3, color=COLORS[name], linewidth=1.6, label=name)
        modelled = model_curve(runs, name)
        if modelled is not None:
            axis.plot(modelled[0], modelled[1] * 1e3, color=COLORS[name], linestyle="--",
                      linewidth=1.0, label=f"{name}, model")
    for sign in (-1, 1):
        level = VREF_MV * (1 + sign * ACCURACY)
        axis.axhline(level, color="k", linestyle=":", linewidth=0.8)
        axis.annotate(f"{sign * ACCURACY * 100:+.1f} %", (-38, level), textcoords="offset points",
                      xytext=(0, -10 if sign > 0 else 3), fontsize=8)
    axis.set_xlim(-40, 125)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF, mean of nine DEM states (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="best")
    save(figure, out / "datasheet_drift.png")
    return [describe(folders[name]) for name in sorted(curves)]


# -----------------------------------------------------------------------------
# b. start-up and calibration (system bench)
# -----------------------------------------------------------------------------
SYSTEM_VECTORS = ["v(vref)", "v(vdda)", "v(done)"] + [f"v(code{k})" for k in range(6)]


def system_edit(text, deck):
    vvp = ROOT / "build" / "rtl" / "vref_sar.vvp"
    if not vvp.is_file():
        raise PlotError(f"{vvp} not built (make build)")
    text = re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["{vvp}"]', text)
    text = re.sub(r"^(save v\(vref\).*)$", r"\1 v(vdda)", text, count=1, flags=re.M)
    return insert_after(text, r"^tran ", WRDATA + "wrdata system_wave.txt " + " ".join(SYSTEM_VECTORS), deck)


def plot_system(runs, work, out, fresh):
    source = newest(runs, "system", ("tt", "tt_temp_27.0"), ("run.sp", "cells.spice"))
    wave = rerun(source, work / "system_tt", "run.sp", ["cells.spice"], system_edit,
                 "system_wave.txt", fresh)
    columns = read_columns(wave, 1 + len(SYSTEM_VECTORS))
    time_us = columns[0] * 1e6
    vref, vdda, done = columns[1:4]
    code = sum((columns[4 + k] > LOGIC_THRESHOLD).astype(int) << k for k in range(6))

    figure, axes = new_figure(3, heights=[2, 1.2, 1.2])
    axes[0].plot(time_us, vref * 1e3, color="tab:blue", linewidth=1.0)
    axes[0].set_ylabel("VREF (mV)")
    axes[0].set_ylim(0, 700)
    axes[1].plot(time_us, vdda, color="tab:red", linewidth=1.0, label="VDDA")
    axes[1].plot(time_us, done, color="tab:green", linewidth=1.0, label="done")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8, loc="center right")
    axes[2].step(time_us, code, where="post", color="k", linewidth=1.0)
    axes[2].set_ylabel("code")
    axes[2].set_ylim(-2, 66)
    axes[2].set_yticks([0, 32, 63])
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, time_us[-1])
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out / "datasheet_startup.png")
    return [describe(source)]


# -----------------------------------------------------------------------------
# c. supply rejection (psrr bench)
# -----------------------------------------------------------------------------
def psrr_edit(text, deck):
    return insert_after(text, r"^let rej = ", WRDATA + "wrdata psrr_curve.txt rej", deck)


def plot_psrr(runs, work, out, fresh, corner="tt"):
    source = newest(runs, "psrr", (corner,), ("psrr.sp", "psrr.log"))
    if "psrr_db =" not in (source / "psrr.log").read_text():
        raise PlotError(f"the psrr run in {source} gave no figure")
    curve = rerun(source, work / f"psrr_{corner}", "psrr.sp", [], psrr_edit, "psrr_curve.txt", fresh)
    frequency, rejection = read_columns(curve, 2)

    figure, (axis,) = new_figure()
    axis.semilogx(frequency, rejection, color="tab:blue", linewidth=1.4, label=corner)
    at_100k = np.interp(np.log10(1e5), np.log10(frequency), rejection)
    axis.plot([1e5], [at_100k], "o", color="tab:blue")
    axis.annotate(f"{at_100k:.1f} dB", (1e5, at_100k), textcoords="offset points", xytext=(6, 6), fontsize=8)
    axis.axhline(PSRR_MIN_DB, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, VDDA to VREF (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, out / "datasheet_psrr.png")
    return [describe(source)]


# -----------------------------------------------------------------------------
# d. buffer loop gain (stab_buf bench)
# -----------------------------------------------------------------------------
def loop_edit(text, deck):
    return insert_after(text, r"^let t_deg = ", WRDATA + "wrdata loop_gain.txt t_db t_deg", deck)


def plot_loop(runs, work, out, fresh):
    source = newest(runs, "stab_buf", ("tt",), ("stab_buf.sp", "route_pi.spice"))
    curve = rerun(source, work / "stab_buf_tt", "stab_buf.sp", ["route_pi.spice"], loop_edit,
                  "loop_gain.txt", fresh)
    frequency, gain_db, phase_deg = read_columns(curve, 3)
    crossing = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if crossing.size == 0:
        raise PlotError(f"{curve}: the loop gain never falls through 0 dB")
    k = crossing[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    ugf = 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))
    margin = 180 + phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])

    figure, axes = new_figure(2)
    axes[0].semilogx(frequency, gain_db, color="tab:blue", linewidth=1.2)
    axes[0].axhline(0, color="k", linewidth=0.6)
    axes[0].axvline(ugf, color="0.5", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[0].set_ylim(max(gain_db.min(), -60), gain_db.max() + 10)
    axes[1].semilogx(frequency, phase_deg, color="tab:red", linewidth=1.2)
    axes[1].axvline(ugf, color="0.5", linestyle=":", linewidth=0.8)
    axes[1].axhline(-180 + PM_MIN_DEG, color="k", linestyle=":", linewidth=0.8)
    axes[1].annotate(f"{margin:.1f} deg at {ugf / 1e6:.2f} MHz", (ugf, margin - 180),
                     textcoords="offset points", xytext=(6, 6), fontsize=8)
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_loop.png")
    return [describe(source)]


# -----------------------------------------------------------------------------
# e. route capacitance against frequency (route_y deck, pi reduction)
# -----------------------------------------------------------------------------
def plot_route(runs, work, out, fresh):
    source = None
    for bench in ("stab_buf", "route_y"):
        try:
            source = newest(runs, bench, ("tt",), ("route_y.txt", "route_c.txt"))
            break
        except PlotError:
            continue
    if source is None:
        raise PlotError(f"no route_y.txt and route_c.txt under {runs}")
    try:
        model = pi.reduce_pi(pi.read_y(source / "route_y.txt"))
    except pi.PiError as error:
        raise PlotError(str(error)) from None
    frequency, pad_ff = read_columns(source / "route_c.txt", 2)

    figure, axes = new_figure(2)
    axes[0].semilogx(frequency, pad_ff, color="tab:blue", linewidth=1.4, label="C(f) at the pad, port a open")
    axes[0].semilogx(model.frequency, (model.c_p1 + model.c_p2) * 1e15, color="tab:red", linestyle="--",
                     linewidth=1.0, label="pi model, both shunts")
    axes[0].set_ylabel("capacitance (fF)")
    axes[0].legend(fontsize=8, loc="lower left")
    axes[1].semilogx(model.frequency, model.r_series / 1e3, color="k", linewidth=1.2)
    axes[1].set_ylabel("pi model, series R (kohm)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_route_c.png")
    return [describe(source)]


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
PLOTS = {
    "drift": plot_drift,
    "startup": plot_system,
    "psrr": plot_psrr,
    "loop": plot_loop,
    "route": plot_route,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the sign-off runs")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"curves to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder of the sign-off runs")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "plots",
                        help="folder of the reruns with their wrdata")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the pictures")
    parser.add_argument("--psrr-corner", default="tt", help="corner of the rejection curve")
    parser.add_argument("--fresh", action="store_true", help="rerun decks whose curves exist")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    missed = 0
    for name in arguments.plots or list(PLOTS):
        try:
            options = {"corner": arguments.psrr_corner} if name == "psrr" else {}
            sources = PLOTS[name](arguments.runs.resolve(), arguments.work.resolve(),
                                  arguments.out.resolve(), arguments.fresh, **options)
        except PlotError as error:
            print(f"{name}: not drawn: {error}")
            missed += 1
            continue
        for source in sources:
            print(f"{name}: {source}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
