#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jitter.py  --  random jitter estimate at 7.0 GHz
# ------------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np
from scipy import integrate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Loop and bench settings
# ------------------------------------------------------------------------------
REF_PERIOD    = 4e-9
RATIO         = 28
TARGET        = RATIO / REF_PERIOD
BAND_LOW      = 1e6
BAND_HIGH     = 125e6

# band search at the middle half of the window
FIRST_BAND    = 3
LEVELS        = (0.375, 0.5, 0.625)
SEARCH_START  = 3e-9
LEVEL_SPAN    = 1.6e-9
LEVEL_SETTLE  = 0.3e-9
SEARCH_CYCLES = 6
INJECTION     = 2e-6
MAX_TRIES     = 4

# impulse sensitivity: 24 phases, each kicked with CHARGE and then 2 CHARGE
PHASES        = 24
CHARGE        = 0.5e-15
KICK_WIDTH    = 1.5e-12
KICK_START    = 3e-9
KICK_GAP      = 4
SETTLE_CYCLES = 2.0
GUARD_CYCLES  = 0.1
LINEARITY     = (0.8, 1.25)
MAX_RESIDUAL  = 20e-15
JITTER_STEPS  = 200

# noise analyses
NOISE_SWEEP   = "dec 10 1e6 1e9"
SHUNT         = 1e10
HOLD_START    = 3e-9
HOLD_SPAN     = 0.1e-9
HOLD_RAMP     = 10e-12
HOLD_STEP     = 5e-12
PROBE         = 1.0
FEED          = 1.0
MAX_FILLED    = 1

# supply noise, white over the band, and the pushing runs at 1 % either way
SUPPLY_NOISE  = 100e-9
SUPPLY_STEP   = 0.01
PUSH_START    = 3e-9
PUSH_CYCLES   = 10
PUSH_STEP     = 2.5e-12
SUPPLIES      = ("vvco", "vload", "vbias", "vdrv")

# Devices of the vco's V-I converter; the rest of the cell is the ring. The
# nbias mirror moves the NMOS sources alone, so its noise goes through the
# measured df/dv of nbias instead of Kvco.
VI_DEVICES    = ("nmb0", "nmb1", "nmf0", "rf0", "nmv0", "rv0", "nmp0", "nmp1", "nmn0")
NBIAS_DEVICES = ("nmp1", "nmn0")
STAGES        = 3

SOURCES       = ("pump", "filter", "bias", "vi", "ring")

COMPONENTS    = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising):
    """Times where value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise BenchError("crossings need two equal, one-dimensional series")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise BenchError("waveform holds non-finite values or time does not increase")
    if rising:
        index = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.where((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def phase_shifts(sets, kicks, period, settle=SETTLE_CYCLES, guard=GUARD_CYCLES):
    """Period and time shift of every kick, by one least-squares fit.

    Each set holds the crossings of one kind (node and edge), one a cycle. A
    crossing is modelled as n T + offset of its kind + the shifts of all kicks
    before it. Crossings within settle periods after a kick or guard periods
    before one are left out.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise BenchError("kick times must be given in increasing order")
    rows = []
    for kind, times in enumerate(sets):
        times = np.asarray(times, dtype=float)
        for count, moment in enumerate(times):
            before = np.searchsorted(kicks, moment)
            if before > 0 and moment - kicks[before - 1] < settle * period:
                continue
            if before < len(kicks) and kicks[before] - moment < guard * period:
                continue
            rows.append((kind, count, before, moment))
    kinds = len(sets)
    used = {row[2] for row in rows}
    if any(gap not in used for gap in range(len(kicks) + 1)):
        raise BenchError("a gap between kicks holds no settled crossing")
    matrix = np.zeros((len(rows), 1 + kinds + len(kicks)))
    target = np.zeros(len(rows))
    for line, (kind, count, before, moment) in enumerate(rows):
        matrix[line, 0] = count
        matrix[line, 1 + kind] = 1.0
        matrix[line, 1 + kinds:1 + kinds + before] = 1.0
        target[line] = moment
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    residual = target - matrix @ solution
    return solution[0], solution[1 + kinds:], float(np.std(residual))


def lock_point(levels, frequencies, target):
    """Band step (+1 slower, -1 faster, 0 here), vctl and Kvco at target.

    A quadratic through the measured points gives vctl and its slope there.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) != 3 or frequencies.shape != levels.shape or not np.all(np.isfinite(frequencies)):
        raise BenchError("the lock point needs three measured levels")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"frequency does not rise with vctl: {list(frequencies)}")
    if frequencies[0] > target:
        return 1, None, None
    if frequencies[-1] < target:
        return -1, None, None
    fit = np.polyfit(levels, frequencies, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
             if abs(root.imag) < 1e-9 * abs(root.real) and levels[0] <= root.real <= levels[-1]]
    if len(roots) != 1:
        raise BenchError("no single control voltage for the target in the band")
    return 0, roots[0], float(np.polyval(np.polyder(fit), roots[0]))


def kick_phases(kicks, rises, period):
    """Phase (0 to 1) of each kick after the last rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    result = []
    for moment in kicks:
        earlier = rises[rises <= moment]
        if len(earlier) == 0:
            raise BenchError("a kick comes before the first reference crossing")
        result.append(((moment - earlier[-1]) / period) % 1.0)
    return np.array(result)


def periodic_resample(phases, values, grid):
    """Values at phases (0 to 1) interpolated onto grid, periodic in 1."""
    order = np.argsort(phases)
    phases = np.asarray(phases)[order]
    values = np.asarray(values)[order]
    phases = np.concatenate([phases - 1.0, phases, phases + 1.0])
    values = np.concatenate([values, values, values])
    return np.interp(grid, phases, values)


