# ----------------------------------------------------------------
# bench.py
# Command testbenches that calibrate before they measure
# ----------------------------------------------------------------
"""python3 -m rangegate.bench {jitter,headroom,gain}

Each bench writes one ngspice deck around the analog core into $SIGNOFF_DIR,
including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs it once, and prints its
figures. None of them runs the trim search on the ring, which costs minutes
of ring simulation. Each searches the trim on the chain's own delay, takes
the trim code that bounds its figure, or a ratio that the search does not
change, and says so.
"""
import os
import re
import subprocess
import sys
from pathlib import Path


from .jitter import jitter_rms
from .waves import WaveError, print_figures, read_table

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["rangegate_core"]

# Code DAC weights by their tail nodes. The DAC is simulated from its
# extracted layout, whose devices are renumbered, so each weight is judged
# on a one-finger copy held at its tail's voltage.
CODE_TAILS = ["base", "tail0", "tail1", "tail2", "tail3", "tail4"]
GAIN_TAILS = ["tail0", "tail1", "tail2", "tail3", "tail4"]
LARGEST_GAIN = 5

# trim DAC units and cascodes, in the schematic's names
DAC_UNITS = [("xtrim.xno", "sg13_lv_nmos"), ("xtrim.xnc", "sg13_lv_nmos"),
             ("xtrim.xmif", "sg13_lv_pmos"), ("xtrim.xmof", "sg13_lv_pmos"),
             ("xtrim.xmo0", "sg13_lv_pmos"), ("xtrim.xmos7", "sg13_lv_pmos"),
             ("xtrim.xci", "sg13_lv_pmos"), ("xtrim.xco", "sg13_lv_pmos")]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- circuit

def circuit(trigger_low_ns=None):
    """The analog core with bench-driven trim, code, ring enable and trigger."""
    lines = [
        ".param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0",
        ".param code4=0 code3=0 code2=0 code1=0 code0=0 ring=1 vhold=0.3",
        ".param gain2=0 gain1=0 gain0=0",
        "VDD  vdd 0 {vdd}",
        "IREF vdd iref 10u",
    ]
    for bit in range(5, -1, -1):
        lines += [f"VT{bit} trim_source{bit} 0 {{trim{bit}*vdd}}",
                  f"XBT{bit} trim{bit} trim_source{bit} vdd 0 sg13g2_buf_1"]
    for bit in range(4, -1, -1):
        lines += [f"VC{bit} code_source{bit} 0 {{code{bit}*vdd}}",
                  f"XBC{bit} code{bit} code_source{bit} vdd 0 sg13g2_buf_1"]
    for bit in range(2, -1, -1):
        lines += [f"VG{bit} gain_source{bit} 0 {{gain{bit}*vdd}}",
                  f"XBG{bit} gain{bit} gain_source{bit} vdd 0 sg13g2_buf_1"]
    lines += [
        "VEN  enable_source 0 PWL(0 0 10n 0 10.1n {ring*vdd})",
        "XBEN ring_en enable_source vdd 0 sg13g2_buf_1",
    ]
    if trigger_low_ns is None:
        lines.append("VTRIG trig_source 0 {vdd}")
    else:
        start, stop = trigger_low_ns
        lines.append(f"VTRIG trig_source 0 PWL(0 {{vdd}} {start}n {{vdd}} {start + 0.05:.2f}n 0 "
                     f"{stop}n 0 {stop + 0.05:.2f}n {{vdd}})")
    lines += [
        "RTRIG trig_source trig 50",
        "XDUT vdd 0 iref trig trim5 trim4 trim3 trim2 trim1 trim0",
        "+ code4 code3 code2 code1 code0 gain2 gain1 gain0 ring_en ring_clk out rangegate_core",
        "XLOAD out 0 cap_cmim w=6.3u l=6.3u",
        "XRING_LOAD ring_clk_buffered ring_clk vdd 0 sg13g2_buf_1",
    ]
    return lines


# ---------------------------------------------------------------- running

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    text = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    text += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def run_deck(name, body, control):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    spiceinit(folder)
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = [f"Range gate {name} testbench",
            f".include {header}",
            f".include {netlist}",
            f".include {stdcells}"]
    deck += [f".include {ROOT / 'spice' / (parent + '.spice')}" for parent in PARENTS]
    deck += [".option method=gear reltol=1e-4", *body, ".control", *control, ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"ngspice exited {status}, see {log}")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "measure" not in line.lower()]
    failed = [line for line in text.splitlines() if "failed!" in line]
    if errors or failed:
        raise BenchError(f"ngspice reported: {(errors + failed)[0].strip()} (see {log})")
    return text


