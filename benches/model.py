#!/usr/bin/env python3
import cmath
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
M = 31
LO_HZ = trim.LO_HZ
FULL_CODE = 31
FBB_REF = 15
PROCESSES = 2

# SWITCH TEST CURRENT
# The ideal full-code current of one slice into the 100 ohms that the output network presents,
# (2/pi) vdd / (M R). The switch run loads copies at a quarter to all of it.
DESIGN_OHMS = 100.0
LOAD_SHARES = (0.25, 0.5, 0.75, 1.0)
LOW_SUPPLY_STEP = 0.2
CURRENT_ITERATIONS = 6

# WINDOW
# The core run keeps the trim's window, where the LO buffer and the slices have settled.
CORE_WINDOW = trim.MACRO_WINDOW

# CORE RUNS
# Every core run is loaded by the output network. The plates' edges move with the current that
# their unit capacitors carry, which grows as fewer slices are enabled, so the sources come from
# runs at full code and at SHIFT_CODES. Code 16 runs in the agreement bench alone, to hold the
# model's phase there against the transistors'.
SHIFT_CODES = (8, 1)
CHECK_CODE = 16

# A disabled switch carries a small current, so it holds its plate with a lower resistance than the
# full-code fit. Its plates in the run at HOLD_CODE give that resistance and the plates' capacitance.
HOLD_CODE = 8

PLATE_MEASURES = [f"plate{slice}_{part}" for slice in range(M) for part in "iq"]
LOADED_MEASURES = {name: CORE_WINDOW for name in PLATE_MEASURES + [
    "lo_buffer_j", "slice_array_j", "bias_j", "lo_high_s", "fund_i", "fund_q", "network_j", "rf_i", "rf_q"]}
LOADED_OUTPUT = dict(trim.LOADED_OUTPUT, OUTPUT_MEASURES="\n".join([
    trim.LOADED_OUTPUT["OUTPUT_MEASURES"],
    "let rf_cos = v(rf_out)*lo_cos",
    "let rf_sin = v(rf_out)*lo_sin",
    "meas tran rf_i integ rf_cos from=@START@ to=@STOP@",
    "meas tran rf_q integ rf_sin from=@START@ to=@STOP@"]))

UNIT_MEASURES = {f"cu{slice}": None for slice in range(M)}
SWITCH_CONDITIONS = ("nom", "low", "fbb")
SWITCH_STATES = ("up", "down")
SWITCH_MEASURES = {f"v_{state}_{load}_{condition}": None for condition in SWITCH_CONDITIONS for state in SWITCH_STATES
                   for load in ["idle"] + [f"load{index + 1}" for index in range(len(LOAD_SHARES))]}
SWITCH_MEASURES |= {f"i_{state}_{condition}": None for condition in SWITCH_CONDITIONS for state in SWITCH_STATES}