# ------------------------------------------------------------------------------
# Loop transfer and integration
# ------------------------------------------------------------------------------
def filter_impedance(frequency, r1, c1, c2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return (1.0 + s * r1 * c1) / (s * (c1 + c2) * (1.0 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(frequency, icp, r1, c1, c2, kvco, ratio, period):
    """G = Icp Z Kvco exp(-s T/2) / (N s), Kvco in Hz/V."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(frequency, r1, c1, c2) * kvco * np.exp(-s * period / 2) / (ratio * s)


def integrated_jitter(frequency, ssb, f0, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) from L(f) (1/Hz, linear) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency.shape != ssb.shape or len(frequency) < 2:
        raise BenchError("phase noise needs equal frequency and level series")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BenchError("phase noise does not cover the integration band")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise BenchError("phase noise holds negative or non-finite levels")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    variance = 2.0 * integrate.simpson(ssb[inside], x=frequency[inside])
    return math.sqrt(variance) / (2 * math.pi * f0)


def log_resample(frequency, density, grid):
    """Spectral density resampled on grid, linear in log-log."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# ------------------------------------------------------------------------------
# ngspice files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Names and values of an ASCII ngspice raw file (real data only)."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"missing or empty raw file {path}")
    with open(path) as handle:
        text = handle.read()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise BenchError(f"no values in {path}")
    match_names = re.search(r"No\. Variables:\s*(\d+)", head)
    match_points = re.search(r"No\. Points:\s*(\d+)", head)
    if not match_names or not match_points or "Flags: real" not in head:
        raise BenchError(f"{path} is not a real ASCII raw file")
    count = int(match_names.group(1))
    points = int(match_points.group(1))
    listing = head.split("Variables:\n", 1)[1].splitlines()[:count]
    names = [line.split()[1] for line in listing]
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise BenchError(f"{path} holds {len(tokens)} values, {points * (count + 1)} expected")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    return names, values


def noise_devices(names, values):
    """Total and flicker density (squared) of each device, keyed by (cell, device)."""
    total = {}
    flicker = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        path = name[len("onoise_"):].split(".")
        if len(path) < 2:
            continue
        device = path[-1]
        component = None
        for suffix in COMPONENTS:
            if device.endswith("_" + suffix):
                device = device[:-len(suffix) - 1]
                component = suffix
                break
        cell = path[1] if len(path) > 2 else ""
        key = (cell, device)
        if component is None:
            total[key] = total.get(key, 0.0) + values[:, index] ** 2
        elif component == "1overf":
            flicker[key] = flicker.get(key, 0.0) + values[:, index] ** 2
    if not total:
        raise BenchError("no device noise in the noise analysis")
    return total, flicker


def held_nodes(names, values, times):
    """Node voltages at each time of a transient raw file, keyed by node.

    Nodes that a source sets are left out.
    """
    if "time" not in names:
        raise BenchError("the held transient holds no time")
    time = values[:, names.index("time")]
    if len(time) < 2 or times[-1] > time[-1] * (1 + 1e-9):
        raise BenchError("the held transient ends before its last bias point")
    fixed = {"vdd", "vddl", "vddb", "vdrv", "vctl", "hold0", "xvco.r2"}
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()#]+)", name)
        if not match or name == "time" or "#" in name:
            continue
        node = match.group(1)
        if node in fixed or re.fullmatch(r"band\di", node):
            continue
        columns[node] = values[:, index]
    if not columns:
        raise BenchError("the held transient holds no node voltages")
    states = []
    for moment in times:
        state = {node: float(np.interp(moment, time, column)) for node, column in columns.items()}
        if not all(math.isfinite(value) for value in state.values()):
            raise BenchError("the held transient holds non-finite voltages")
        states.append(state)
    return states


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} was not measured")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Bench:
    def __init__(self, environment):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"):
            if name not in environment:
                raise BenchError(f"{name} is not set: run this bench through signoff")
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.folder = environment["SIGNOFF_DIR"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.osdi = os.path.join(environment["PDK_ROOT"], "asap7", "models", "osdi", "bsimcmg.osdi")

    def run(self, name, text, strict=True):
        """ngspice on one deck. Without strict, a failed analysis is left to the caller's checks."""
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)

        # no output of an earlier run may stand in for this one
        for entry in os.listdir(folder):
            if os.path.isfile(os.path.join(folder, entry)):
                os.remove(os.path.join(folder, entry))
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(f"osdi {self.osdi}\nset num_threads=1\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"run {name}: {seconds:.1f} CPU seconds")
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        if strict and result.returncode != 0:
            raise BenchError(f"ngspice failed in {name} (exit {result.returncode}), see {folder}/run.log")
        for pattern in (r"^Error", r"simulation\(s\) aborted", r"[Tt]imestep too small"):
            if strict and re.search(pattern, log, re.MULTILINE):
                raise BenchError(f"ngspice reported a failure in {name}, see {folder}/run.log")
        return folder, log

    # --------------------------------------------------------------------------
    # Shared deck parts
    # --------------------------------------------------------------------------
    def top(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", ""]

    @staticmethod
    def shunt():
        # At ff and -40 C the first Newton pass of an operating point can end
        # in NaN, and gmin and source stepping then start from it and fail.
        # noopiter goes to gmin stepping at once, and a 10 Gohm shunt on every
        # node helps it converge. The shunt draws 70 pA at 0.7 V, and its noise
        # of 1.7e-30 A^2/Hz is far below that of any device.
        return [f".options rshunt={SHUNT:.0e} noopiter", ""]

    @staticmethod
    def drivers():
        return [f".include {os.path.join(ROOT, 'build', 'netlist', 'drivers.spice')}"]

    def band_lines(self, band, supply="{vdd}"):
        lines = []
        for bit in range(3, -1, -1):
            level = supply if (band >> bit) & 1 else "0"
            lines += [f"vband{bit} band{bit}i 0 {level}", f"xband{bit} band{bit}i band{bit} vdrv 0 drive"]
        return lines

    def oscillator(self, band, control, supply="{vdd}", loads=True):
        """vco with its bias cell and the loads of bench/osc.sp."""
        lines = ["* supplies", f"vvco  vdd  0 {supply}", f"vload vddl 0 {supply}", f"vbias vddb 0 {supply}",
                 f"vdrv  vdrv 0 {supply}", "", *self.drivers(), "", "* band", *self.band_lines(band, supply), "",
                 "* control", *control, "",
                 "* bias and its other loads", "xbias vddb 0 ibias iref vmid vthl vthh bias"]
        lines += [f"Niref{unit} iref iref 0 0 nmos_lvt l=320n nfin=1" for unit in range(1, 13)]
        lines += ["Nisink vddb iref 0 0 nmos_lvt l=320n nfin=96",
                  "Nitail vddb iref 0 0 nmos_lvt l=320n nfin=58",
                  "ciref iref 0 {1p*cfac}", "cvmid vmid 0 25f", "cvthl vthl 0 {0.2p*cfac}",
                  "cvthh vthh 0 {0.2p*cfac}", "",
                  "* oscillator and its loads",
                  "xvco vdd 0 vctl band3 band2 band1 band0 ibias out vco"]
        if loads:
            lines += ["xdiv vddl 0 out div_out div2", "xbuf vddl 0 out vddl clk buf"]
        lines += ["cdiv div_out 0 1f", "cclk clk 0 20f", ""]
        return lines

    # --------------------------------------------------------------------------
    # Band and control voltage at 7.0 GHz
    # --------------------------------------------------------------------------
    def search(self):
        levels = [share * self.vdd for share in LEVELS]
        band = FIRST_BAND
        for attempt in range(MAX_TRIES):
            if not 0 <= band <= 15:
                break
            frequencies, nbias_gain = self.levels(band, levels, attempt)
            step, vctl, kvco = lock_point(levels, frequencies, TARGET)
            if step == 0:
                return band, vctl, kvco, nbias_gain
            band += step
        raise BenchError("no band holds 7.0 GHz in the middle half of the window")

    def levels(self, band, levels, attempt):
        """Frequency at each level, and df/dv of nbias at the middle level.

        A last window returns to the middle level with INJECTION pulled into
        nbias, which moves nbias alone.
        """
        segments = list(levels) + [levels[1]]
        steps = " ".join(f"+ {upper - lower:.6f}*0.5*(1+tanh((time-{SEARCH_START + (index + 1) * LEVEL_SPAN:.4e})/20p))"
                         for index, (lower, upper) in enumerate(zip(segments, segments[1:])))
        inject = SEARCH_START + len(levels) * LEVEL_SPAN
        control = [f"bctl vctl 0 v = {segments[0]:.6f} {steps}",
                   f"binject 0 xvco.nbias i = {INJECTION:.3e}*0.5*(1+tanh((time-{inject:.4e})/20p))"]
        stop = SEARCH_START + len(segments) * LEVEL_SPAN
        lines = self.top("lasova jitter bench, band search") + self.oscillator(band, control)
        lines += [".ic v(xvco.r0)=0 v(xvco.r1)={vdd}", ".options method=trap", ".save v(out) v(xvco.nbias)",
                  ".control", f"tran 1p {stop:.4e} 0 1p uic"]
        half = 0.5 * self.vdd
        for index in range(len(segments)):
            start = SEARCH_START + index * LEVEL_SPAN + (LEVEL_SETTLE if index else 0)
            lines += [f"meas tran first{index} when v(out)={half} td={start:.4e} rise=1",
                      f"meas tran last{index} when v(out)={half} td={start:.4e} rise={SEARCH_CYCLES + 1}",
                      f"meas tran nbias{index} avg v(xvco.nbias) from=first{index} to=last{index}",
                      f"let freq{index} = {SEARCH_CYCLES}/(last{index} - first{index})",
                      f"echo \"freq{index} = $&freq{index}\""]
        lines += [".endc", ".end", ""]
        folder, log = self.run(f"search{attempt}", "\n".join(lines))
        frequencies = []
        nbias = []
        for index in range(len(segments)):
            first = printed(log, f"first{index}")
            last = printed(log, f"last{index}")
            end = SEARCH_START + (index + 1) * LEVEL_SPAN
            if not first < last < end:
                raise BenchError(f"window {index} of band {band} was not measured inside its span")
            frequencies.append(printed(log, f"freq{index}"))
            nbias.append(printed(log, f"nbias{index}"))
        moved = nbias[-1] - nbias[1]
        if not moved > 0:
            raise BenchError("the current pulled into nbias did not raise it")
        nbias_gain = (frequencies[-1] - frequencies[1]) / moved
        print(f"search: band {band} at " + ", ".join(f"{level * 1e3:.1f} mV {freq / 1e9:.4f} GHz"
                                                     for level, freq in zip(levels, frequencies))
              + f", nbias {moved * 1e3:.3f} mV higher {frequencies[-1] / 1e9:.4f} GHz")
        return frequencies[:len(levels)], nbias_gain

    # --------------------------------------------------------------------------
    # Impulse sensitivity of the ring
    # --------------------------------------------------------------------------
    def kick_schedule(self):
        period = 1.0 / TARGET
        kicks = []
        for phase in range(PHASES):
            start = KICK_START + phase * (2 * KICK_GAP * period + period / PHASES)
            kicks += [(start, CHARGE), (start + KICK_GAP * period, 2 * CHARGE)]
        return kicks

    def isf(self, band, vctl):
        kicks = self.kick_schedule()
        period = 1.0 / TARGET
        stop = kicks[-1][0] + KICK_GAP * period
        step = period / JITTER_STEPS
        norm = KICK_WIDTH * math.sqrt(math.pi)
        pulses = [f"+ + {charge / norm:.6e}*exp(-((time-{moment:.6e})/{KICK_WIDTH:.3e})^2)"
                  for moment, charge in kicks]
        lines = self.top("lasova jitter bench, ring impulse sensitivity")
        lines += self.oscillator(band, [f"vctl vctl 0 {vctl:.6f}"])
        lines += ["* charge kicks into ring node r0", "bkick 0 xvco.r0 i = 0", *pulses, "",
                  ".ic v(xvco.r0)=0 v(xvco.r1)={vdd}", ".options method=trap",
                  ".save v(xvco.r0) v(xvco.r1) v(xvco.r2)", ".control",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic", "set wr_singlescale",
                  "wrdata isf_wave.txt v(xvco.r0) v(xvco.r1) v(xvco.r2)", "echo \"isf_done = 1\"",
                  ".endc", ".end", ""]
        folder, log = self.run("isf", "\n".join(lines))
        printed(log, "isf_done")
        path = os.path.join(folder, "isf_wave.txt")
        if not os.path.isfile(path):
            raise BenchError("the ISF run wrote no waveform")
        wave = np.loadtxt(path)
        if wave.ndim != 2 or wave.shape[1] != 4 or wave[-1, 0] < stop * (1 - 1e-4):
            raise BenchError("the ISF waveform is short or garbled")
        return analyse_isf(wave, kicks, 0.5 * self.vdd)

    # --------------------------------------------------------------------------
    # Noise of the oscillator: V-I converter and the ring at its bias points
    # --------------------------------------------------------------------------
    def held_states(self, band, vctl, holds):
        """Voltage of every node with the ring held at each (r2, r0) pair, from one transient.

        The transient starts the bias as the search does and then steps the
        held pair, so each state is a settled operating point.
        """
        times = [HOLD_START + (index + 1) * HOLD_SPAN for index in range(len(holds))]
        waves = []
        for column in (0, 1):
            corners = [f"0 {holds[0][column]:.6f}"]
            for index in range(1, len(holds)):
                edge = times[index - 1]
                corners += [f"{edge:.4e} {holds[index - 1][column]:.6f}", f"{edge + HOLD_RAMP:.4e} {holds[index][column]:.6f}"]
            waves.append(" ".join(corners))
        lines = self.top("lasova jitter bench, ring held at its bias points")
        lines += self.oscillator(band, [f"vctl vctl 0 {vctl:.6f}"])
        lines += [f"vhold2 xvco.r2 0 pwl({waves[0]})", f"vhold0 hold0 0 pwl({waves[1]})",
                  f"rprobe xvco.r0 hold0 {PROBE}", "", ".options method=trap", ".control", "set filetype=ascii",
                  f"tran {HOLD_STEP:.3e} {times[-1]:.4e} 0 {HOLD_STEP:.3e} uic", "write held.raw",
                  "echo \"held_done = 1\"", ".endc", ".end", ""]
        folder, log = self.run("held", "\n".join(lines))
        printed(log, "held_done")
        names, values = read_raw(os.path.join(folder, "held.raw"))
        return held_nodes(names, values, times)

    def noise_deck(self, band, vctl, holds, state=None, loads=True):
        lines = self.top("lasova jitter bench, oscillator noise")
        lines += self.oscillator(band, [f"vctl vctl 0 dc {vctl:.6f} ac 1"], loads=loads)
        lines += ["* ring held at a bias point of its cycle: r2 drives stage 0, whose",
                  "* output r0 sits on a noiseless probe resistor",
                  f"vhold2 xvco.r2 0 dc {holds[0][0]:.6f}", f"vhold0 hold0 0 dc {holds[0][1]:.6f}",
                  f"rprobe xvco.r0 hold0 {PROBE} noisy=0", "", *self.shunt()]
        if state:
            lines += ["* operating point from the held transient"]
            lines += [f".nodeset v({node})={value:.6f}" for node, value in sorted(state.items())
                      if loads or not node.startswith(("xdiv.", "xbuf."))]
        return lines + [".control", "set filetype=ascii"]

    def oscillator_noise(self, band, vctl, points):
        middle = (0.5 * self.vdd, 0.5 * self.vdd)
        analyses = [("vi_pbias", middle, "v(xvco.pbias)"), ("vi_nbias", middle, "v(xvco.nbias)")]
        analyses += [(f"ring{index}", point, "v(xvco.r0, hold0)") for index, point in enumerate(points)]
        lines = self.noise_deck(band, vctl, [middle])
        for name, (vin, vout), output in analyses:
            lines += [f"alter vhold2 dc = {vin:.6f}", f"alter vhold0 dc = {vout:.6f}",
                      f"noise {output} vctl {NOISE_SWEEP} 1", "setplot noise1", f"write {name}.raw", "destroy all"]
        lines += ["echo \"noise_done = 1\"", ".endc", ".end", ""]
        folder, log = self.run("oscillator_noise", "\n".join(lines), strict=False)
        printed(log, "noise_done")

        # An analysis whose operating point failed is run again on its own,
        # from the state of a transient with the ring held there. A ring point
        # runs without the divider and buffer: they hang on out, behind the
        # held r2 and on their own supply, so they add nothing at r0, but at ff
        # and -40 C one held pair found no operating point with them. A ring
        # point that still fails is filled from its neighbours.
        files = {}
        failed = []
        for name, point, output in analyses:
            path = os.path.join(folder, f"{name}.raw")
            try:
                names, values = read_raw(path)
                noise_devices(names, values)
                files[name] = path
            except BenchError:
                failed.append((name, point, output))
        if failed:
            states = self.held_states(band, vctl, [point for _, point, _ in failed])
            for (name, point, output), state in zip(failed, states):
                lines = self.noise_deck(band, vctl, [point], state, loads=not name.startswith("ring"))
                lines += [f"noise {output} vctl {NOISE_SWEEP} 1", "setplot noise1", f"write {name}.raw",
                          "echo \"noise_done = 1\"", ".endc", ".end", ""]
                try:
                    again, log = self.run(f"noise_{name}", "\n".join(lines))
                    printed(log, "noise_done")
                    path = os.path.join(again, f"{name}.raw")
                    noise_devices(*read_raw(path))
                except BenchError as error:
                    if not name.startswith("ring"):
                        raise
                    print(f"noise: {name} failed on its own too ({error})")
                    continue
                files[name] = path
            print("noise: operating points run again on their own for " + ", ".join(name for name, _, _ in failed))

        # V-I converter and bias, referred to vctl
        vi = {}
        for node in ("pbias", "nbias"):
            names, values = read_raw(files[f"vi_{node}"])
            frequency = values[:, names.index("frequency")]
            gain = (values[:, names.index("onoise_spectrum")] / values[:, names.index("inoise_spectrum")]) ** 2
            total, _ = noise_devices(names, values)
            vi[node] = (frequency, gain, total)
        frequency = vi["pbias"][0]
        missing = [device for device in VI_DEVICES if ("xvco", device) not in vi["pbias"][2]]
        if missing:
            raise BenchError(f"V-I devices not found in the vco: {missing}")
        converter = np.zeros(len(frequency))
        bias = np.zeros(len(frequency))
        gain = vi["pbias"][1]
        for (cell, device), density in vi["pbias"][2].items():
            if cell == "xvco" and device in VI_DEVICES and device not in NBIAS_DEVICES:
                converter += density / gain
            elif cell == "xbias":
                bias += density / gain
        mirror = sum(vi["nbias"][2][("xvco", device)] for device in NBIAS_DEVICES)

        # ring devices: white current density at r0 summed at each bias point,
        # flicker kept apart for each device
        white = []
        flicker = []
        devices = None
        for index in range(len(points)):
            if f"ring{index}" not in files:
                white.append(None)
                flicker.append(None)
                continue
            names, values = read_raw(files[f"ring{index}"])
            total, one_over_f = noise_devices(names, values)
            ring = sorted(key for key in total if key[0] == "xvco" and key[1] not in VI_DEVICES)
            if not ring:
                raise BenchError("no ring devices in the probe noise")
            if devices is None:
                devices = ring
            elif ring != devices:
                raise BenchError(f"the ring devices differ at bias point {index}")
            part = np.array([one_over_f.get(key, np.zeros(len(frequency))) for key in ring]) / PROBE ** 2
            whole = sum(total[key] for key in ring) / PROBE ** 2
            white.append(np.maximum(whole - part.sum(axis=0), 0.0))
            flicker.append(part)
        white, flicker, filled = fill_bias_point(white, flicker)
        for index in filled:
            print(f"noise: ring{index} interpolated from bias points {(index - 1) % len(points)}"
                  f" and {(index + 1) % len(points)}")
        return (frequency, converter, mirror, bias, white, flicker.transpose(1, 0, 2), len(filled))

    # --------------------------------------------------------------------------
    # Pump, filter and bias with up and dn held
    # --------------------------------------------------------------------------
    def pump(self, up, down):
        def level(on):
            return "{vdd}" if on else "0"
        return ["vsup vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", *self.drivers(), "",
                f"vup  upi  0 {level(up)}", f"vupb upbi 0 {level(not up)}",
                f"vdn  dni  0 {level(down)}", f"vdnb dnbi 0 {level(not down)}",
                "ven  eni  0 {vdd}", "vset seti 0 0",
                "xup upi up vdrv 0 drive", "xupb upbi upb vdrv 0 drive",
                "xdn dni dn vdrv 0 drive", "xdnb dnbi dnb vdrv 0 drive",
                "xen eni cp_en vdrv 0 drive", "xset seti vset vdrv 0 drive", "",
                "xbias vdd 0 ibias iref vmid vthl vthh bias",
                "xcp   vdd 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp",
                "xlpf  vctl vc1 0 lpf",
                "nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4", ""]

    # --------------------------------------------------------------------------
    # Pump, filter and bias at vctl, pump on
    # --------------------------------------------------------------------------
    def pump_noise(self, vctl):
        lines = self.top("lasova jitter bench, pump and filter noise") + [
            "* up and dn both on, as in the reset overlap at lock", *self.pump(True, True),
            "* The inductor holds vctl at the lock point in DC and is open in the",
            "* noise band (6.3 Mohm at 1 MHz against 15 k of the filter), so the",
            "* pump's mismatch current has a path and the filter sees the noise.",
            f"vfeed feed 0 dc {vctl:.6f} ac 1", f"lfeed feed vctl {FEED}", "", *self.shunt(),
            ".control", "set filetype=ascii",
            f"noise v(vctl) vfeed {NOISE_SWEEP} 1", "setplot noise1", "write pump.raw",
            "echo \"pump_done = 1\"", ".endc", ".end", ""]
        folder, log = self.run("pump_noise", "\n".join(lines))
        printed(log, "pump_done")
        names, values = read_raw(os.path.join(folder, "pump.raw"))
        frequency = values[:, names.index("frequency")]
        total, _ = noise_devices(names, values)
        groups = {cell: np.zeros(len(frequency)) for cell in ("xcp", "xlpf", "xbias")}
        for (cell, device), density in total.items():
            if cell in groups:
                groups[cell] += density
        if not np.any(groups["xlpf"] > 0) or not np.any(groups["xcp"] > 0):
            raise BenchError("no pump or filter noise at vctl")
        return frequency, groups["xcp"], groups["xlpf"], groups["xbias"]

    def pump_pulses(self, vctl):
        """Width of the up and dn pulses at zero phase error, on the real pump and filter."""
        lines = self.top("lasova jitter bench, pulse width at lock") + [
            *self.drivers(),
            "vsup vdd 0 {vdd}", "vpc pc_en 0 {vdd}", "ven cp_en 0 {vdd}", "vset vset 0 0", "",
            "* ref and fb rise together, each squared up by two inverters",
            "vrefsrc refsrc 0 pulse(0 {vdd} 0.2n 15.25p 15.25p 1.98n 4n)",
            "vfbsrc  fbsrc  0 pulse(0 {vdd} 0.2n 15.25p 15.25p 1.98n 4n)",
            "xref1 refsrc ref1 vdd 0 drive_inv", "xref2 ref1 ref vdd 0 drive_inv",
            "xfb1 fbsrc fb1 vdd 0 drive_inv", "xfb2 fb1 fb vdd 0 drive_inv", "",
            "xpfd vdd 0 ref fb pc_en up upb dn dnb pfd",
            "xcp  vdd 0 up upb dn dnb cp_en vset vmid iref vctl vc1 cp",
            "xbias vdd 0 ibias iref vmid vthl vthh bias",
            "xlpf vctl vc1 0 lpf",
            "nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4", "",
            "* detector state after a reset, filter at the lock point",
            ".ic v(xpfd.u1u)={vdd} v(xpfd.u1d)={vdd} v(xpfd.t1u)={vdd} v(xpfd.t1d)={vdd} v(xpfd.rst)=0"
            f" v(vctl)={vctl:.6f} v(vc1)={vctl:.6f}",
            ".options method=trap abstol=1e-11", ".control", "tran 1p 0.6n 0 1p",
            f"meas tran up_width trig v(up) val={0.5 * self.vdd} rise=1 targ v(up) val={0.5 * self.vdd} fall=1",
            f"meas tran dn_width trig v(dn) val={0.5 * self.vdd} rise=1 targ v(dn) val={0.5 * self.vdd} fall=1",
            ".endc", ".end", ""]
        folder, log = self.run("pulses", "\n".join(lines))
        up = printed(log, "up_width")
        down = printed(log, "dn_width")
        if not (0 < up < REF_PERIOD / 2 and 0 < down < REF_PERIOD / 2):
            raise BenchError(f"pulse widths out of range: up {up}, dn {down}")
        return up, down

    # --------------------------------------------------------------------------
    # Filter values and pump current at the lock point
    # --------------------------------------------------------------------------
    def loop_values(self, vctl):
        """R1, C1, C2 of the netlist at this corner, and the up and dn currents into vctl."""
        lines = self.top("lasova jitter bench, filter and pump current") + [
            "* up on and dn off first", *self.pump(True, False),
            f"vhold vctl 0 dc {vctl:.6f}", "", *self.shunt(),
            ".control", "op", "let up_current = i(vhold)", "echo \"up_current = $&up_current\"",
            "alter vup dc = 0", f"alter vupb dc = {self.vdd}", f"alter vdn dc = {self.vdd}", "alter vdnb dc = 0",
            "op", "let dn_current = i(vhold)", "echo \"dn_current = $&dn_current\"",
            "let lpf_r1 = @r.xlpf.r1[resistance]", "let lpf_c1 = @c.xlpf.c1[capacitance]",
            "let lpf_c2 = @c.xlpf.c2[capacitance]"]
        lines += [f"echo \"{name} = $&{name}\"" for name in ("lpf_r1", "lpf_c1", "lpf_c2")]
        lines += [".endc", ".end", ""]
        _, log = self.run("loop_values", "\n".join(lines))
        return filter_values(log), printed(log, "up_current"), printed(log, "dn_current")

    # --------------------------------------------------------------------------
    # Supply pushing at the lock point, every supply moved together
    # --------------------------------------------------------------------------
    def pushed(self, band, vctl, scale, name):
        """Frequency and supply power with every supply at vdd * scale, vctl held."""
        supply = self.vdd * scale
        level = 0.5 * supply
        stop = PUSH_START + (PUSH_CYCLES + 3) / TARGET
        lines = self.top("lasova jitter bench, supply pushing")
        lines += self.oscillator(band, [f"vctl vctl 0 {vctl:.6f}"], f"{supply:.6f}")
        lines += [f".ic v(xvco.r0)=0 v(xvco.r1)={supply:.6f}", ".options method=trap",
                  ".save v(out) " + " ".join(f"{source}#branch" for source in SUPPLIES), ".control",
                  f"tran {PUSH_STEP:.3e} {stop:.4e} 0 {PUSH_STEP:.3e} uic",
                  f"meas tran edge_first when v(out)={level:.6f} td={PUSH_START:.4e} rise=1",
                  f"meas tran edge_last when v(out)={level:.6f} td={PUSH_START:.4e} rise={PUSH_CYCLES + 1}"]
        lines += [f"meas tran current_{source} avg i({source}) from=edge_first to=edge_last" for source in SUPPLIES]
        lines += [".endc", ".end", ""]
        _, log = self.run(name, "\n".join(lines))
        first = printed(log, "edge_first")
        last = printed(log, "edge_last")
        if not PUSH_START < first < last < stop:
            raise BenchError(f"{name}: the cycles were not measured inside the run")
        frequency = PUSH_CYCLES / (last - first)
        power = -supply * sum(printed(log, f"current_{source}") for source in SUPPLIES)
        if not power > 0:
            raise BenchError(f"{name}: the supplies deliver no power")
        return frequency, power

    def pushing(self, band, vctl):
        low, power_low = self.pushed(band, vctl, 1 - SUPPLY_STEP, "push_low")
        high, power_high = self.pushed(band, vctl, 1 + SUPPLY_STEP, "push_high")
        if abs(0.5 * (low + high) / TARGET - 1) > 0.02:
            raise BenchError(f"pushing runs at {low / 1e9:.4f} and {high / 1e9:.4f} GHz are not at the lock point")
        print(f"pushing: {low / 1e9:.5f} GHz at {1 - SUPPLY_STEP:.2f} vdd, {high / 1e9:.5f} GHz at {1 + SUPPLY_STEP:.2f} vdd")
        return supply_pushing(low, high, self.vdd), 0.5 * (power_low + power_high)


# ------------------------------------------------------------------------------
# ISF from the kicked waveform
# ------------------------------------------------------------------------------
def analyse_isf(wave, kicks, half):
    """ISF (rad/C) at each kick phase, linearity and bias points of stage 0.

    wave holds time, r0, r1 and r2. Returns the phases and ISF of the single
    kicks, the ratio of double to single kicks, the fit residual, the period
    and the (r2, r0) voltages at PHASES even phases after a rising r0 crossing.
    """
    time = wave[:, 0]
    moments = np.array([moment for moment, _ in kicks])
    charges = np.array([charge for _, charge in kicks])
    settled = time > moments[0] - 6.0 / TARGET
    sets = []
    for column in (1, 2, 3):
        for rising in (True, False):
            sets.append(crossings(time[settled], wave[settled, column], half, rising))
    period, shifts, residual = phase_shifts(sets, moments, 1.0 / TARGET)
    rises = crossings(time, wave[:, 1], half, True)
    phases = kick_phases(moments, rises, period)
    sensitivity = -2 * math.pi * shifts / period / charges

    single = charges == CHARGE
    double = ~single
    ratio = float(np.dot(sensitivity[double], sensitivity[single]) / np.dot(sensitivity[single], sensitivity[single]))

    # bias points from the last clean cycle before the first kick
    clean = rises[(rises > moments[0] - 3 * period) & (rises < moments[0] - period)]
    if len(clean) == 0:
        raise BenchError("no clean cycle before the first kick")
    grid = clean[0] + np.arange(PHASES) / PHASES * period
    points = list(zip(np.interp(grid, time, wave[:, 3]), np.interp(grid, time, wave[:, 1])))
    return phases[single], sensitivity[single], ratio, residual, period, points


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
def ring_phase_noise(frequency, sensitivity, white, flicker, stages=STAGES):
    """Free-running phase noise S_phi (rad^2/Hz) of the ring's own devices.

    sensitivity is the ISF (rad/C) on an even phase grid. white holds the
    current density (A^2/Hz) of one stage's devices at each phase and
    frequency, flicker one such array for each device. White noise goes
    through the ISF's rms. Each device's flicker goes through the ISF's mean
    with its own weight at each bias point, and the devices add in power.
    """
    frequency = np.asarray(frequency, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    expected = (len(sensitivity), len(frequency))
    if white.shape != expected or flicker.ndim != 3 or flicker.shape[1:] != expected:
        raise BenchError("ring noise does not match the ISF phases and the frequencies")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))) or np.any(white < 0) or np.any(flicker < 0):
        raise BenchError("ring noise holds negative or non-finite densities")

    # Summing the devices' densities before the weighting would let a device
    # on the rising half cancel one on the falling half.
    weight = sensitivity[None, :, None]
    rate = np.mean(sensitivity[:, None] ** 2 * white, axis=0)
    rate = rate + np.sum(np.mean(weight * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return stages * rate / (2 * math.pi * frequency) ** 2


def fill_bias_point(white, flicker, limit=MAX_FILLED):
    """Ring noise at every bias point, a missing one (None) taken as the mean of its neighbours.

    The bias points are even phases of one cycle, so the neighbours of the
    first and last point wrap round. Returns the white and flicker arrays and
    the indices that were filled.
    """
    count = len(white)
    if len(flicker) != count or count < 3:
        raise BenchError("ring noise needs white and flicker at three or more bias points")
    missing = [index for index in range(count) if white[index] is None or flicker[index] is None]
    if len(missing) > limit:
        raise BenchError(f"ring noise is missing at bias points {missing}, more than {limit} may be interpolated")
    white = list(white)
    flicker = list(flicker)
    for index in missing:
        before, after = (index - 1) % count, (index + 1) % count
        white[index] = 0.5 * (np.asarray(white[before]) + np.asarray(white[after]))
        flicker[index] = 0.5 * (np.asarray(flicker[before]) + np.asarray(flicker[after]))
    return np.array(white, dtype=float), np.array(flicker, dtype=float), missing


def supply_phase_noise(frequency, pushing, density=SUPPLY_NOISE):
    """Free-running S_phi (rad^2/Hz) from white supply noise (V/rtHz) through the pushing (Hz/V)."""
    frequency = np.asarray(frequency, dtype=float)
    if not (math.isfinite(pushing) and math.isfinite(density)) or density < 0:
        raise BenchError("supply pushing or noise density is not a finite number")
    return (pushing * density) ** 2 / frequency ** 2


def supply_pushing(low, high, vdd, step=SUPPLY_STEP):
    """Signed df/dvdd (Hz/V) from frequencies at vdd (1 - step) and vdd (1 + step)."""
    if not all(math.isfinite(value) and value > 0 for value in (low, high, vdd, step)):
        raise BenchError(f"pushing needs positive frequencies and supply: {low}, {high}, {vdd}")
    return (high - low) / (2 * step * vdd)


def pump_current(up, down):
    """Icp as the mean magnitude of the up and dn currents into vctl.

    up must flow into vctl and dn out of it. A pump whose two currents differ
    by more than a factor of 2 is not a pump at its lock point.
    """
    if not (math.isfinite(up) and math.isfinite(down)):
        raise BenchError("pump currents are not finite")
    if not (up > 0 and down < 0):
        raise BenchError(f"pump current has the wrong sign: up {up:.3e} A, dn {down:.3e} A into vctl")
    if not 0.5 <= -down / up <= 2:
        raise BenchError(f"up and dn currents differ by more than a factor of 2: {up:.3e} and {-down:.3e} A")
    return 0.5 * (up - down)


def filter_values(log):
    """R1, C1 and C2 of the lpf cell as ngspice printed them."""
    values = tuple(printed(log, name) for name in ("lpf_r1", "lpf_c1", "lpf_c2"))
    if not all(value > 0 for value in values):
        raise BenchError(f"filter values must be positive: {values}")
    return values


def budget(grid, sources, transfer):
    """Closed-loop S_phi of each source on grid and its share of the variance."""
    result = {}
    for name, density in sources.items():
        result[name] = density * np.abs(transfer[name]) ** 2
    total = sum(result.values())
    variance = {name: integrate.simpson(density, x=grid) for name, density in result.items()}
    whole = sum(variance.values())
    shares = {name: 100.0 * value / whole for name, value in variance.items()}
    return result, total, shares


def estimate(bench):
    band, vctl, kvco, nbias_gain = bench.search()
    phases, sensitivity, linearity, residual, period, points = bench.isf(band, vctl)
    if not LINEARITY[0] <= linearity <= LINEARITY[1]:
        raise BenchError(f"ISF kicks are not linear: double to single {linearity:.3f}")
    if residual > MAX_RESIDUAL:
        raise BenchError(f"crossings scatter by {residual * 1e15:.1f} fs about the ISF fit")
    frequency, converter, mirror, bias_vi, white, flicker, filled = bench.oscillator_noise(band, vctl, points)
    pump_frequency, pump, resistor, bias_pump = bench.pump_noise(vctl)
    up, down = bench.pump_pulses(vctl)
    duty = 0.5 * (up + down) / REF_PERIOD
    (r1, c1, c2), up_current, down_current = bench.loop_values(vctl)
    icp = pump_current(up_current, down_current)
    pushing, power = bench.pushing(band, vctl)

    grid = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 801)
    phase_grid = np.arange(PHASES) / PHASES
    isf = periodic_resample(phases, sensitivity, phase_grid)

    # open-loop phase at the oscillator (rad^2/Hz); vctl noise (V^2/Hz) through Kvco/f
    ring = log_resample(frequency, ring_phase_noise(frequency, isf, white, flicker), grid)
    to_phase = (kvco / grid) ** 2
    sources = {
        "pump":   duty * log_resample(pump_frequency, pump, grid) * to_phase,
        "filter": log_resample(pump_frequency, resistor, grid) * to_phase,
        "bias":   (duty * log_resample(pump_frequency, bias_pump, grid)
                   + log_resample(frequency, bias_vi, grid)) * to_phase,
        "vi":     (log_resample(frequency, converter, grid) * kvco ** 2
                   + log_resample(frequency, mirror, grid) * nbias_gain ** 2) / grid ** 2,
        "ring":   ring,
    }
    loop = open_loop(grid, icp, r1, c1, c2, kvco, RATIO, REF_PERIOD)
    error = 1.0 / (1.0 + loop)
    transfer = {name: error for name in SOURCES}
    closed, total, shares = budget(grid, sources, transfer)
    jitter = integrated_jitter(grid, total / 2, TARGET)

    # supply noise on its own, kept out of rj_ps
    supply = supply_phase_noise(grid, pushing) * np.abs(error) ** 2
    supply_jitter = integrated_jitter(grid, supply / 2, TARGET)

    write_table(os.path.join(bench.folder, "phase_noise.txt"), grid, closed, total, supply)
    write_isf(os.path.join(bench.folder, "isf.txt"), phases, sensitivity)

    bandwidth = float(np.interp(0.0, -np.log(np.abs(loop)), grid))
    figures = [
        ("jitter_band", band),
        ("jitter_vctl_mv", vctl * 1e3),
        ("jitter_kvco_ghz_per_v", kvco * 1e-9),
        ("nbias_gain_ghz_per_v", nbias_gain * 1e-9),
        ("r1_kohm", r1 * 1e-3),
        ("c1_pf", c1 * 1e12),
        ("c2_pf", c2 * 1e12),
        ("icp_up_ua", up_current * 1e6),
        ("icp_dn_ua", -down_current * 1e6),
        ("icp_ua", icp * 1e6),
        ("loop_bandwidth_mhz", bandwidth * 1e-6),
        ("pump_pulse_ps", 0.5 * (up + down) * 1e12),
        ("isf_rms_rad_per_fc", float(np.sqrt(np.mean(isf ** 2))) * 1e-15),
        ("isf_mean_rad_per_fc", float(np.mean(isf)) * 1e-15),
        ("isf_linearity", linearity),
        ("isf_fit_residual_fs", residual * 1e15),
        ("ring_points_interpolated", filled),
        ("vco_pn_1mhz_dbc", 10 * math.log10(0.5 * (ring[0] + sources["vi"][0]))),
    ]
    figures += [(f"share_{name}_pct", shares[name]) for name in SOURCES]
    figures.append(("vco_rj_ps", jitter * 1e12 * math.sqrt((shares["ring"] + shares["vi"]) / 100)))
    figures.append(("rj_ps", jitter * 1e12))
    figures += [
        ("supply_pushing_ghz_per_v", pushing * 1e-9),
        ("rj_supply_ps", supply_jitter * 1e12),
        ("setup_power_mw", power * 1e3),
        ("fom_estimate_db", 10 * math.log10(jitter ** 2 * power * 1e3)),
    ]
    return figures


def write_table(path, grid, closed, total, supply):
    with open(path, "w") as handle:
        handle.write("# estimate: closed-loop SSB phase noise L(f) in dBc/Hz by source, supply kept out of total\n")
        handle.write("# freq_hz total " + " ".join(SOURCES) + " supply\n")
        for index, frequency in enumerate(grid):
            levels = [total[index]] + [closed[name][index] for name in SOURCES] + [supply[index]]
            handle.write(f"{frequency:.6e} " + " ".join(f"{10 * math.log10(level / 2):.3f}" for level in levels) + "\n")


def write_isf(path, phases, sensitivity):
    with open(path, "w") as handle:
        handle.write("# phase isf_rad_per_fc\n")
        for phase, value in sorted(zip(phases, sensitivity)):
            handle.write(f"{phase:.5f} {value * 1e-15:.6f}\n")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(table, out, title):
    if not os.path.isfile(table) or os.path.getsize(table) == 0:
        raise BenchError(f"missing or empty input: {table}")
    columns = ["total"] + list(SOURCES) + ["supply"]
    labels = {"total": "total", "pump": "pump", "filter": "filter R1", "bias": "bias cell",
              "vi": "V-I converter", "ring": "ring (ISF)", "supply": "supply, 100 nV/rtHz (not in total)"}
    colours = {"total": "black", "pump": "#1b9e77", "filter": "#d95f02", "bias": "#7570b3",
               "vi": "#e7298a", "ring": "#66a61e", "supply": "#a6761d"}
    with open(table) as handle:
        heading = [line for line in handle if line.startswith("# freq_hz")]
    if not heading or heading[0].split()[2:] != columns:
        raise BenchError(f"{table} does not hold the columns {' '.join(columns)}")
    curves = ", ".join(f"'{table}' using ($1/1e6):{index + 2} with lines lw {2 if name == 'total' else 1} "
                       f"{'dt 2 ' if name == 'supply' else ''}lc rgb '{colours[name]}' title '{labels[name]}'"
                       for index, name in enumerate(columns))
    script = (f"set terminal pngcairo size 640,420 font ',10'\nset output '{out}'\nset title '{title}'\n"
              "set xlabel 'offset (MHz)'\nset ylabel 'L(f) (dBc/Hz)'\nset logscale x\nset grid\n"
              f"set key bottom left\nset xrange [1:125]\nplot {curves}\n")
    result = subprocess.run(["gnuplot"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"gnuplot failed: {result.stderr.strip()}")


def main(arguments):
    if arguments[:1] == ["plot"]:
        if len(arguments) != 4:
            raise BenchError("usage: jitter.py plot TABLE OUT.png TITLE")
        plot(*arguments[1:])
        return
    bench = Bench(os.environ)
    figures = estimate(bench)
    print("estimate: .noise device sources and the ring's impulse sensitivity, no noise transient")
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