def values(text, names):
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not matches:
            raise BenchError(f"the deck printed no {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise BenchError(f"{name} is not a number: {matches[-1]}") from None
    return found


# ---------------------------------------------------------------- benches

def chain_measure(prefix):
    """Control lines that trigger the chain once and measure its delay."""
    return [
        "tran 1n 30n",
        "let vh = 0.5*v(vdd)[0]",
        "meas tran trig_fall when v(trig_source)=$&vh fall=1",
        "meas tran out_fall when v(out)=$&vh fall=1",
        "meas tran mid_fall when v(xdut.mid_dly)=$&vh fall=1",
        "meas tran in_fall when v(xdut.in_b)=$&vh fall=1",
        "meas tran dly_fall when v(xdut.dly)=$&vh fall=1",
        f"let {prefix}_delay = out_fall - trig_fall",
        f"let {prefix}_ramp = ((mid_fall - in_fall) + (dly_fall - mid_fall))/2",
        f"echo \"{prefix}_delay_s = $&{prefix}_delay\"",
        f"echo \"{prefix}_ramp_s = $&{prefix}_ramp\"",
    ]


def device_params(name, block="starved_cell"):
    """Model and sizes of one device of a block, read from its schematic."""
    for line in (ROOT / f"spice/{block}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == name:
            return " ".join(fields[5:])
    raise BenchError(f"no device {name} in spice/{block}.spice")


def unit_copies():
    """One code DAC unit finger per weight, gate on VNM, drain held at the weight's tail."""
    unit = device_params("XU0", "code_dac")
    lines = []
    for tail in CODE_TAILS:
        lines += [f"XUNIT_{tail} unit_{tail} xdut.vnm 0 0 {unit}",
                  f"EUNIT_{tail} unit_{tail} 0 xdut.xcode.{tail} 0 1"]
    gain_unit = device_params("XG0", "gain_dac")
    for tail in GAIN_TAILS:
        lines += [f"XGUNIT_{tail} gunit_{tail} xdut.xgain.vng 0 0 {gain_unit}",
                  f"EGUNIT_{tail} gunit_{tail} 0 xdut.xgain.{tail} 0 1"]
    return lines


def copies():
    """Two copies of a cell's starving device and pull-up switch.

    They share the bias line and sink into one noiseless sense resistor, so the
    sense voltage is the summed starving current of the two cells of the chain.
    """
    starve, switch = device_params("XMS"), device_params("XMSW")
    return [
        f"XSTARVE1 mid1 xdut.vstarve vdd vdd {starve}",
        f"XSWITCH1 sense 0 mid1 vdd {switch}",
        f"XSTARVE2 mid2 xdut.vstarve vdd vdd {starve}",
        f"XSWITCH2 sense 0 mid2 vdd {switch}",
        "RSENSE sense held 1 noisy=0",
        "VHOLD held 0 dc {vhold} ac 1",
    ]


def trim_lines(code):
    return [f"alterparam trim{bit} = {code >> bit & 1}" for bit in range(5, -1, -1)]


def code_lines(code):
    return [f"alterparam code{bit} = {code >> bit & 1}" for bit in range(4, -1, -1)]


def gain_lines(gain):
    return [f"alterparam gain{bit} = {gain >> bit & 1}" for bit in range(2, -1, -1)]


def trip_measure():
    """Control lines that take the ramp voltage at which the first cell trips.

    The starved cells are simulated from their extracted layout, whose inner
    nets carry flat names (xcell1_ramp).
    """
    return [
        "meas tran sense_fall when v(xdut.xquad.xcell1_sense)=$&vh fall=1",
        "meas tran trip find v(xdut.xquad.xcell1_ramp) at=sense_fall",
        "echo \"trip_voltage = $&trip\"",
    ]


def chain_search(target_delay=3.0e-9):
    """Control lines of a successive-approximation search on the chain delay.

    It ends on the largest trim whose code-0 delay is still at least the
    target, which is where the ring search leaves the chain to within the
    tracking error of the ring, and at trim 63 where the range runs out.
    """
    lines = ["set trim_code = 0"]
    for bit in (32, 16, 8, 4, 2, 1):
        lines += [f"let trial = $trim_code + {bit}", "set trial_code = \"$&trial\""]
        for position in range(5, -1, -1):
            lines += [f"let trim_bit = floor($trial_code/{1 << position}) % 2",
                      f"alterparam trim{position} = $&trim_bit"]
        lines += ["reset", *chain_measure("trial"),
                  f"if trial_delay >= {target_delay:.4e}", "  set trim_code = $trial_code", "end",
                  "destroy all"]
    lines.append("echo \"cal_trim = $trim_code\"")
    for position in range(5, -1, -1):
        lines += [f"let trim_bit = floor($trim_code/{1 << position}) % 2",
                  f"alterparam trim{position} = $&trim_bit"]
    return lines


def jitter_bench():
    """Jitter estimate at code 0 after a search of the trim on the chain delay."""
    control = ["alterparam ring = 0", *chain_search(), "reset", *chain_measure("chain"), *trip_measure(),
               "let hold = trip/2", "alterparam vhold = $&hold", "destroy all", "reset", "op",
               "let cell_current = abs(i(vhold))/2",
               "echo \"cell_current = $&cell_current\"",
               "noise v(sense,held) VHOLD dec 40 100 1g",
               "setplot noise1",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata noise.dat onoise_spectrum"]
    text = run_deck("jitter", circuit((2, 12)) + copies(), control)
    found = values(text, ["cal_trim", "chain_delay_s", "chain_ramp_s", "cell_current", "trip_voltage"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "noise.dat")
    rms = jitter_rms(table["frequency"], table["onoise_spectrum"], found["cell_current"],
                     found["chain_ramp_s"])
    return {
        "rms_ps": rms * 1e12,
        "trim": found["cal_trim"],
        "delay_ns": found["chain_delay_s"] * 1e9,
        "ramp_ns": found["chain_ramp_s"] * 1e9,
        "cell_current_ua": found["cell_current"] * 1e6,
    }


def headroom_bench():
    """Headroom of the starving device, its switch and the DAC at code 31, trim 63 and gain 5.

    Trim 63 and the largest gain are the most current any calibration can ask for. A copy of a
    cell's starving device and switch has its drain held at the ramp voltage
    where the first cell trips, taken from the chain in the same deck.
    """
    control = [*trim_lines(63), *code_lines(31), *gain_lines(LARGEST_GAIN), "alterparam ring = 0", "reset",
               *chain_measure("chain"), *trip_measure(),
               "alterparam vhold = $&trip", "destroy all", "reset", "op",
               "let starve = abs(@n.xstarve1.nsg13_lv_pmos[vds]) - abs(@n.xstarve1.nsg13_lv_pmos[vdss])",
               "let switch = v(mid1) - v(held)",
               "echo \"starve_margin = $&starve\"",
               "echo \"switch_drop = $&switch\"",
               *[line for tail in CODE_TAILS for line in (
                   f"let unit = @n.xunit_{tail}.nsg13_lv_nmos[vds] - @n.xunit_{tail}.nsg13_lv_nmos[vdss]",
                   f"echo \"unit_margin_{tail} = $&unit\"")],
               *[line for tail in GAIN_TAILS for line in (
                   f"let unit = @n.xgunit_{tail}.nsg13_lv_nmos[vds] - @n.xgunit_{tail}.nsg13_lv_nmos[vdss]",
                   f"echo \"gain_margin_{tail} = $&unit\"")],
               *[line for unit, model in DAC_UNITS for line in (
                   f"let unit = abs(@n.xdut.{unit}.n{model}[vds]) - abs(@n.xdut.{unit}.n{model}[vdss])",
                   f"echo \"unit_margin_{unit.replace('.', '_')} = $&unit\"")]]
    text = run_deck("headroom", circuit((2, 12)) + copies() + unit_copies(), control)
    names = [f"unit_margin_{tail}" for tail in CODE_TAILS]
    names += [f"gain_margin_{tail}" for tail in GAIN_TAILS]
    names += [f"unit_margin_{unit.replace('.', '_')}" for unit, _ in DAC_UNITS]
    found = values(text, ["starve_margin", "switch_drop", "trip_voltage", *names])
    return {
        "starve_margin_mv": found["starve_margin"] * 1e3,
        "switch_drop_mv": found["switch_drop"] * 1e3,
        "dac_margin_mv": min(found[name] for name in names) * 1e3,
        "trip_v": found["trip_voltage"],
    }


def gain_bench():
    """Code-31 delay at every gain after a search of the trim on the chain delay.

    The gain is forced here, so the delays on both sides of each gain
    threshold can be read at one corner without the ring.
    """
    control = ["alterparam ring = 0", *chain_search(), "reset", *chain_measure("chain"), "destroy all",
               *code_lines(31)]
    for gain in range(LARGEST_GAIN + 1):
        control += [*gain_lines(gain), "reset", *chain_measure(f"gain{gain}"), "destroy all"]
    text = run_deck("gain", circuit((2, 8)), control)
    names = ["cal_trim", "chain_delay_s", *[f"gain{gain}_delay_s" for gain in range(LARGEST_GAIN + 1)]]
    found = values(text, names)
    result = {"trim": found["cal_trim"], "code0_ns": found["chain_delay_s"] * 1e9}
    for gain in range(LARGEST_GAIN + 1):
        result[f"code31_gain{gain}_ns"] = found[f"gain{gain}_delay_s"] * 1e9
    return result


BENCHES = {"jitter": jitter_bench, "headroom": headroom_bench, "gain": gain_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rangegate.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        result = BENCHES[argv[0]]()
    except (BenchError, WaveError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
