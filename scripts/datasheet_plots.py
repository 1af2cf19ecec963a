#!/usr/bin/env python3
# Makes the datasheet's figures, doc/img/ds_*.png, from signoff runs of the extracted core and from the
# real-number model with its typical fit.

import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "img"
SIGNOFF = "signoff/bobtrak.toml"
TRACES = "datasheet/datasheet.toml"

CORNERS = ["typical", "slow", "fast"]
CORE = "extracted core (drawn LNA, sampler and hold buffer; schematic bias and aperture generator)"
BAND_HZ = (433.05e6, 434.79e6)
CLOCK_HZ = 8e6
CARRIER_HZ = 433.92e6

CONV_LEVELS_DBM = [-60, -50, -40, -35, -30]
MODEL_LEVELS_DBM = list(range(-110, -15, 5)) + [-35]
BAND_POINTS = 30
BAND_RECORD_US = 50.0
OOK_LEVELS_DBM = list(range(-104, -91))
COARSE_BITS = 2000
FINE_BITS = 20000
TARGET_BER = 1e-3

FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


# RUNS

@dataclasses.dataclass(frozen=True)
class SignoffRun:
    folder: str
    config: str
    bench: str
    corner: str
    figures: tuple
    at: tuple = ()
    files: tuple = ()

    def command(self, out):
        command = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--samples", "0"]
        for key, value in self.at:
            command += ["--at", f"{key}={value}"]
        return command + ["--out", str(out / self.folder)]


def conv_folder(level):
    return f"conv_m{-level}"


MODEL_FIT = SignoffRun("model_typical", SIGNOFF, "model", "typical",
                       ("gain_db", "transistor_gain_db", "gain_error_db", "nf_db"), files=("fitted.svh",))
S11_RUNS = [SignoffRun(f"s11_{corner}", TRACES, "s11_curve", corner, ("s11_max_db",), files=("s11_curve.dat",))
            for corner in CORNERS]
NF_RUNS = [SignoffRun(f"nf_{corner}", SIGNOFF, "nf", corner,
                      ("nf_track_db", "track_folded_db", "track_ktc_db", "track_buffer_db", "nf_db_short"))
           for corner in CORNERS]
CONV_RUNS = [SignoffRun(conv_folder(level), SIGNOFF, "conv", "typical", ("gain_db", "port_dbm"),
                        at=(("pin_dbm", level),))
             for level in CONV_LEVELS_DBM]
WAKE_RUN = SignoffRun("wake_typical", TRACES, "wake_trace", "typical",
                      ("t_release", "ready_rise_us", "if_settled_us", "if_final_mv", "ready_rises"),
                      files=("wake_trace.dat",))

FIGURE_RUNS = {
    "s11": S11_RUNS,
    "gain_level": [MODEL_FIT] + CONV_RUNS,
    "gain_band": [MODEL_FIT, CONV_RUNS[0]],
    "noise": NF_RUNS,
    "wake": [WAKE_RUN],
    "sensitivity": [MODEL_FIT],
}


def case_folder(out, run):
    cases = sorted((out / run.folder / "spec" / run.bench).glob("*/"))
    if len(cases) != 1:
        raise DatasheetError(f"{run.folder}: expected one case under spec/{run.bench}, found {len(cases)}")
    return cases[0]


def read_figures(path, names):
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{path} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def run_figures(out, run):
    case = case_folder(out, run)
    logs = [case / "run.log", case / "command.log"]
    log = next((path for path in logs if path.is_file()), logs[0])
    figures = read_figures(log, run.figures)
    for name in run.files:
        if not (case / name).is_file():
            raise DatasheetError(f"{run.folder} wrote no {name}")
    return figures


