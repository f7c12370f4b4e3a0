"""Records of the fitted model at tt that are too long for CI: THD against level, and echoes."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import bench
import fit as fitting
import thd
from wrdata import DataError, read

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "bench" / "fixture.inc"
FREQ = 7e6

# THD sweep at the pad, peak
LEVELS_MV = [1, 2, 3, 5, 7, 10, 14, 20, 28, 40, 50, 60]
SETTINGS = {0: "highest gain", 1: "gain_lo"}
PAD_MV = 20

# Echo train: a 7 MHz Gaussian burst with 100% fractional bandwidth at -6 dB, every 10 us
# from 5 us, each 6 dB below the last.
WINDOW = 120e-6
ECHO_FIRST = 5e-6
ECHO_SPACING = 10e-6
ECHO_PEAK = 0.02
ECHO_STEP_DB = 6.0
ECHO_SIGMA = math.sqrt(2 * math.log(2)) / (math.pi * FREQ)
SAMPLE = 1 / (FREQ * 16)
SEED = 7


def osdi_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"


def pdk_osdi():
    path = osdi_folder() / "psp103.osdi"
    if not path.is_file():
        raise bench.BenchError(f"no PSP model at {path}")
    return path


def deck(title, header, card, osdi, setting, fixture=None, control=""):
    """Fixture, model and gain_lo level around a control section."""
    fixture = fixture if fixture is not None else FIXTURE.read_text()
    return "\n".join([
        title,
        f".include {header}",
        fixture,
        f".include {card}",
        f"Vgain_lo gain_lo_src 0 {{{setting}*vdd}}",
        "Rgain_lo gain_lo_src gain_lo 1k",
        "Nlna vdd 0 in ref outp outn gain_lo lna_fit",
        ".control",
        f"pre_osdi {pdk_osdi()}",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        control,
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    return bench.ngspice(path)


# THD against level

def thd_sweep(folder, header, card, osdi):
    results = {}
    period = 1 / FREQ
    for setting in SETTINGS:
        lines = ["op", "ac lin 1 7e6 7e6", "let ratio = abs(v(in))", "set ratio = $&ratio",
                 'echo "pad_ratio = $ratio"']
        for index, level in enumerate(LEVELS_MV):
            lines += [
                f"let amplitude = {level}e-3/$ratio",
                "alter @Vsig[sin] = [ 0 $&amplitude 7e6 0 ]",
                f"tran {period / 64:.9e} {15 * period:.9e} 0 {period / 256:.9e}",
                "linearize",
                "let out = v(outp) - v(outn)",
                "let pad = v(in)",
                f"wrdata thd_{setting}_{index} out pad",
                "destroy all",
            ]
        run(folder, f"thd_{setting}", deck(f"model THD sweep, gain_lo {setting}", header, card, osdi, setting,
                                             control="\n".join(lines)))
        rows = []
        for index, level in enumerate(LEVELS_MV):
            record = read(folder / f"thd_{setting}_{index}")
            out = thd.measure(record, "out", FREQ, 10, 5)
            pad = thd.measure(record, "pad", FREQ, 10, 5)
            rows.append({"pad_mv": pad["fund_mv"], "out_mv": out["fund_mv"], "thd_dbc": out["thd_dbc"],
                         "hd3_dbc": out["hd3_dbc"]})
        results[setting] = rows
    return results


def transistor_points(folder, run_folder):
    """THD of the whole path on transistors at 20 mV on the pad, in both settings.

    The highest gain is the model bench's own run. gain_lo takes one run of the same deck, in
    a folder of its own whose init loads the kit's compact models, as signoff does for the bench.
    """
    points = {0: thd.measure(read(run_folder / "path_tone"), "out", FREQ, bench.TONE_PERIODS, bench.TONE_HARMONICS)}

    work = folder / "transistors"
    work.mkdir(parents=True, exist_ok=True)
    models = sorted(osdi_folder().glob("*.osdi"))
    if not models:
        raise bench.BenchError(f"no compact models in {osdi_folder()}")
    (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in models))
    noise_run = bench.bench_include("noise_run.inc", work)
    bench.simulate("path", work, {"HEADER": run_folder / "header.spice", "NETLIST": run_folder / "cells.spice",
                                  "ROOT": ROOT, "NOISE_RUN": noise_run.name, "GAIN_LO": 1})
    points[1] = thd.measure(read(work / "path_tone"), "out", FREQ, bench.TONE_PERIODS, bench.TONE_HARMONICS)
    return points


def write_thd(results, points, png, summary, source):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for setting, label in SETTINGS.items():
        rows = results[setting]
        line, = axes.semilogx([row["pad_mv"] for row in rows], [row["thd_dbc"] for row in rows], marker="o",
                              label=f"model, {label}")
        axes.plot([PAD_MV], [points[setting]["thd_dbc"]], marker="s", markersize=9, linestyle="none",
                  markerfacecolor="none", color=line.get_color(), label=f"transistors, {label}")
    axes.set_xticks([1, 2, 5, 10, 20, 50])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("peak at the pad (mV)")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

    at_point = {setting: results[setting][LEVELS_MV.index(PAD_MV)] for setting in SETTINGS}
    lines = [
        "<!-- Generated by model/records.py (make model-thd); do not edit. -->",
        "",
        "# Model THD against level",
        "",
        f"THD of a 7 MHz tone against its peak at the pad, from the fitted Verilog-A model at tt, {source}.",
        "The model's second- and third-order terms are fitted at 20 mV on the pad in the highest setting. The",
        "squares are the whole path on transistors at 20 mV, from the same netlist and corner. The transistors",
        "clip from about 40 mV at the pad in the highest setting, which the model does not show, so its",
        "figures above about 30 mV there are not the channel's.",
        "",
        f"![THD against level]({png.name})",
        "",
        "| Setting | Model THD at 20 mV (dBc) | Transistors' THD at 20 mV (dBc) |",
        "|---|---|---|",
    ]
    for setting, label in SETTINGS.items():
        lines.append(f"| {label} | {at_point[setting]['thd_dbc']:.1f} | {points[setting]['thd_dbc']:.1f} |")
    for setting, label in SETTINGS.items():
        excess = at_point[setting]["thd_dbc"] - points[setting]["thd_dbc"]
        if abs(excess) > 1:
            lines += ["", f"At {label} the model's THD at 20 mV lies {abs(excess):.1f} dB "
                          f"{'above' if excess > 0 else 'below'} the transistors', so that curve is not the channel's."]
    lines += [
        "",
        "| Peak at the pad (mV) | Output, highest gain (mV) | THD, highest gain (dBc) | Output, gain_lo (mV) | THD, gain_lo (dBc) |",
        "|---|---|---|---|---|",
    ]
    for high, low in zip(results[0], results[1]):
        lines.append(f"| {high['pad_mv']:.3g} | {high['out_mv']:.4g} | {high['thd_dbc']:.1f} "
                     f"| {low['out_mv']:.4g} | {low['thd_dbc']:.1f} |")
    summary.write_text("\n".join(lines) + "\n")


# echo train

def echo_times():
    count = int((WINDOW - ECHO_FIRST) // ECHO_SPACING) + 1
    return [ECHO_FIRST + index * ECHO_SPACING for index in range(count)]


def echo_wave(time, scale):
    values = np.zeros_like(time)
    for index, start in enumerate(echo_times()):
        peak = scale * ECHO_PEAK * 10 ** (-index * ECHO_STEP_DB / 20)
        offset = time - start
        values += peak * np.exp(-offset**2 / (2 * ECHO_SIGMA**2)) * np.cos(2 * np.pi * FREQ * offset)
    return values


def source_fixture(time, values):
    """The bench fixture with its element source replaced by a PWL of the given samples."""
    text = FIXTURE.read_text()
    pattern = re.compile(r"^Vsig sig 0 .*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise bench.BenchError(f"{FIXTURE.name} has no single Vsig line to replace")
    pairs = "\n".join(f"+ {t:.6e} {v:.6e}" for t, v in zip(time, values))
    return pattern.sub(lambda match: f"Vsig sig 0 dc 0 ac 1 pwl(\n{pairs}\n+ )", text)


def echo_window(folder, header, card, osdi):
    # pad ratio and input noise at 7 MHz, with the element at 290 K
    control = "\n".join([
        "op",
        "ac lin 1 7e6 7e6",
        "let ratio = abs(v(in))",
        'echo "pad_ratio = $&ratio"',
        f".include {ROOT / 'bench' / 'element_290k.inc'}",
        "noise v(outp,outn) Vsig lin 1 7e6 7e6 1",
        "let source_noise = inoise_spectrum",
        "let output_noise = onoise_spectrum",
        'echo "source_noise = $&source_noise"',
        'echo "output_noise = $&output_noise"',
    ])
    log = run(folder, "echo_noise", deck("model echo window, noise at 7 MHz", header, card, osdi, 0, control=control))
    found = fitting.figures(log, ["pad_ratio", "source_noise"])

    # The transient is silent, so the noise is a seeded white source at the element sized to the
    # .noise density at 7 MHz, over the PWL's own Nyquist band.
    time = np.arange(0, WINDOW + SAMPLE / 2, SAMPLE)
    clean = echo_wave(time, 1 / found["pad_ratio"])
    generator = np.random.default_rng(SEED)
    noise = generator.normal(0, found["source_noise"] * math.sqrt(1 / (2 * SAMPLE)), time.shape)

    records = {}
    for name, values in (("echo_clean", clean), ("echo_noisy", clean + noise)):
        control = "\n".join([
            f"tran {SAMPLE / 4:.6e} {WINDOW:.6e} 0 {SAMPLE / 2:.6e}",
            "linearize",
            "let out = v(outp) - v(outn)",
            "let pad = v(in)",
            f"wrdata {name} out pad",
        ])
        run(folder, name, deck(f"model echo window, {name}", header, card, osdi, 0,
                               fixture=source_fixture(time, values), control=control))
        records[name] = read(folder / name)
    return found, records


def echo_figures(found, records):
    clean, noisy = records["echo_clean"], records["echo_noisy"]
    time = clean.time
    out = clean.column("out") - np.median(clean.column("out"))
    pad = clean.column("pad") - np.median(clean.column("pad"))

    # output noise in the gaps between echoes
    noisy_out = noisy.column("out") - np.mean(noisy.column("out"))
    gap = np.ones_like(noisy.time, dtype=bool)
    for start in echo_times():
        gap &= np.abs(noisy.time - start) > 1e-6
    gap &= noisy.time > 1e-6
    if np.count_nonzero(gap) < 1000:
        raise DataError("too few samples between the echoes for the noise floor")
    noise_rms = float(np.sqrt(np.mean(noisy_out[gap] ** 2)))

    rows = []
    for start in echo_times():
        near = np.abs(time - start) < 0.5e-6
        pad_peak = float(np.max(np.abs(pad[near])))
        out_peak = float(np.max(np.abs(out[near])))
        rows.append({"time_us": start * 1e6, "pad_mv": pad_peak * 1e3, "out_mv": out_peak * 1e3,
                     "snr_db": 20 * math.log10(out_peak / noise_rms)})
    return {"noise_rms_mv": noise_rms * 1e3, "source_noise_nv": found["source_noise"] * 1e9, "rows": rows}


def write_echo(figures, records, png, summary, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    noisy = records["echo_noisy"]
    figure, axes = plt.subplots(figsize=(7, 3), dpi=100)
    axes.plot(noisy.time * 1e6, (noisy.column("out") - np.mean(noisy.column("out"))) * 1e3, linewidth=0.4)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential output (mV)")
    axes.set_xlim(0, WINDOW * 1e6)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

    rows = figures["rows"]
    floor = next((row for row in rows if row["snr_db"] < 0), None)
    floor_text = (f"The first echo below the output noise is the one at {floor['time_us']:.0f} us "
                  f"({floor['pad_mv']:.3g} mV at the pad)." if floor else "Every echo stays above the output noise.")
    lines = [
        "<!-- Generated by model/records.py (make model-echo); do not edit. -->",
        "",
        "# Model receive window with echoes",
        "",
        f"A 120 us receive window at the highest gain, from the fitted Verilog-A model at tt, {source}.",
        f"The element sends a 7 MHz burst with 100% fractional bandwidth every {ECHO_SPACING * 1e6:.0f} us, "
        f"each {ECHO_STEP_DB:.0f} dB below the last,",
        f"from {ECHO_PEAK * 1e3:.0f} mV at the pad. The noise is a white source at the element "
        f"(seed {SEED}) of {figures['source_noise_nv']:.1f} nV/rtHz,",
        "the model's .noise density at 7 MHz referred to the element source with the element at 290 K,",
        "since ngspice devices are silent in a transient. The output noise between the echoes is "
        f"{figures['noise_rms_mv']:.3g} mV rms.",
        floor_text,
        "",
        f"![Receive window]({png.name})",
        "",
        "| Echo at (us) | Peak at the pad (mV) | Peak at the output (mV) | Peak over output noise (dB) |",
        "|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['time_us']:.0f} | {row['pad_mv']:.3g} | {row['out_mv']:.3g} | {row['snr_db']:.1f} |")
    summary.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("record", choices=["thd", "echo"])
    parser.add_argument("--run", required=True, help="model bench run folder at tt")
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--folder", required=True, help="work folder for the decks")
    parser.add_argument("--png", required=True)
    parser.add_argument("--summary", required=True)
    parser.add_argument("--source", required=True, help="the run that the record comes from, in words")
    args = parser.parse_args(argv)

    run_folder = Path(args.run).resolve()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = run_folder / "header.spice"
    card = run_folder / "lna_fit.model"
    osdi = Path(args.osdi).resolve()
    try:
        for path in (header, card, osdi):
            if not path.is_file():
                raise bench.BenchError(f"{path} is missing")
        if args.record == "thd":
            results = thd_sweep(folder, header, card, osdi)
            points = transistor_points(folder, run_folder)
            write_thd(results, points, Path(args.png), Path(args.summary), args.source)
        else:
            found, records = echo_window(folder, header, card, osdi)
            write_echo(echo_figures(found, records), records, Path(args.png), Path(args.summary), args.source)
    except (bench.BenchError, DataError, fitting.FitError, OSError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