MODEL_ROW = re.compile(r"^row (\d+) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


class ModelError(Exception):
    pass


# NETLIST UNDER TEST
def rf_out_capacitance(text, cell="slice_array"):
    """Capacitance from rf_out to ground and to each bottom plate b0..b30 in the cell's netlist."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    to_ground, to_plate = 0.0, [0.0] * M
    for line in lines:
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c") and "rf_out" in fields[1:3]:
            if len(fields) < 4:
                raise ModelError(f"{cell}: capacitor line {line!r} is incomplete")
            other = fields[2] if fields[1] == "rf_out" else fields[1]
            farads = spice_number(fields[3])
            plate = re.fullmatch(r"b(\d+)", other)
            if plate and int(plate.group(1)) < M:
                to_plate[int(plate.group(1))] += farads
            elif other != "rf_out":
                to_ground += farads
    if not found:
        raise ModelError(f"no subcircuit {cell} in the netlist under test")
    return to_ground, to_plate


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ModelError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def network_values(text):
    """Defaults of the output network's subcircuit line and its load resistor."""
    header = re.search(r"^\.subckt output_network\s+(.*)$", text, re.M | re.I)
    load = re.search(r"^Rload\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not header or not load:
        raise ModelError("output network: no .subckt output_network line or no Rload")
    values = dict(re.findall(r"(\w+)=(\S+)", header.group(1)))
    try:
        return {"l_series": spice_number(values["ls"]), "c_match": spice_number(values["cm"]),
                "l_match": spice_number(values["lm"]), "q_network": spice_number(values["q"]),
                "r_load": spice_number(load.group(1))}
    except KeyError as missing:
        raise ModelError(f"output network: no default for {missing}") from None


# BOTTOM PLATES
def plate_phasors(measures, window):
    """Amplitude (V peak) and delay (s) of each bottom plate's fundamental, delays unwrapped about slice 15."""
    duration = window[1] - window[0]
    omega = 2 * math.pi * LO_HZ
    phases, amplitudes = [], []
    for slice in range(M):
        in_phase, quadrature = measures[f"plate{slice}_i"], measures[f"plate{slice}_q"]
        amplitudes.append(2 * math.hypot(in_phase, quadrature) / duration)
        phases.append(math.atan2(quadrature, in_phase))
    centre = phases[M // 2]
    delays = []
    for phase in phases:
        step = (phase - centre + math.pi) % (2 * math.pi) - math.pi
        delays.append((centre + step) / omega)
    if min(amplitudes) <= 0:
        raise ModelError("a bottom plate does not switch")
    return amplitudes, delays


def phasor(in_phase, quadrature, window):
    """Complex amplitude against cos(wt), leading positive, from the integrals of v cos(wt) and
    v sin(wt) over whole periods."""
    return 2 * complex(in_phase, -quadrature) / (window[1] - window[0])


def source_phasors(measures, window, c_unit, c_plate, r_switch, slices):
    """Each given slice's source behind its switch in a loaded run: the plate plus the drop that the
    currents of the unit capacitor and of the plate's capacitance make across the switch,
    V_s = V_b + R (jwC_u (V_b - V_rf) + jwC_plate V_b)."""
    omega = 2 * math.pi * LO_HZ
    rf = phasor(measures["rf_i"], measures["rf_q"], window)
    sources = {}
    for slice in slices:
        plate = phasor(measures[f"plate{slice}_i"], measures[f"plate{slice}_q"], window)
        if abs(plate) <= 0:
            raise ModelError(f"the bottom plate of slice {slice} does not switch")
        current = 1j * omega * (c_unit[slice] * (plate - rf) + c_plate * plate)
        sources[slice] = plate + r_switch * current
    return sources


def hold_admittance(measures, window, c_unit, slices):
    """Mean admittance from a disabled slice's plate to ground, its switch and the plate's capacitance:
    the unit capacitor's current over the plate's voltage."""
    omega = 2 * math.pi * LO_HZ
    rf = phasor(measures["rf_i"], measures["rf_q"], window)
    total = 0
    for slice in slices:
        plate = phasor(measures[f"plate{slice}_i"], measures[f"plate{slice}_q"], window)
        if abs(plate) <= 0:
            raise ModelError(f"the bottom plate of disabled slice {slice} reads no fundamental")
        total += -1j * omega * c_unit[slice] * (plate - rf) / plate
    admittance = total / len(slices)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise ModelError(f"a disabled plate's admittance reads {admittance:.3g} S")
    return admittance


def amplitudes_delays(sources):
    """Amplitude and delay of the 31 sources, delays unwrapped about slice 15."""
    omega = 2 * math.pi * LO_HZ
    lags = [-cmath.phase(sources[slice]) for slice in range(M)]
    centre = lags[M // 2]
    delays = [(centre + (lag - centre + math.pi) % (2 * math.pi) - math.pi) / omega for lag in lags]
    return [abs(sources[slice]) for slice in range(M)], delays


def shift_points(full, lower):
    """(count, gain, delay) of the enabled sources against their own at full code, at full code and at
    each lower code, in rising order of count: the mean of their ratios."""
    omega = 2 * math.pi * LO_HZ
    points = [(M, 1.0, 0.0)]
    for code, sources in lower.items():
        if not sources:
            raise ModelError(f"no enabled source at code {code}")
        ratio = sum(sources[slice] / full[slice] for slice in sources) / len(sources)
        points.append((code, abs(ratio), -cmath.phase(ratio) / omega))
    return sorted(points)


def phase_difference_deg(phasor_a, phasor_b):
    """Phase of a less that of b, within +-180 degrees."""
    return math.degrees(cmath.phase(phasor_a / phasor_b))


def weakest_ratio(amplitudes):
    """The smallest plate fundamental over the median of the slices."""
    ordered = sorted(amplitudes)
    return ordered[0] / ordered[len(ordered) // 2]


def weak_slices(amplitudes, share=0.5):
    """Slices whose plate fundamental is below a share of the median."""
    median = sorted(amplitudes)[len(amplitudes) // 2]
    return [slice for slice, amplitude in enumerate(amplitudes) if amplitude < share * median]


def duty_pct(high_s, window):
    return 100 * high_s / (window[1] - window[0])


def slice_energy(array_j, network_j, switch_loss_w, static_w, periods):
    """Energy per LO period of one slice's NAND and drivers, from the loaded array: its supply less
    the power into the network, the switch loss and the leakage."""
    energy = ((array_j - network_j) / periods - (switch_loss_w + static_w) / LO_HZ) / M
    if energy <= 0:
        raise ModelError(f"slice energy reads {energy:.3g} J after the network's and the switches' share")
    return energy


# SWITCH
def chord_resistance(measures, state, condition, test_current):
    """Points (current, chord resistance) of one switch from the loaded copies."""
    idle = measures[f"v_{state}_idle_{condition}"]
    points = []
    for index, share in enumerate(LOAD_SHARES):
        current = share * test_current
        drop = abs(measures[f"v_{state}_load{index + 1}_{condition}"] - idle)
        points.append((current, drop / current))
    return points


def resistance_at(points, current):
    """Chord resistance at a current, linear between the loaded points."""
    points = sorted(points)
    if not points[0][0] <= current <= points[-1][0]:
        raise ModelError(f"switch current {current:.3g} A lies outside the tested {points[0][0]:.3g} to "
                         f"{points[-1][0]:.3g} A")
    for (low_i, low_r), (high_i, high_r) in zip(points, points[1:]):
        if current <= high_i:
            return low_r + (high_r - low_r) * (current - low_i) / (high_i - low_i)
    return points[-1][1]


def fit_on_resistance(r_nominal, r_low, r_biased, vdd, vdd_low, vbb):
    """K, Vt0 and gamma of r_on = 1 / (K (vdd - Vt0 + gamma vbb)) through three points."""
    g_nominal, g_low, g_biased = 1 / r_nominal, 1 / r_low, 1 / r_biased
    k = (g_nominal - g_low) / (vdd - vdd_low)
    if k <= 0:
        raise ModelError(f"on-resistance does not fall with supply ({r_low:.4g} to {r_nominal:.4g} ohm)")
    vt = vdd - g_nominal / k
    gamma = (g_biased - g_nominal) / (k * vbb)
    return k, vt, gamma


def fit_leakage(nominal, low, biased, vdd, vdd_low, vbb):
    """i_leak_0 and the voltages of its exponential growth with body bias and supply."""
    if min(nominal, low, biased) <= 0:
        raise ModelError("static current is not positive")
    return nominal, vbb / math.log(biased / nominal), (vdd - vdd_low) / math.log(nominal / low)


# MODEL IN ICARUS
def write_params(path, scalars, slices, points=()):
    with open(path, "w") as handle:
        for name, value in scalars.items():
            handle.write(f"{name} {value:.9e}\n")
        for name, values in slices.items():
            for slice, value in enumerate(values):
                handle.write(f"{name} {slice} {value:.9e}\n")
        for index, (count, gain, delay) in enumerate(points):
            handle.write(f"shift_count {index} {count}\nshift_gain {index} {gain:.9e}\nshift_delay {index} {delay:.9e}\n")


def read_model_rows(text):
    rows = {}
    for line in text.splitlines():
        match = MODEL_ROW.match(line.strip())
        if match:
            code, enabled = int(match.group(1)), int(match.group(2))
            values = [float(word) for word in match.groups()[2:]]
            if any(math.isnan(value) for value in values):
                raise ModelError(f"model gives NaN at code {code}")
            rows[code] = dict(zip(("pout_dbm", "supply_mw", "load_phase_deg", "rf_amp", "switch_current",
                                   "switch_loss_w"), values),
                              enabled=enabled)
    missing = sorted(set(range(32)) - set(rows))
    if missing:
        raise ModelError(f"model printed no row for codes {missing}")
    return rows


def run_model(folder, params, vdd, vbb):
    image = folder / "model_top.vvp"
    if not image.exists():
        sources = [TEMPLATES / "model_top.sv", ROOT / "rtl" / "scpa_decoder.sv", ROOT / "model" / "scpa_model.sv"]
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+scpa_params={params}", f"+vdd={vdd}", f"+vbb={vbb}"],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise ModelError(f"model run failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    return read_model_rows(done.stdout)


def ampm_deg(phases):
    """Spread of the load's phase over codes 1 to 31, unwrapped about code 31."""
    reference = phases[FULL_CODE]
    offsets = [(phases[code] - reference + 180) % 360 - 180 for code in range(1, 32)]
    return max(offsets) - min(offsets)


# BENCH
class ModelBench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vbb = float(environment["SIGNOFF_VREF"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
        except (KeyError, ValueError) as error:
            raise ModelError(f"signoff environment incomplete: {error}") from None
        self.lo_dbm = float(environment.get("SIGNOFF_LO_DBM", "0"))
        self.test_current = (2 / math.pi) * self.vdd / (M * DESIGN_OHMS)
        core = self.folder / "scpa_core_split.spice"
        core.write_text(trim.split_core((ROOT / "spice" / "scpa_core.spice").read_text()))
        self.common = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT, "SPLIT_CORE": core,
                       "CONDITIONS": "", "ITEST": f"{self.test_current:.6e}", "VBB": self.vbb}
        self.pool = ThreadPoolExecutor(PROCESSES)

    def start(self, name, template, measures, window=None, fbb=0, code=FULL_CODE, templates=TEMPLATES,
              output=LOADED_OUTPUT):
        # The output's measures carry the window's marks, so they go in before the window.
        fields = dict(self.common, SETTINGS=trim.settings(code, fbb, self.lo_dbm),
                      ENABLES=trim.enable_nodes(code)) | output
        if window:
            fields |= {"START": f"{window[0]:.6e}", "STOP": f"{window[1]:.6e}",
                       "END": f"{window[1] + 0.02 * (window[1] - window[0]):.6e}"}
        deck = trim.write_deck(self.folder, name, template, fields, templates)
        return self.pool.submit(trim.simulate, deck, measures)

    def block_runs(self, fbb_codes=(0, FBB_REF), codes=SHIFT_CODES):
        """Switch and unit capacitors, the loaded core at full code at each body-bias code, and at the
        lower codes at body-bias code 15."""
        switch = self.start("switch", "switch.spice", SWITCH_MEASURES)
        units = self.start("units", "units.spice", UNIT_MEASURES)
        full = {fbb: self.start(f"loaded_fbb{fbb:02d}", "core.spice", LOADED_MEASURES, CORE_WINDOW, fbb=fbb)
                for fbb in fbb_codes}
        lower = {code: self.start(f"loaded_fbb{FBB_REF:02d}_code{code:02d}", "core.spice", LOADED_MEASURES,
                                  CORE_WINDOW, fbb=FBB_REF, code=code) for code in codes}
        return switch, units, full, lower

    def parameters(self, switch, units, full, lower, decoder_mw=None):
        """Scalars, unit capacitors and the switch runs; a run at body-bias code 0 that was not made
        takes the values of code 15."""
        c_par, coupling = rf_out_capacitance(Path(self.netlist).read_text())
        network = network_values((ROOT / "benches" / "output_network.spice").read_text())
        units = units.result()
        self.c_unit = [units[f"cu{slice}"] + coupling[slice] for slice in range(M)]
        if min(self.c_unit) <= 0:
            raise ModelError("a unit capacitor reads zero or less")
        switch = switch.result()
        vdd_low = self.vdd - LOW_SUPPLY_STEP
        leak = [sum(switch[f"i_{state}_{condition}"] for state in SWITCH_STATES) / 2 for condition in SWITCH_CONDITIONS]
        i_leak_0, v_leak_bb, v_leak_dd = fit_leakage(leak[0], leak[1], leak[2], self.vdd, vdd_low, self.vbb)

        self.loaded = {fbb: job.result() for fbb, job in full.items()}
        self.lower = {code: job.result() for code, job in lower.items()}
        duration = CORE_WINDOW[1] - CORE_WINDOW[0]
        scalars = {"f_lo": LO_HZ, "vdd_ref": self.vdd, "vbb_ref": self.vbb, "c_par": c_par, "i_leak_0": i_leak_0,
                   "v_leak_bb": v_leak_bb, "v_leak_dd": v_leak_dd} | network
        scalars["e_lo"] = self.loaded[FBB_REF]["lo_buffer_j"] / (duration * LO_HZ)
        scalars["p_bias_on"] = self.loaded[FBB_REF]["bias_j"] / duration
        if 0 in self.loaded:
            scalars["p_bias_off"] = self.loaded[0]["bias_j"] / duration
        if decoder_mw is not None:
            scalars["p_decoder"] = 1e-3 * decoder_mw
        disabled = sorted(set(range(M)) - trim.thermometer(HOLD_CODE))
        self.hold = hold_admittance(self.lower[HOLD_CODE], CORE_WINDOW, self.c_unit, disabled)
        scalars["c_plate"] = self.hold.imag / (2 * math.pi * LO_HZ)
        return scalars, switch

    def sources(self, r_enabled, c_plate):
        """Per-slice amplitudes and delays at full code, and the shift points of the lower codes, with
        the sources taken behind the switch resistance that the fit gives at each body-bias code."""
        full = {fbb: source_phasors(run, CORE_WINDOW, self.c_unit, c_plate, r_enabled[fbb], range(M))
                for fbb, run in self.loaded.items()}
        lower = {code: source_phasors(run, CORE_WINDOW, self.c_unit, c_plate, r_enabled[FBB_REF],
                                      trim.thermometer(code))
                 for code, run in self.lower.items() if code in SHIFT_CODES}
        phasors = {fbb: amplitudes_delays(sources) for fbb, sources in full.items()}
        phasors.setdefault(0, phasors[FBB_REF])
        slices = {"amp_0": phasors[0][0], "amp_ref": phasors[FBB_REF][0], "delay_0": phasors[0][1],
                  "delay_ref": phasors[FBB_REF][1], "c_unit": self.c_unit}
        return slices, shift_points(full[FBB_REF], lower)

    def plate_summary(self):
        """The loaded run's plates and line duty, for a fit that fails."""
        amplitudes = plate_phasors(self.loaded[FBB_REF], CORE_WINDOW)[0]
        ordered = sorted(amplitudes)
        words = [f"loaded core run's plates {ordered[0]:.3g} to {ordered[-1]:.3g} V, median {ordered[M // 2]:.3g} V"]
        weak = weak_slices(amplitudes)
        if weak:
            words.append(f"slices {', '.join(map(str, weak))} below half the median")
        words.append(f"LO line duty {duty_pct(self.loaded[FBB_REF]['lo_high_s'], CORE_WINDOW):.1f}%")
        return ", ".join(words)

    def slice_energies(self, scalars, rows):
        """e_slice_0 and e_slice_ref from the loaded runs, less the switch loss that the model gives."""
        periods = (CORE_WINDOW[1] - CORE_WINDOW[0]) * LO_HZ
        static_w = M * self.vdd * scalars["i_leak_0"]
        energies = {fbb: slice_energy(run["slice_array_j"], run["network_j"], rows[fbb][FULL_CODE]["switch_loss_w"],
                                      static_w, periods) for fbb, run in self.loaded.items()}
        return {"e_slice_0": energies.get(0, energies[FBB_REF]), "e_slice_ref": energies[FBB_REF]}

    def solve_switch(self, scalars, switch):
        """Fit the switches at the full-code current that the model itself gives, and take the sources
        behind the fitted resistance, by fixed count, then take the slices' energy at the switch loss of
        that fit."""
        vdd_low = self.vdd - LOW_SUPPLY_STEP
        points = {(state, condition): chord_resistance(switch, state, condition,
                                                       self.test_current * (vdd_low / self.vdd if condition == "low" else 1))
                  for state in SWITCH_STATES for condition in SWITCH_CONDITIONS}
        currents = {0: 0.5 * self.test_current, FBB_REF: 0.5 * self.test_current}
        params = self.folder / "model_params.txt"
        try:
            for _ in range(CURRENT_ITERATIONS):
                fitted = {}
                for state, device in (("up", "p"), ("down", "n")):
                    r_nominal = resistance_at(points[(state, "nom")], currents[0])
                    r_low = resistance_at(points[(state, "low")], currents[0] * vdd_low / self.vdd)
                    r_biased = resistance_at(points[(state, "fbb")], currents[FBB_REF])
                    k, vt, gamma = fit_on_resistance(r_nominal, r_low, r_biased, self.vdd, vdd_low, self.vbb)
                    fitted |= {f"k_{device}": k, f"vt_{device}": vt, f"gamma_{device}": gamma,
                               f"r_{device}_0": r_nominal, f"r_{device}_ref": r_biased}
                r_enabled = {0: 0.5 * (fitted["r_p_0"] + fitted["r_n_0"]),
                             FBB_REF: 0.5 * (fitted["r_p_ref"] + fitted["r_n_ref"])}
                slices, shifts = self.sources(r_enabled, scalars["c_plate"])
                model_scalars = scalars | {name: value for name, value in fitted.items() if not name.startswith("r_")}
                model_scalars["hold_ratio"] = 1 / (self.hold.real * fitted["r_n_ref"])
                write_params(params, model_scalars, slices, shifts)
                rows = {fbb: run_model(self.folder, params, self.vdd, vbb) for fbb, vbb in ((0, 0.0), (FBB_REF, self.vbb))}
                currents = {fbb: rows[fbb][FULL_CODE]["switch_current"] for fbb in rows}
        except ModelError as error:
            raise ModelError(f"{error}; {self.plate_summary()}") from None
        write_params(params, model_scalars | self.slice_energies(model_scalars, rows), slices, shifts)
        rows = {fbb: run_model(self.folder, params, self.vdd, vbb) for fbb, vbb in ((0, 0.0), (FBB_REF, self.vbb))}
        return rows, fitted, currents, slices, shifts

    def write_codes(self, rows):
        """The model against code; at code 0 the array gives no output and the power reads -inf dBm."""
        with open(self.folder / "codes.csv", "w", newline="") as handle:
            table = csv.writer(handle, lineterminator="\n")
            table.writerow(["code", "pout_dbm", "supply_mw", "se_pct", "load_phase_deg"])
            for code in range(32):
                row = rows[code]
                pout_mw = 10 ** (row["pout_dbm"] / 10)
                table.writerow([code, f"{row['pout_dbm']:.3f}", f"{row['supply_mw']:.4f}",
                                f"{100 * pout_mw / row['supply_mw']:.3f}", f"{row['load_phase_deg']:.3f}"])

    def transistor_pout_dbm(self, run):
        return trim.dbm(trim.fundamental_mw(run["fund_i"], run["fund_q"], CORE_WINDOW[1] - CORE_WINDOW[0]))

    def load_phasor(self, run):
        return phasor(run["fund_i"], run["fund_q"], CORE_WINDOW)

    def agreement(self):
        switch, units, full, lower = self.block_runs(codes=SHIFT_CODES + (CHECK_CODE,))
        decoder = self.start("decoder", "decoder.spice", trim.DECODER_MEASURES, trim.DECODER_WINDOW,
                             templates=trim.TEMPLATES)
        decoder_mw = trim.decoder_mw(decoder.result(), self.vdd)
        scalars, switch = self.parameters(switch, units, full, lower, decoder_mw)
        rows, fitted, currents, slices, shifts = self.solve_switch(scalars, switch)
        self.write_codes(rows[FBB_REF])

        figures = {}
        errors = []
        for fbb in (0, FBB_REF):
            transistor = self.transistor_pout_dbm(self.loaded[fbb])
            model = rows[fbb][FULL_CODE]["pout_dbm"]
            figures[f"transistor_pout_fbb{fbb:02d}_dbm"] = transistor
            figures[f"model_pout_fbb{fbb:02d}_dbm"] = model
            errors.append(model - transistor)
        figures["pout_error_db"] = max(abs(error) for error in errors)
        figures["transistor_phase16_deg"] = phase_difference_deg(self.load_phasor(self.lower[CHECK_CODE]),
                                                                 self.load_phasor(self.loaded[FBB_REF]))
        model_rows = rows[FBB_REF]
        figures["model_phase16_deg"] = (model_rows[CHECK_CODE]["load_phase_deg"]
                                        - model_rows[FULL_CODE]["load_phase_deg"] + 180) % 360 - 180
        figures["transistor_pout16_dbm"] = self.transistor_pout_dbm(self.lower[CHECK_CODE])
        figures["model_pout16_dbm"] = model_rows[CHECK_CODE]["pout_dbm"]
        run = self.loaded[FBB_REF]
        supply_j = run["lo_buffer_j"] + run["slice_array_j"] + run["bias_j"]
        figures["transistor_supply_mw"] = trim.mean_mw(supply_j, CORE_WINDOW) + decoder_mw
        figures["model_supply_mw"] = model_rows[FULL_CODE]["supply_mw"]
        figures["model_ampm_deg"] = ampm_deg({code: model_rows[code]["load_phase_deg"] for code in range(1, 32)})
        figures |= {"r_p_ohm": fitted["r_p_ref"], "r_n_ohm": fitted["r_n_ref"],
                    "r_p_code0_ohm": fitted["r_p_0"], "r_n_code0_ohm": fitted["r_n_0"],
                    "switch_current_ma": 1e3 * currents[FBB_REF], "c_par_ff": 1e15 * scalars["c_par"],
                    "c_unit_ff": 1e15 * sum(slices["c_unit"]) / M}
        figures |= {f"shift_delay_code{count:02d}_ps": 1e12 * delay for count, _, delay in shifts if count < M}
        figures |= {"c_plate_ff": 1e15 * scalars["c_plate"], "r_hold_ohm": 1 / self.hold.real}
        return figures

    def ampm(self):
        # Only code 15 bears on the phase, and the model keeps its own decoder power.
        switch, units, full, lower = self.block_runs(fbb_codes=(FBB_REF,))
        scalars, switch = self.parameters(switch, units, full, lower)
        run = self.loaded[FBB_REF]
        loaded_plates = plate_phasors(run, CORE_WINDOW)[0]
        figures = {"core_pout_dbm": self.transistor_pout_dbm(run),
                   "weakest_plate_ratio": weakest_ratio(loaded_plates),
                   "lo_duty_pct": duty_pct(run["lo_high_s"], CORE_WINDOW)}
        rows, fitted, currents, slices, shifts = self.solve_switch(scalars, switch)
        phases = {code: rows[FBB_REF][code]["load_phase_deg"] for code in range(1, 32)}
        with open(self.folder / "ampm.csv", "w", newline="") as handle:
            table = csv.writer(handle, lineterminator="\n")
            table.writerow(["code", "phase_deg"])
            for code in range(1, 32):
                table.writerow([code, f"{(phases[code] - phases[FULL_CODE] + 180) % 360 - 180:.4f}"])
        delays = slices["delay_ref"]
        return figures | {"ampm_deg": ampm_deg(phases), "delay_spread_ps": 1e12 * (max(delays) - min(delays)),
                          "c_unit_spread_ff": 1e15 * (max(slices["c_unit"]) - min(slices["c_unit"]))}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("agreement", "ampm"):
        print("usage: model.py agreement|ampm", file=sys.stderr)
        return 2
    try:
        bench = ModelBench(os.environ)
        try:
            figures = bench.agreement() if sys.argv[1] == "agreement" else bench.ampm()
        finally:
            bench.pool.shutdown(cancel_futures=True)
    except (ModelError, trim.TrimError, OSError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
