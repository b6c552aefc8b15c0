# ----------------------------------------------------------------
# model_bench.py
# Fit of the real-number model and its check on transistors
# ----------------------------------------------------------------
"""python3 -m rangegate.model_bench

Simulates the analog core in $SIGNOFF_DIR through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, fits the model's parameters, writes model.params, runs the
SystemVerilog model over all 32 codes in Icarus and compares it with a
transistor sweep of the same codes at the same trim.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .bench import (BenchError, chain_search, circuit, code_lines, jitter_bench, run_deck,
                    trim_lines, values)
from .ring import startup
from .waves import WaveError, column, print_figures, read_table

ROOT = Path(__file__).resolve().parents[1]

# codes and trims of the fit, spread over the range
FIT_POINTS = [(0, 0), (31, 0), (0, 32), (12, 32), (31, 32), (0, 63), (31, 63)]
DIODE = "@n.xdut.xdiode.xpd.nsg13_lv_pmos[ids]"
RING_SPAN_NS = 200


# ---------------------------------------------------------------- transistor runs

def chain_lines(prefix):
    """One trigger of the chain: delay of the falling edge, then of the rising one."""
    return [
        "tran 1n 16n",
        "let vh = 0.5*v(vdd)[0]",
        "meas tran trig_fall when v(trig_source)=$&vh fall=1",
        "meas tran out_fall when v(out)=$&vh fall=1",
        "meas tran trig_rise when v(trig_source)=$&vh rise=1",
        "meas tran out_rise when v(out)=$&vh rise=1",
        f"let {prefix}_delay = out_fall - trig_fall",
        f"let {prefix}_rise = out_rise - trig_rise",
        f"echo \"{prefix}_delay_s = $&{prefix}_delay\"",
        f"echo \"{prefix}_rise_s = $&{prefix}_rise\"",
    ]


def current_lines(prefix):
    return ["op", f"let {prefix}_current = abs({DIODE})", f"echo \"{prefix}_current_a = $&{prefix}_current\""]


def chain_runs():
    """Fit points, the trim search on the chain, and the 32-code sweep at its trim."""
    control = ["alterparam ring = 0"]
    for code, trim in FIT_POINTS:
        prefix = f"fit_{code}_{trim}"
        control += [*trim_lines(trim), *code_lines(code), "reset", *current_lines(prefix),
                    "reset", *chain_lines(prefix), "destroy all"]
    control += [*code_lines(0), *chain_search()]
    for code in range(model.CODES):
        control += [*code_lines(code), "reset", *chain_lines(f"sweep_{code}"), "destroy all"]
    text = run_deck("model_chain", circuit((2, 8)), control)

    names = [f"fit_{code}_{trim}_{kind}" for code, trim in FIT_POINTS
             for kind in ("current_a", "delay_s")]
    names += ["cal_trim"] + [f"sweep_{code}_{kind}" for code in range(model.CODES)
                             for kind in ("delay_s", "rise_s")]
    found = values(text, names)
    points = [(code, trim, found[f"fit_{code}_{trim}_current_a"], found[f"fit_{code}_{trim}_delay_s"])
              for code, trim in FIT_POINTS]
    trim = int(round(found["cal_trim"]))
    sweep = np.array([found[f"sweep_{code}_delay_s"] for code in range(model.CODES)])
    return points, trim, sweep, found["sweep_0_rise_s"]


def ring_run(trim):
    """The ring at the calibrated trim, code 0: settled period."""
    control = [*trim_lines(trim), *code_lines(0), "alterparam ring = 1", "reset",
               "save v(ring_clk) v(enable_source)",
               f"tran 1n {10 + RING_SPAN_NS}n 0 50p",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata ring.dat v(ring_clk) v(enable_source)"]
    run_deck("model_ring", circuit(), control)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "ring.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    period, _ = startup(column(table, "time"), column(table, "v(ring_clk)"),
                        column(table, "v(enable_source)"), vdd)
    return period


# ---------------------------------------------------------------- SystemVerilog model

def sv_sweep(params_path, trim, folder):
    """Delays of the SystemVerilog model at every code and one trim, in seconds."""
    binary = folder / "model_sweep.vvp"
    sources = [ROOT / "model" / "rangegate_model.sv", ROOT / "model" / "rangegate_model_sweep.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "rangegate_model_sweep", "-o", str(binary),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+trim={trim}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model_sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model sweep exited {run.returncode}, see model_sweep.log")
    delays = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "code":
            delays[int(fields[1])] = float(fields[2]) * 1e-9
    if sorted(delays) != list(range(model.CODES)):
        raise BenchError("the model sweep did not print a delay for every code")
    return np.array([delays[code] for code in range(model.CODES)])


def max_error_pct(reference, other):
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.size == 0:
        raise BenchError("the sweeps to compare differ in length")
    if np.any(reference <= 0):
        raise BenchError("a transistor delay is not positive")
    errors = 100 * (other - reference) / reference
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), worst, errors


# ---------------------------------------------------------------- bench

def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    points, trim, sweep, rise = chain_runs()
    params = model.fit(points)
    period = ring_run(trim)
    jitter = jitter_bench()
    params.update({
        "overhead_ns": (period - sweep[0]) * 1e9,
        "rise_ns": rise * 1e9,
        "jitter_ps": jitter["rms_ps"],
        "ring_scale": 1.0,
    })
    path = folder / "model.params"
    model.write_params(path, params, [f"corner {corner}, calibrated trim {trim}",
                                      "written by python3 -m rangegate.model_bench"])
    predicted = sv_sweep(path, trim, folder)
    worst, code, errors = max_error_pct(sweep, predicted)
    with open(folder / "model_sweep.csv", "w") as handle:
        handle.write("code,transistor_ns,model_ns,error_pct\n")
        for index in range(model.CODES):
            handle.write(f"{index},{sweep[index] * 1e9:.5f},{predicted[index] * 1e9:.5f},{errors[index]:.4f}\n")
    return {
        "max_error_pct": worst,
        "worst_code": code,
        "trim": trim,
        "fixed_ns": params["fixed_ns"],
        "charge_fc": params["charge_fc"],
        "unit_ua": params["unit_ua"],
        "base_units": params["base_units"],
        "trim_exponent": params["trim_exponent"],
        "overhead_ns": params["overhead_ns"],
        "jitter_ps": params["jitter_ps"],
    }


def main(argv=None):
    try:
        result = bench()
    except (BenchError, WaveError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
