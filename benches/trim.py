#!/usr/bin/env python3
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "trim"
CORE_TEMPLATES = ROOT / "benches" / "model"

LO_HZ = 2.44e9
LO_PERIOD = 1 / LO_HZ
LOAD_OHMS = 50.0
FULL_CODE = 31
HALF_CODE = 16
FBB_CODES = range(16)
SWEEP_VDD = 1.4
SWEEP_CONDITIONS = f".temp 27\n.param vdd={SWEEP_VDD}"
PROCESSES = 4

# WINDOWS
# The code is loaded at 1 ns. A further 1 ns covers clock to enable at the slow corner, then
# the window starts after 40 LO periods, on a whole period, and holds 8 periods. The LO
# buffer's coupling networks take about 30 periods to settle at the slow process.
LOAD_EDGE = 1e-9
ENABLE_DELAY = 1e-9
SETTLE_PERIODS = 40
MEASURE_PERIODS = 8
START_PERIOD = math.ceil((LOAD_EDGE + ENABLE_DELAY) / LO_PERIOD) + SETTLE_PERIODS
MACRO_WINDOW = (START_PERIOD * LO_PERIOD, (START_PERIOD + MEASURE_PERIODS) * LO_PERIOD)

# The steady bench reads periods 480 to 488, about 200 ns after the enables, since at ss, 85 C and
# 1.4 V the LO buffer is still settling 40 periods after the LO starts. It takes body-bias code 15,
# which the trim keeps at every process (row trim_code).
STEADY_START_PERIOD = 480
STEADY_WINDOW = (STEADY_START_PERIOD * LO_PERIOD, (STEADY_START_PERIOD + MEASURE_PERIODS) * LO_PERIOD)
STEADY_FBB = 15

# The decoder's clock rises at 25 ns every 50 ns, and its window holds the whole period after the
# first. The code stays at 31, so every later period is the same.
CLOCK_PERIOD = 50e-9
DECODER_WINDOW = (CLOCK_PERIOD, 2 * CLOCK_PERIOD)

MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
WINDOW_WORDS = re.compile(r"from=\s*(\S+)\s+to=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                     r"|singular matrix|no such vector|could not find a valid modelname|unknown subckt"
                     r"|^undefined parameter|unable to open|^too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)


class TrimError(Exception):
    pass


# NGSPICE OUTPUT
def parse_measures(text, windows):
    """Values of the named measures in an ngspice log; windows maps a name to (start, stop) or None."""
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise TrimError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match or match.group(1) not in windows:
            continue
        name, word, rest = match.groups()
        if name in found:
            raise TrimError(f"measure {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise TrimError(f"measure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise TrimError(f"measure {name} is {word}")
        if windows[name] is not None:
            check_window(name, rest, windows[name])
        found[name] = value
    missing = sorted(set(windows) - set(found))
    if missing:
        raise TrimError(f"measures missing from the log: {', '.join(missing)}")
    return found


def check_window(name, rest, window):
    # A window past the end of the run gives a zero with from later than to, so the span is checked.
    match = WINDOW_WORDS.search(rest)
    if not match:
        raise TrimError(f"measure {name} has no window")
    start, stop = (float(word) for word in match.groups())
    allowance = 0.01 * (window[1] - window[0])
    if abs(start - window[0]) > allowance or abs(stop - window[1]) > allowance:
        raise TrimError(f"measure {name} spans {start:.4g} to {stop:.4g} s, not {window[0]:.4g} to {window[1]:.4g} s")


# FIGURES
def fundamental_mw(in_phase, quadrature, duration, ohms=LOAD_OHMS):
    """Power of the fundamental into ohms from the integrals of v cos(wt) and v sin(wt) over whole periods."""
    amplitude = 2 * math.hypot(in_phase, quadrature) / duration
    return 1e3 * amplitude ** 2 / (2 * ohms)


def dbm(milliwatts):
    if milliwatts <= 0:
        raise TrimError(f"no output power ({milliwatts} mW)")
    return 10 * math.log10(milliwatts)


def efficiency_pct(pout_mw, supply_mw):
    if supply_mw <= 0:
        raise TrimError(f"supply power is {supply_mw} mW")
    return 100 * pout_mw / supply_mw


def best_code(efficiencies):
    """The body-bias code of highest efficiency; on a tie the lower code wins, since it biases the wells less."""
    if not efficiencies:
        raise TrimError("no sweep results")
    return min(efficiencies, key=lambda code: (-efficiencies[code], code))


def mean_mw(joules, window):
    return 1e3 * joules / (window[1] - window[0])


def macro_figures(measures, decoder_mw, window=MACRO_WINDOW):
    """Output and supply power of a core run, with the decoder's power from its own run."""
    duration = window[1] - window[0]
    pout_mw = fundamental_mw(measures["fund_i"], measures["fund_q"], duration)
    supply_j = measures["lo_buffer_j"] + measures["slice_array_j"] + measures["bias_j"]
    supply_mw = mean_mw(supply_j, window) + decoder_mw
    return {"pout_mw": pout_mw, "pout_dbm": dbm(pout_mw), "supply_mw": supply_mw,
            "se_pct": efficiency_pct(pout_mw, supply_mw)}


def decoder_mw(measures, vdd):
    for name in ("en0_v", "en15_v", "en30_v"):
        if measures[name] < vdd / 2:
            raise TrimError(f"decoder did not load code 31 ({name} = {measures[name]:.3g} V)")
    if measures["decoder_j"] <= 0:
        raise TrimError(f"decoder energy is {measures['decoder_j']} J")
    return mean_mw(measures["decoder_j"], DECODER_WINDOW)


# SPLIT CORE
SUPPLY_GROUPS = {"lo_buffer": "vdd_lo", "slice_array_loaded": "vdd_array", "body_bias": "vdd_bias"}
SPLIT_PORTS = ["vdd_lo", "vdd_array", "vdd_bias"]


def split_core(text):
    """scpa_core as scpa_core_split, whose blocks take vdd from the port of their group."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    out, inside = [], False
    for line in lines:
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt" and fields[1] == "scpa_core":
            if fields.count("vdd") != 1:
                raise TrimError("scpa_core has no single vdd port")
            index = fields.index("vdd")
            out.append(" ".join([".subckt", "scpa_core_split"] + fields[2:index] + SPLIT_PORTS + fields[index + 1:]))
            inside = True
        elif key == ".ends" and inside:
            out.append(".ends scpa_core_split")
            inside = False
        elif inside and "vdd" in fields[1:]:
            cell = [field for field in fields if "=" not in field][-1]
            if key[0] != "x" or cell not in SUPPLY_GROUPS:
                raise TrimError(f"scpa_core: {fields[0]} on vdd belongs to no supply group")
            out.append(" ".join(SUPPLY_GROUPS[cell] if field == "vdd" else field for field in fields))
        elif inside:
            out.append(line)
    if not out or inside:
        raise TrimError("scpa_core: no complete .subckt scpa_core")
    return "\n".join(out) + "\n"


# DECKS
# The runs take the core on split supplies, loaded by the output network, with each enable held by
# a buffer as the decoder leaves it. The decoder holds its outputs in the window and draws only
# leakage there, so it is left out and its power comes from its own run.
CORE_MEASURES = {name: MACRO_WINDOW for name in ("fund_i", "fund_q", "lo_buffer_j", "slice_array_j", "bias_j")}
STEADY_MEASURES = {name: STEADY_WINDOW for name in CORE_MEASURES}
LOADED_OUTPUT = {
    "OUTPUT": "Vprobe rf_out network_in 0\nXnet network_in load 0 output_network",
    "SAVE_OUTPUT": "v(load) v(rf_out) i(vprobe)",
    "OUTPUT_MEASURES": "\n".join([
        "let load_i = v(load)*lo_cos",
        "let load_q = v(load)*lo_sin",
        "meas tran fund_i integ load_i from=@START@ to=@STOP@",
        "meas tran fund_q integ load_q from=@START@ to=@STOP@",
        "let p_network = v(rf_out)*i(vprobe)",
        "meas tran network_j integ p_network from=@START@ to=@STOP@"]),
}
DECODER_MEASURES = {"decoder_j": DECODER_WINDOW, "en0_v": None, "en15_v": None, "en30_v": None}


def thermometer(code):
    """Slices that the decoder enables at a code, from the centre out, alternately to each side."""
    if not 0 <= code <= FULL_CODE:
        raise TrimError(f"amplitude code {code} out of range")
    return {15 + (bit + 1) // 2 if bit % 2 else 15 - bit // 2 for bit in range(code)}


def enable_nodes(code):
    on = thermometer(code)
    return " ".join("en" if slice in on else "off" for slice in range(FULL_CODE))


def settings(code, fbb, lo_dbm):
    bits = [f"code{i}={(code >> i) & 1}" for i in range(5)] + [f"fbb{i}={(fbb >> i) & 1}" for i in range(4)]
    return f".param lo_dbm={lo_dbm}\n.param " + " ".join(bits)


def write_deck(folder, name, template, fields, templates=TEMPLATES):
    text = (templates / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise TrimError(f"{template}: {left.group()} was not filled")
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def simulate(deck, windows):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text()
    if done.returncode != 0:
        raise TrimError(f"{deck.name}: ngspice exited with {done.returncode}")
    try:
        return parse_measures(text, windows)
    except TrimError as error:
        raise TrimError(f"{deck.name}: {error}") from None


class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            common = {"HEADER": environment["SIGNOFF_HEADER"], "NETLIST": environment["SIGNOFF_NETLIST"],
                      "ROOT": ROOT}
        except (KeyError, ValueError) as error:
            raise TrimError(f"signoff environment incomplete: {error}") from None
        self.lo_dbm = float(environment.get("SIGNOFF_LO_DBM", "0"))
        core = self.folder / "scpa_core_split.spice"
        core.write_text(split_core((ROOT / "spice" / "scpa_core.spice").read_text()))
        self.common = common | {"SPLIT_CORE": core}
        self.pool = ThreadPoolExecutor(PROCESSES)

    def start(self, name, template, windows, conditions="", code=FULL_CODE, fbb=0):
        start, stop = next(window for window in windows.values() if window)
        fields = dict(self.common, CONDITIONS=conditions, SETTINGS=settings(code, fbb, self.lo_dbm))
        templates = TEMPLATES
        if template == "core.spice":
            fields |= LOADED_OUTPUT | {"ENABLES": enable_nodes(code)}
            templates = CORE_TEMPLATES
        fields |= {"START": f"{start:.6e}", "STOP": f"{stop:.6e}", "END": f"{stop + 0.02 * (stop - start):.6e}"}
        deck = write_deck(self.folder, name, template, fields, templates)
        return self.pool.submit(simulate, deck, windows)

    def run(self):
        # SWEEP AT 27 C AND 1.4 V, AND RUNS NEEDING NO TRIM
        sweep_decoder = self.start("sweep_decoder", "decoder.spice", DECODER_MEASURES, SWEEP_CONDITIONS)
        corner_decoder = self.start("decoder", "decoder.spice", DECODER_MEASURES)
        sweep = {fbb: self.start(f"sweep_fbb{fbb:02d}", "core.spice", CORE_MEASURES, SWEEP_CONDITIONS, fbb=fbb)
                 for fbb in FBB_CODES}
        untrimmed = self.start("code0_full", "core.spice", CORE_MEASURES, fbb=0)

        sweep_decoder_mw = decoder_mw(sweep_decoder.result(), SWEEP_VDD)
        swept = {fbb: macro_figures(job.result(), sweep_decoder_mw) for fbb, job in sweep.items()}
        trim = best_code({fbb: result["se_pct"] for fbb, result in swept.items()})

        # TRIMMED CODE AT THE CORNER
        peak = self.start("trimmed_full", "core.spice", CORE_MEASURES, fbb=trim)
        half = self.start("trimmed_code16", "core.spice", CORE_MEASURES, code=HALF_CODE, fbb=trim)

        corner_decoder_mw = decoder_mw(corner_decoder.result(), self.vdd)
        blocks = peak.result()
        peak = macro_figures(blocks, corner_decoder_mw)
        untrimmed = macro_figures(untrimmed.result(), corner_decoder_mw)
        half = macro_figures(half.result(), corner_decoder_mw)
        self.pool.shutdown()

        self.write_table(swept, trim)
        figures = {
            "trim_code": trim,
            "pout_dbm": peak["pout_dbm"],
            "supply_mw": peak["supply_mw"],
            "se_peak_pct": peak["se_pct"],
            "se_code0_pct": untrimmed["se_pct"],
            "se_gain_pct": peak["se_pct"] - untrimmed["se_pct"],
            "pout_code0_dbm": untrimmed["pout_dbm"],
            "se_code16_pct": half["se_pct"],
            "pout_code16_dbm": half["pout_dbm"],
            "decoder_mw": corner_decoder_mw,
            "lo_buffer_mw": mean_mw(blocks["lo_buffer_j"], MACRO_WINDOW),
            "slice_array_mw": mean_mw(blocks["slice_array_j"], MACRO_WINDOW),
            "bias_mw": mean_mw(blocks["bias_j"], MACRO_WINDOW),
        }
        figures |= {f"se_fbb{fbb:02d}_pct": result["se_pct"] for fbb, result in swept.items()}
        return figures

    def steady(self):
        """Full code and code 16 at body-bias code 15, read about 200 ns after the enables."""
        decoder = self.start("decoder", "decoder.spice", DECODER_MEASURES)
        full = self.start("steady_full", "core.spice", STEADY_MEASURES, fbb=STEADY_FBB)
        half = self.start("steady_code16", "core.spice", STEADY_MEASURES, code=HALF_CODE, fbb=STEADY_FBB)
        corner_decoder_mw = decoder_mw(decoder.result(), self.vdd)
        blocks = full.result()
        peak = macro_figures(blocks, corner_decoder_mw, STEADY_WINDOW)
        half = macro_figures(half.result(), corner_decoder_mw, STEADY_WINDOW)
        return {"pout_dbm": peak["pout_dbm"], "supply_mw": peak["supply_mw"], "se_peak_pct": peak["se_pct"],
                "pout_code16_dbm": half["pout_dbm"], "se_code16_pct": half["se_pct"], "decoder_mw": corner_decoder_mw,
                "lo_buffer_mw": mean_mw(blocks["lo_buffer_j"], STEADY_WINDOW),
                "slice_array_mw": mean_mw(blocks["slice_array_j"], STEADY_WINDOW)}

    def write_table(self, swept, trim):
        with open(self.folder / "trim_sweep.csv", "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(["fbb_code", "pout_dbm", "supply_mw", "se_pct", "trimmed"])
            for fbb, result in sorted(swept.items()):
                table.writerow([fbb, f"{result['pout_dbm']:.3f}", f"{result['supply_mw']:.4f}",
                                f"{result['se_pct']:.3f}", int(fbb == trim)])


def main():
    if sys.argv[1:] not in ([], ["steady"]):
        print("usage: trim.py [steady]", file=sys.stderr)
        return 2
    try:
        bench = Bench(os.environ)
        try:
            figures = bench.steady() if sys.argv[1:] == ["steady"] else bench.run()
        finally:
            bench.pool.shutdown(cancel_futures=True)
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