def run_signoff(out, run, reuse=False):
    folder = out / run.folder
    log = out / f"{run.folder}.log"
    if reuse:
        try:
            figures = run_figures(out, run)
            print(f"kept: {relative(folder)}", flush=True)
            return figures
        except DatasheetError:
            pass
    if folder.exists():
        shutil.rmtree(folder)
    print(f"run: {' '.join(run.command(out))}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(run.command(out), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")

    # A row missed at one level still leaves a valid figure, so a non-zero exit passes when misses alone caused it.
    if result.returncode != 0:
        missed = re.search(r"^row \S+, missed", text, re.M)
        trouble = re.search(r"\berror\b|\bfailed\b|timed out|time-out|could not", text, re.I)
        if not missed or trouble:
            raise DatasheetError(f"{run.folder}: signoff exited {result.returncode}, see {log}")
        print(f"note: {run.folder}: a row was missed, see {log}", flush=True)

    return run_figures(out, run)


def run_in_parallel(jobs, workers):
    failures = []
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in jobs}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except (DatasheetError, OSError) as error:
                failures.append(f"{key}: {error}")
                print(f"failed: {key}: {error}", flush=True)
    if failures:
        raise DatasheetError("runs failed:\n  " + "\n  ".join(failures))
    return results


# MODEL

def if_frequency(frequency):
    return abs(frequency - CLOCK_HZ*round(frequency/CLOCK_HZ))


def band_frequencies():
    return list(np.linspace(BAND_HZ[0], BAND_HZ[1], BAND_POINTS))


# gain_tb correlates IFOUT with its DC still on it, so each record holds a whole number of IF cycles.
def band_record_us(frequency):
    cycles = math.ceil(BAND_RECORD_US*1e-6*if_frequency(frequency))
    return cycles/if_frequency(frequency)*1e6


def model_folder(out):
    return out / "model_curves"


def gain_level_log(out, level):
    return model_folder(out) / f"gain_level_{level:+.1f}.log"


def gain_band_log(out, frequency):
    return model_folder(out) / f"gain_band_{frequency/1e6:.3f}.log"


def ook_log(out, level, bits):
    return model_folder(out) / f"ook_{level:+.1f}_{bits}.log"


