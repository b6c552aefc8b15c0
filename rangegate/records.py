# ----------------------------------------------------------------
# records.py
# Long mismatch records of the real-number model
# ----------------------------------------------------------------
"""python3 -m rangegate.records MODEL MISMATCH CODE_DAC OUTPUT [RUN]

MODEL holds the model bench's folders (MODEL/CORNER/model.params), MISMATCH
the mismatch bench's samples at tt (tt_sample_N/post.log) and CODE_DAC the
code DAC bench's samples at tt (tt_sample_N/code_dac.dat). Draws the
samples, runs the calibration logic around the SystemVerilog model in
Icarus at each corner, and writes doc/records.rst and its plots to OUTPUT.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model
from .model_params import CORNERS, mismatch_samples
from .waves import WaveError, read_table

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 1000
SEED = 7
TARGET_NS = 3.0
CODE0_LIMIT = 0.05
CODE31_TARGET_NS = 1.0
CODE31_LIMIT = 0.10
WEIGHTS = [1, 2, 4, 8, 16]


# ---------------------------------------------------------------- spreads

def weight_spreads(folder):
    """Relative sigma of each code weight over the code DAC's samples.

    Each sample's weights are taken in its own units, (I(2^k) - I(0)) over
    (I(31) - I(0)) / 31, so a shift common to all units drops out.
    """
    folder = Path(folder)
    samples = sorted(folder.glob("tt_sample_*"))
    if len(samples) < 2:
        raise model.ModelError(f"{folder}: fewer than two code DAC samples at tt")
    errors = []
    for sample in samples:
        try:
            table = read_table(sample / "code_dac.dat")
        except WaveError as error:
            raise model.ModelError(str(error)) from None
        if "current" not in table or table["current"].size != model.CODES:
            raise model.ModelError(f"{sample}: code_dac.dat does not hold 32 currents")
        current = table["current"]
        unit = (current[-1] - current[0]) / (model.CODES - 1)
        if not unit > 0:
            raise model.ModelError(f"{sample}: the code DAC current does not rise")
        errors.append([(current[weight] - current[0]) / unit / weight - 1 for weight in WEIGHTS])
    return np.std(np.array(errors), axis=0, ddof=1)


def chain_spreads(samples):
    """Relative sigma of the chain delay and of the chain-to-ring ratio."""
    _, chain, period = samples.T
    ratio = chain / period
    return float(np.std(chain, ddof=1) / chain.mean()), float(np.std(ratio, ddof=1) / ratio.mean())


def draw(count, chain_sigma, ratio_sigma, weight_sigma, seed=SEED):
    """Sample table: number, charge scale, ring scale and the five weights."""
    rng = np.random.default_rng(seed)
    charge = 1 + chain_sigma * rng.standard_normal(count)
    ring = 1 / (1 + ratio_sigma * rng.standard_normal(count))
    weights = np.array(WEIGHTS) * (1 + np.asarray(weight_sigma) * rng.standard_normal((count, len(WEIGHTS))))
    return np.column_stack([np.arange(1, count + 1), charge, ring, weights])


# ---------------------------------------------------------------- runs

def run_samples(params_path, table, folder):
    """Trim, calibration cycles and 32 delays (ns) of each sample, from the model in Icarus."""
    folder = Path(folder)
    samples_path = folder / "samples.txt"
    np.savetxt(samples_path, table, fmt=["%d"] + ["%.8f"] * (table.shape[1] - 1))
    binary = folder / "records.vvp"
    sources = [ROOT / "rtl/rangegate_cal.sv", ROOT / "model/rangegate_model.sv",
               ROOT / "model/rangegate_records_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "rangegate_records_tb", "-o", str(binary),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise model.ModelError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+samples={samples_path}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or "records done" not in run.stdout:
        raise model.ModelError(f"the records testbench failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return parse_samples(run.stdout, table.shape[0])


def parse_samples(text, count):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "sample":
            continue
        if len(fields) != 7 + model.CODES or fields[2] != "trim" or fields[4] != "cycles":
            raise model.ModelError(f"unreadable sample line: {line[:80]}")
        try:
            rows.append([float(fields[3]), float(fields[5])] + [float(value) for value in fields[7:]])
        except ValueError:
            raise model.ModelError(f"not a number in: {line[:80]}") from None
    if len(rows) != count:
        raise model.ModelError(f"{len(rows)} samples came back, {count} were sent")
    rows = np.array(rows)
    trims, cycles, delays = rows[:, 0].astype(int), rows[:, 1].astype(int), rows[:, 2:]
    return trims, cycles, delays


# ---------------------------------------------------------------- figures

def yield_share(delays):
    """Share of samples with code 0 within 5% of 3.0 ns and code 31 within 10% of 1.0 ns."""
    delays = np.asarray(delays)
    code0 = np.abs(delays[:, 0] / TARGET_NS - 1) <= CODE0_LIMIT
    code31 = np.abs(delays[:, -1] / CODE31_TARGET_NS - 1) <= CODE31_LIMIT
    return float(np.mean(code0 & code31)), float(np.mean(code0)), float(np.mean(code31))


def worst_dnl(delays, nominal):
    """Each sample's largest step error against the nominal law's step, in those steps.

    nominal holds the law's delays at each sample's calibrated trim. Steps
    are falls of delay with code, so a reversal reads below -1.
    """
    delays = np.asarray(delays)
    nominal_steps = -np.diff(np.asarray(nominal), axis=-1)
    if np.any(nominal_steps <= 0):
        raise model.ModelError("the nominal delay does not fall at every code")
    errors = -np.diff(delays, axis=1) / nominal_steps - 1
    index = np.argmax(np.abs(errors), axis=1)
    return errors[np.arange(errors.shape[0]), index]


# ---------------------------------------------------------------- report

def write_report(output, run, spreads, results):
    chain_sigma, ratio_sigma, weight_sigma = spreads
    lines = [
        ".. Generated by python3 -m rangegate.records (make records), do not edit",
        "",
        f"The records below come from the real-number model in Icarus. Each corner runs {SAMPLES}",
        f"mismatch samples (seed {SEED}), each calibrated by the logic's trim search and then swept",
        f"over the 32 codes with the jitter off. Runs: {run}.",
        "",
        "Every corner takes its spreads from the transistor mismatch runs at tt. The chain",
        f"delay's sigma is {100 * chain_sigma:.2f}% and the chain-to-ring ratio's {100 * ratio_sigma:.2f}%",
        "(mismatch testbench, 30 samples). The code weights' sigmas are "
        + ", ".join(f"{100 * sigma:.2f}%" for sigma in weight_sigma),
        "for bits 0 to 4 (code DAC testbench on the extracted layout, 30 samples). The",
        "law's own scale drops out of each step's relative error, so the DNL differs little",
        "between corners.",
        "",
        "The calibration yield counts the samples whose code-0 delay lies within 5% of 3.0 ns",
        "and whose code-31 delay lies within 10% of 1.0 ns. The worst DNL is each sample's",
        "largest step error against the nominal law's step at that code and trim, where -1 is",
        "a step that does not fall.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Code 0 (ns), mean and sigma",
        "     - Code 31 (ns), mean and sigma",
        "     - Yield",
        "     - Code 0 within 5%",
        "     - Code 31 within 10%",
        "     - Worst DNL, median",
        "     - Worst DNL, largest",
    ]
    for corner, result in results.items():
        delays, dnl = result["delays"], result["dnl"]
        both, code0, code31 = yield_share(delays)
        lines += [
            f"   * - {corner}",
            f"     - {delays[:, 0].mean():.3f} +- {delays[:, 0].std(ddof=1):.3f}",
            f"     - {delays[:, -1].mean():.3f} +- {delays[:, -1].std(ddof=1):.3f}",
            f"     - {100 * both:.1f}%",
            f"     - {100 * code0:.1f}%",
            f"     - {100 * code31:.1f}%",
            f"     - {np.median(np.abs(dnl)):.3f}",
            f"     - {np.max(np.abs(dnl)):.3f}",
        ]
    (output / "records.rst").write_text("\n".join(lines) + "\n")


def plot(output, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    codes = np.arange(model.CODES)
    for corner, result in results.items():
        delays = result["delays"]
        line, = axes[0].plot(codes, delays.mean(axis=0), label=corner, linewidth=1)
        axes[0].fill_between(codes, delays.min(axis=0), delays.max(axis=0), color=line.get_color(), alpha=0.2)
        axes[1].hist(np.abs(result["dnl"]), bins=40, histtype="step", label=corner)
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("delay (ns)")
    axes[0].set_title("Delay, mean and range of samples", fontsize=9)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("worst |DNL| (steps)")
    axes[1].set_ylabel("samples")
    axes[1].set_title("Worst DNL per sample", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "plots" / "records.png")
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    model_folder, mismatch, code_dac, output = map(Path, argv[:4])
    run = argv[4] if len(argv) == 5 else "an unnamed run"
    try:
        chain_sigma, ratio_sigma = chain_spreads(mismatch_samples(mismatch))
        weight_sigma = weight_spreads(code_dac)
        table = draw(SAMPLES, chain_sigma, ratio_sigma, weight_sigma)
        results = {}
        with tempfile.TemporaryDirectory() as scratch:
            for corner in CORNERS:
                params_path = model_folder / corner / "model.params"
                params = model.read_params(params_path)
                trims, _, delays = run_samples(params_path, table, scratch)
                nominal = model.delay(params, np.arange(model.CODES)[None, :], trims[:, None]) * 1e9
                results[corner] = {"delays": delays, "dnl": worst_dnl(delays, nominal), "trims": trims}
        (output / "plots").mkdir(parents=True, exist_ok=True)
        write_report(output, run, (chain_sigma, ratio_sigma, weight_sigma), results)
        plot(output, results)
    except model.ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for corner, result in results.items():
        both, code0, code31 = yield_share(result["delays"])
        print(f"{corner}: yield {100 * both:.1f}%, code 0 {100 * code0:.1f}%, code 31 {100 * code31:.1f}%, "
              f"worst DNL largest {np.max(np.abs(result['dnl'])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