def compile_model(out):
    fitted = case_folder(out, MODEL_FIT)
    folder = model_folder(out)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(fitted / "fitted.svh", folder / "fitted.svh")
    for bench in ["gain_tb", "ook_tb"]:
        command = ["iverilog", "-g2012", "-DFITTED", "-I", str(fitted), "-o", str(folder / f"{bench}.vvp"),
                   f"model/{bench}.sv", "model/bobtrak_model.sv", "rtl/sequencer.sv"]
        print(f"run: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"iverilog failed on {bench}: {result.stdout}{result.stderr}")


def run_model(out, bench, log, arguments, names):
    command = ["vvp", "-n", str(model_folder(out) / f"{bench}.vvp")] + arguments
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return read_figures(log, names)


def gain_jobs(out):
    jobs = []
    for level in MODEL_LEVELS_DBM:
        jobs.append((f"model gain at {level} dBm", run_model,
                     (out, "gain_tb", gain_level_log(out, level), [f"+level_dbm={level}"], ("gain_db",))))
    for frequency in band_frequencies():
        arguments = [f"+frequency={frequency:.1f}", f"+record_us={band_record_us(frequency):.6f}"]
        jobs.append((f"model gain at {frequency/1e6:.3f} MHz", run_model,
                     (out, "gain_tb", gain_band_log(out, frequency), arguments, ("gain_db", "if_frequency_hz"))))
    return jobs


def ook_jobs(out, levels, bits):
    return [(f"model OOK at {level} dBm, {bits} bits", run_model,
             (out, "ook_tb", ook_log(out, level, bits), [f"+level_dbm={level}", f"+bits={bits}"],
              ("bits", "errors")))
            for level in levels]


def bit_error_rates(out, levels, bits):
    rates = {}
    for level in levels:
        figures = read_figures(ook_log(out, level, bits), ("bits", "errors"))
        if int(figures["bits"]) != bits:
            raise DatasheetError(f"{ook_log(out, level, bits)} ran {figures['bits']:.0f} bits, not {bits}")
        rates[level] = figures["errors"]/figures["bits"]
    return rates


# highest level above the target, and the next
def bracket(rates):
    levels = sorted(rates)
    for low, high in zip(reversed(levels[:-1]), reversed(levels[1:])):
        if rates[low] > TARGET_BER >= rates[high]:
            return low, high
    raise DatasheetError(f"the levels {levels[0]} to {levels[-1]} dBm do not bracket a bit error rate "
                         f"of {TARGET_BER}")


def run_model_curves(out, chosen, arguments):
    run_signoff(out, MODEL_FIT, arguments.reuse)
    compile_model(out)
    jobs = []
    if "gain_level" in chosen or "gain_band" in chosen:
        jobs += gain_jobs(out)
    if "sensitivity" in chosen:
        jobs += ook_jobs(out, OOK_LEVELS_DBM, COARSE_BITS)
    run_in_parallel(jobs, 1)
    if "sensitivity" in chosen and not arguments.coarse_only:
        refine(out)


# Two errors in 2,000 bits place the bracket only roughly, so the long runs walk one level at a time until
# they bracket the target themselves.
def refine(out):
    low, high = bracket(bit_error_rates(out, OOK_LEVELS_DBM, COARSE_BITS))
    rates = {}
    for _ in range(6):
        wanted = [level for level in (low, high) if level not in rates]
        run_in_parallel(ook_jobs(out, wanted, FINE_BITS), 1)
        rates.update(bit_error_rates(out, wanted, FINE_BITS))
        if rates[low] <= TARGET_BER:
            low, high = low - 1, low
        elif rates[high] > TARGET_BER:
            low, high = high, high + 1
        else:
            return
    raise DatasheetError(f"the {FINE_BITS:,}-bit runs found no bracket of {TARGET_BER}: {rates}")


def fine_rates(out):
    levels = []
    for path in model_folder(out).glob(f"ook_*_{FINE_BITS}.log"):
        match = re.fullmatch(rf"ook_({NUMBER})_{FINE_BITS}\.log", path.name)
        if match:
            levels.append(round(float(match.group(1))))
    return bit_error_rates(out, sorted(levels), FINE_BITS)


# STAMPS

def run_date(paths):
    stamps = sorted({datetime.date.fromtimestamp(path.stat().st_mtime).isoformat() for path in paths})
    if not stamps:
        raise DatasheetError("no run files to date")
    return stamps[0] if len(stamps) == 1 else f"{stamps[0]} to {stamps[-1]}"


def relative(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def save(figure, name, footnote):
    figure.text(0.01, 0.01, footnote, fontsize=6.5, ha="left", va="bottom", wrap=True, color="0.3")
    path = IMAGES / name
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    print(f"wrote {relative(path)}", flush=True)


def new_figure(bottom=0.2):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=bottom)
    return figure, axes


# FIGURES

def plot_s11(out):
    figure, axes = new_figure()
    axes.axvspan(BAND_HZ[0]/1e6, BAND_HZ[1]/1e6, color="0.88", label="433.05 to 434.79 MHz")
    worst = {}
    logs = []
    for run, colour in zip(S11_RUNS, ["C0", "C3", "C2"]):
        figures = run_figures(out, run)
        case = case_folder(out, run)
        logs.append(case / "s11_curve.dat")
        data = np.loadtxt(case / "s11_curve.dat")
        worst[run.corner] = figures["s11_max_db"]
        axes.plot(data[:, 0]/1e6, data[:, 1], color=colour,
                  label=f"{run.corner}, worst in band {figures['s11_max_db']:.1f} dB")
    axes.axhline(-7, color="k", linestyle="--", linewidth=0.8, label="limit, -7 dB")
    axes.set_xlim(425, 443)
    axes.set_ylim(top=0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("S11 at the port through the board's match, switch holding")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7.5, loc="lower left")
    save(figure, "ds_s11.png",
         f"Source: {CORE}, signoff sim {TRACES} s11_curve; runs {relative(out)}/s11_typical, s11_slow, s11_fast, "
         f"{run_date(logs)}.")
    return {f"S11 worst in band, {corner}": f"{value:.2f} dB" for corner, value in worst.items()}


def parting_level(levels, model, transistors):
    differences = [model[level] - transistors[level] for level in levels]
    for (low, high), (first, second) in zip(zip(levels, levels[1:]), zip(differences, differences[1:])):
        if abs(first) < 1 <= abs(second):
            return low + (1 - abs(first))/(abs(second) - abs(first))*(high - low)
    return None


def plot_gain_level(out):
    fit = run_figures(out, MODEL_FIT)
    model = {level: read_figures(gain_level_log(out, level), ("gain_db",))["gain_db"] for level in MODEL_LEVELS_DBM}
    transistors = {run.at[0][1]: run_figures(out, run)["gain_db"] for run in CONV_RUNS}
    levels = sorted(transistors)
    parting = parting_level(levels, model, transistors)

    figure, axes = new_figure(bottom=0.22)
    model_levels = sorted(model)
    axes.plot(model_levels, [model[level] for level in model_levels], "-", color="C0", marker=".",
              label="model, typical fit")
    axes.plot(levels, [transistors[level] for level in levels], "o", color="C3", label="transistors, typical")
    if parting is not None:
        axes.axvline(parting, color="0.4", linestyle=":", linewidth=1)
        axes.annotate(f"model and transistors\npart by 1 dB at {parting:.1f} dBm", (parting, 15),
                      xytext=(-8, 0), textcoords="offset points", ha="right", fontsize=8)
    axes.axhline(6, color="k", linestyle="--", linewidth=0.8, label="limit, 6 dB")
    axes.set_xlim(-112, -18)
    axes.set_ylim(0, 40)
    axes.set_xlabel("Available input power at the port (dBm), 433.92 MHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain against input level (the model is linear)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7.5, loc="lower left")
    logs = [gain_level_log(out, level) for level in MODEL_LEVELS_DBM]
    logs += [case_folder(out, run) / "run.log" for run in CONV_RUNS]
    save(figure, "ds_gain_level.png",
         f"Model: gain_tb on the typical fit of {relative(out)}/model_typical, logs in "
         f"{relative(model_folder(out))}. Transistors: {CORE}, signoff sim conv, runs "
         f"{relative(out)}/conv_m60 to conv_m30. {run_date(logs)}.")

    summary = {
        "Gain at -60 dBm, model": f"{model[-60]:.2f} dB",
        "Gain at -60 dBm, transistors": f"{transistors[-60]:.2f} dB",
        "Model bench at its corner, model over transistors": f"{fit['gain_error_db']:+.2f} dB",
    }
    for level in levels:
        summary[f"Gain at {level} dBm, model / transistors"] = f"{model[level]:.2f} / {transistors[level]:.2f} dB"
    summary["Model and transistors part by 1 dB"] = "not within the range" if parting is None \
        else f"{parting:.1f} dBm"
    return summary


def plot_gain_band(out):
    frequencies = band_frequencies()
    model = [read_figures(gain_band_log(out, frequency), ("gain_db",))["gain_db"] for frequency in frequencies]
    transistor = run_figures(out, CONV_RUNS[0])["gain_db"]
    flatness = max(model) - min(model)

    figure, axes = new_figure(bottom=0.23)
    megahertz = [frequency/1e6 for frequency in frequencies]
    axes.plot(megahertz, model, "-", marker=".", color="C0", label="model, typical fit, -60 dBm")
    axes.plot([CARRIER_HZ/1e6], [transistor], "o", color="C3", label="transistors, typical, -60 dBm")
    axes.set_xlim(BAND_HZ[0]/1e6, BAND_HZ[1]/1e6)
    low = math.floor(min(model + [transistor])) - 1
    axes.set_ylim(low, low + 6)
    axes.set_xlabel("Carrier frequency (MHz); IF = |f - 432 MHz|, 1.05 to 2.79 MHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(f"Conversion gain across the band, {flatness:.2f} dB from least to greatest")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7.5, loc="lower left")
    logs = [gain_band_log(out, frequency) for frequency in frequencies]
    logs.append(case_folder(out, CONV_RUNS[0]) / "run.log")
    save(figure, "ds_gain_band.png",
         f"Model: gain_tb on the typical fit of {relative(out)}/model_typical, records of about "
         f"{BAND_RECORD_US:.0f} us, logs in {relative(model_folder(out))}. Transistors: {CORE}, signoff sim conv, run "
         f"{relative(out)}/conv_m60. {run_date(logs)}.")
    return {
        "Model gain at 433.05 / 433.92 / 434.79 MHz":
            f"{model[0]:.2f} / {np.interp(CARRIER_HZ/1e6, megahertz, model):.2f} / {model[-1]:.2f} dB",
        "Model gain flatness across the band": f"{flatness:.2f} dB",
        "Transistor gain at 433.92 MHz": f"{transistor:.2f} dB",
    }


def plot_noise(out):
    parts = [("track_folded_db", "folded at HOLD, source and circuit"), ("track_ktc_db", "hold kT/C"),
             ("track_buffer_db", "hold buffer")]
    figures = {run.corner: run_figures(out, run) for run in NF_RUNS}
    shares = {corner: {name: 10**(figures[corner][name]/10) for name, _ in parts} for corner in CORNERS}

    figure, axes = new_figure()
    positions = np.arange(len(CORNERS))
    base = np.zeros(len(CORNERS))
    for (name, label), colour in zip(parts, ["C0", "C1", "C2"]):
        values = np.array([shares[corner][name] for corner in CORNERS])
        axes.bar(positions, values, 0.5, bottom=base, color=colour, label=label)
        base += values
    for position, corner in zip(positions, CORNERS):
        axes.annotate(f"NF {figures[corner]['nf_track_db']:.2f} dB", (position, base[position]), xytext=(0, 3),
                      textcoords="offset points", ha="center", fontsize=8)
    axes.set_xticks(positions, CORNERS)
    axes.set_ylim(0, base.max()*1.15)
    axes.set_ylabel("Noise factor, parts (linear)")
    axes.set_title("Track-state noise figure's parts on a 290 K source")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7.5, loc="upper left")
    logs = [case_folder(out, run) / "command.log" for run in NF_RUNS]
    save(figure, "ds_noise.png",
         f"Source: {CORE}, signoff sim {SIGNOFF} nf; runs {relative(out)}/nf_typical, nf_slow, nf_fast, "
         f"{run_date(logs)}.")

    summary = {}
    for corner in CORNERS:
        values = figures[corner]
        listed = ", ".join(f"{label} {shares[corner][name]:.2f}" for name, label in parts)
        summary[f"Track-state NF parts, {corner}"] = (
            f"{listed}, NF {values['nf_track_db']:.2f} dB (hold-state estimate, short aperture, "
            f"{values['nf_db_short']:.2f} dB)")
    return summary


def plot_wake(out):
    figures = run_figures(out, WAKE_RUN)
    case = case_folder(out, WAKE_RUN)
    data = np.loadtxt(case / "wake_trace.dat")
    time_us = data[:, 0]*1e6
    ready, ifout, power_down = data[:, 1], data[:, 3], data[:, 5]
    release_us = figures["t_release"]*1e6
    ready_us = release_us + figures["ready_rise_us"]
    settled_us = release_us + figures["if_settled_us"]
    final = figures["if_final_mv"]/1e3

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                          gridspec_kw={"height_ratios": [1, 2]})
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.2, hspace=0.08)

    # PD and READY
    upper.plot(time_us, power_down, color="0.5", label="PD")
    upper.plot(time_us, ready, color="C3", label="READY")
    upper.set_ylabel("V")
    upper.legend(fontsize=7.5, loc="center right")

    # IFOUT and its settling band
    lower.axhspan(final - 5e-3, final + 5e-3, color="0.85", label="final IF DC +/- 5 mV")
    lower.plot(time_us, ifout, color="C0", linewidth=0.8, label="IFOUT")
    for axes in (upper, lower):
        axes.axvline(release_us, color="0.4", linestyle=":", linewidth=1)
        axes.axvline(ready_us, color="C3", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    lower.annotate(f"IF within 5 mV\n{figures['if_settled_us']:.2f} us after release", (settled_us, final),
                   xytext=(20, -60), textcoords="offset points", fontsize=8,
                   arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    lower.annotate(f"READY {figures['ready_rise_us']:.2f} us\nafter release", (ready_us, 0.1),
                   xytext=(8, 0), textcoords="offset points", fontsize=8)
    lower.set_xlim(0, time_us[-1])
    lower.set_xlabel("Time (us); PD falls at 1 us")
    lower.set_ylabel("IFOUT (V)")
    lower.legend(fontsize=7.5, loc="lower right")
    upper.set_title("Wake from power-down at typical, no carrier")
    save(figure, "ds_wake.png",
         f"Source: {CORE}, sequencer's kit cells on schematic; signoff sim {TRACES} wake_trace, run "
         f"{relative(out)}/wake_typical, {run_date([case / 'wake_trace.dat'])}.")
    return {
        "Release to READY": f"{figures['ready_rise_us']:.3f} us",
        "Release to IF DC within 5 mV": f"{figures['if_settled_us']:.3f} us",
        "IF DC final": f"{figures['if_final_mv']:.1f} mV",
        "READY rises": f"{figures['ready_rises']:.0f}",
    }


def crossing(rates, low, high):
    if rates[low] > TARGET_BER >= rates[high] > 0:
        fraction = (math.log10(TARGET_BER) - math.log10(rates[low]))/(math.log10(rates[high]) - math.log10(rates[low]))
        return low + fraction*(high - low)
    return None


def plot_sensitivity(out, fine):
    coarse = bit_error_rates(out, OOK_LEVELS_DBM, COARSE_BITS)
    refined = fine_rates(out) if fine else {}
    rates, basis = (refined, f"{FINE_BITS:,} bits") if fine else (coarse, f"{COARSE_BITS:,} bits")
    low, high = bracket(rates)
    level = crossing(rates, low, high)

    figure, axes = new_figure()
    measured = [level_dbm for level_dbm in OOK_LEVELS_DBM if coarse[level_dbm] > 0]
    silent = [level_dbm for level_dbm in OOK_LEVELS_DBM if coarse[level_dbm] == 0]
    axes.semilogy(measured, [coarse[level_dbm] for level_dbm in measured], "o-", color="C0", markersize=4,
                  label=f"model, {COARSE_BITS:,} bits a level")
    if refined:
        shown = [level_dbm for level_dbm in refined if refined[level_dbm] > 0]
        axes.semilogy(shown, [refined[level_dbm] for level_dbm in shown], "s", color="C3", markersize=6,
                      fillstyle="none", label=f"model, {FINE_BITS:,} bits")

    # target and its crossing
    axes.axhline(TARGET_BER, color="k", linestyle="--", linewidth=0.8, label="1e-3")
    if level is not None:
        axes.axvline(level, color="0.4", linestyle=":", linewidth=1)
        axes.annotate(f"{level:.1f} dBm", (level, TARGET_BER), xytext=(5, 8), textcoords="offset points", fontsize=8)
    if silent:
        contiguous = silent == list(range(silent[0], silent[-1] + 1)) and len(silent) > 1
        where = f"{silent[0]} to {silent[-1]}" if contiguous else ", ".join(str(level_dbm) for level_dbm in silent)
        axes.text(0.98, 0.95, f"no errors at {where} dBm\nin {COARSE_BITS:,} bits", transform=axes.transAxes,
                  ha="right", va="top", fontsize=8)
    axes.set_xlim(OOK_LEVELS_DBM[0] - 1, OOK_LEVELS_DBM[-1] + 1)
    axes.set_xlabel("Available input power at the port (dBm), 433.92 MHz")
    axes.set_ylabel("Bit error rate")
    axes.set_title("OOK at 10 kb/s, energy detector on IFOUT")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7.5, loc="lower left")
    logs = [ook_log(out, level_dbm, COARSE_BITS) for level_dbm in OOK_LEVELS_DBM]
    logs += [ook_log(out, level_dbm, FINE_BITS) for level_dbm in refined]
    save(figure, "ds_sensitivity.png",
         f"Model: ook_tb on the typical fit of {relative(out)}/model_typical, noise on, data seed 7; logs in "
         f"{relative(model_folder(out))}, {run_date(logs)}.")

    summary = {f"BER at {level_dbm} dBm, {COARSE_BITS} bits": f"{coarse[level_dbm]:.2e}"
               for level_dbm in OOK_LEVELS_DBM}
    for level_dbm, rate in refined.items():
        summary[f"BER at {level_dbm} dBm, {FINE_BITS} bits"] = f"{rate:.2e}"
    summary["1e-3 crossing"] = f"between {low} and {high} dBm" if level is None \
        else f"{level:.2f} dBm, from {basis}"
    return summary


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Make the datasheet's figures.")
    parser.add_argument("--out", default="build/datasheet", help="folder of the runs")
    parser.add_argument("--plot-only", action="store_true", help="plot from the runs already in --out")
    parser.add_argument("--figure", action="append", choices=sorted(FIGURE_RUNS),
                        help="make this figure only; repeat for more")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the signoff runs in --out that already hold their figures")
    parser.add_argument("--coarse-only", action="store_true",
                        help=f"skip the {FINE_BITS:,}-bit runs around the bit error rate of {TARGET_BER}")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    arguments = parser.parse_args()

    out = (ROOT / arguments.out).resolve()
    chosen = arguments.figure or list(FIGURE_RUNS)
    needs_model = any(name in chosen for name in ["gain_level", "gain_band", "sensitivity"])
    IMAGES.mkdir(parents=True, exist_ok=True)

    try:
        # runs
        if not arguments.plot_only:
            out.mkdir(parents=True, exist_ok=True)
            runs = []
            for name in chosen:
                runs += [run for run in FIGURE_RUNS[name] if run not in runs and run != MODEL_FIT]

            # The model's chain, its fit and then its serial runs, holds one of the slots beside the benches;
            # with a single slot it runs first.
            failures = []
            beside = needs_model and arguments.jobs > 1
            with concurrent.futures.ThreadPoolExecutor(max_workers=1) as model_lane:
                model_future = model_lane.submit(run_model_curves, out, chosen, arguments) if needs_model else None
                if needs_model and not beside:
                    concurrent.futures.wait([model_future])
                try:
                    run_in_parallel([(run.folder, run_signoff, (out, run, arguments.reuse)) for run in runs],
                                    max(1, arguments.jobs - (1 if beside else 0)))
                except DatasheetError as error:
                    failures.append(str(error))
                if model_future is not None:
                    try:
                        model_future.result()
                    except DatasheetError as error:
                        failures.append(f"model: {error}")
            if failures:
                raise DatasheetError("\n".join(failures))

        # figures
        summary = {}
        plots = {
            "s11": plot_s11,
            "gain_level": plot_gain_level,
            "gain_band": plot_gain_band,
            "noise": plot_noise,
            "wake": plot_wake,
            "sensitivity": lambda folder: plot_sensitivity(folder, not arguments.coarse_only),
        }
        for name in chosen:
            summary.update(plots[name](out))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    width = max(len(key) for key in summary)
    for key, value in summary.items():
        print(f"{key:<{width}}  {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
