#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_linear.py : linear phase-domain loop from fitted parameters
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

REF_HZ      = 50e6
RATIOS      = (12.8, 14.4, 16.0)
SEARCH_V    = 0.85                      # control voltage held during the band search
BAND_BITS   = 6
DESIGN_MHZ  = 0.70                      # closed-loop bandwidth of the nominal design


class ParamsError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def read_params(path):
    """`key value` lines, `#` comments, arrays as key[i] or key[i][j]."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise ParamsError(f"{path}:{number}: expected `key value`, got {line!r}")
        key, value = words
        if key in found:
            raise ParamsError(f"{path}:{number}: {key} given twice")
        try:
            found[key] = float(value)
        except ValueError:
            found[key] = value
    return normalised(found)


def normalised(params):
    """Gathers key[i][j] entries into arrays under their base name, and keeps arrays given as such."""
    result = {}
    indexed = {}
    for key, value in params.items():
        match = re.fullmatch(r"(\w+)((?:\[\d+\])+)", key)
        if match:
            index = tuple(int(number) for number in re.findall(r"\d+", match[2]))
            indexed.setdefault(match[1], {})[index] = value
        elif isinstance(value, (list, tuple, np.ndarray)):
            result[key] = np.asarray(value, dtype=float)
        else:
            result[key] = value
    for name, entries in indexed.items():
        ranks = {len(index) for index in entries}
        if len(ranks) != 1:
            raise ParamsError(f"{name}: mixed numbers of indices")
        shape = tuple(max(index[axis] for index in entries) + 1 for axis in range(ranks.pop()))
        if len(entries) != int(np.prod(shape)):
            raise ParamsError(f"{name}: {len(entries)} entries for shape {shape}, some are missing")
        array = np.empty(shape)
        for index, value in entries.items():
            if isinstance(value, str):
                raise ParamsError(f"{name}{list(index)} is not a number")
            array[index] = value
        result[name] = array
    return result


def number(params, key):
    if key not in params:
        raise ParamsError(f"parameter {key} is missing")
    value = params[key]
    if isinstance(value, str) or np.ndim(value) != 0 or not np.isfinite(value):
        raise ParamsError(f"parameter {key} is not a finite number")
    return float(value)


def vector(params, key, shape_rank=1):
    if key not in params:
        raise ParamsError(f"parameter {key} is missing")
    array = np.asarray(params[key], dtype=float)
    if array.ndim != shape_rank or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParamsError(f"parameter {key} is not a finite array of rank {shape_rank}")
    return array


# ---------------------------------------------------------------------------
# Lock point: band, control voltage, gain and pump current
# ---------------------------------------------------------------------------

def ring_table(params):
    """Frequency against band and vctrl at the corner's own temperature."""
    temps = vector(params, "ring_temp_c")
    volts = vector(params, "ring_vctrl_v")
    table = vector(params, "ring_freq_hz", 3)
    if table.shape[0] != temps.size or table.shape[2] != volts.size or table.shape[1] != 2 ** BAND_BITS:
        raise ParamsError(f"ring_freq_hz has shape {table.shape}, expected ({temps.size}, 64, {volts.size})")
    if np.any(np.diff(volts) <= 0):
        raise ParamsError("ring_vctrl_v is not ascending")
    at = np.flatnonzero(np.isclose(temps, number(params, "temp_c"), atol=0.01))
    if at.size != 1:
        raise ParamsError("ring_temp_c holds the corner's temperature not exactly once")
    return volts, table[at[0]]


def band_search(params, target_hz):
    """Binary search at the preset voltage, a higher code slower, then the nearer of the final two."""
    volts, table = ring_table(params)
    at_search = np.array([np.interp(SEARCH_V, volts, row) for row in table])
    low, high = 0, 2 ** BAND_BITS - 1
    while low < high:
        middle = (low + high) // 2
        if at_search[middle] > target_hz:
            low = middle + 1
        else:
            high = middle
    candidates = sorted({max(low - 1, 0), low})
    return min(candidates, key=lambda code: abs(at_search[code] - target_hz))


def lock_point(params, ratio):
    """Band, control voltage and Kvco (Hz/V) where the ring runs at ratio times the reference."""
    target = ratio * REF_HZ
    band = band_search(params, target)
    volts, table = ring_table(params)
    hertz = table[band]
    if np.any(np.diff(hertz) <= 0):
        raise ParamsError(f"band {band}: frequency does not rise with vctrl")
    if not hertz[0] <= target <= hertz[-1]:
        raise ParamsError(f"band {band} does not reach {target / 1e6:.1f} MHz within the table's vctrl")
    vctrl = float(np.interp(target, hertz, volts))

    # Slope of a quadratic through the three table points nearest the lock point
    if volts.size >= 3:
        nearest = np.sort(np.argsort(np.abs(volts - vctrl))[:3])
        coefficients = np.polyfit(volts[nearest], hertz[nearest], 2)
        kvco = float(np.polyval(np.polyder(coefficients), vctrl))
    else:
        kvco = float((hertz[-1] - hertz[0]) / (volts[-1] - volts[0]))
    if kvco <= 0:
        raise ParamsError(f"band {band}: Kvco at {vctrl:.3f} V is not positive")
    return band, vctrl, kvco


def on_time_s(params, ratio=14.4):
    """Mean on-time in fractional lock: reset width plus the modulator's mean phase excursion."""
    fraction = round((ratio % 1) * 2 ** 16)
    return number(params, "pfd_reset_s") + mash_excursion(fraction) / (ratio * REF_HZ)


def mash_excursion(fraction=26214, count=8192):
    """Mean |accumulated ratio error| of the MASH 1-1-1, in oscillator periods."""
    first, second, third = 1, 0, 0
    carry_2 = [0, 0]
    carry_3 = [0, 0, 0]
    errors = []
    for _ in range(count):
        first += fraction
        carry_1, first = divmod(first, 2 ** 16)
        second += first
        carry, second = divmod(second, 2 ** 16)
        carry_2 = [carry_2[1], carry]
        third += second
        carry, third = divmod(third, 2 ** 16)
        carry_3 = [carry_3[1], carry_3[2], carry]
        offset = carry_1 + carry_2[1] - carry_2[0] + carry_3[2] - 2 * carry_3[1] + carry_3[0]
        errors.append(offset - fraction / 2 ** 16)
    phase = np.cumsum(errors)
    return float(np.mean(np.abs(phase - np.mean(phase))))


def balance_code(params, vcp, ratio=14.4):
    """Trim code where the calibration ends: Idn - Iup equals the pump's own charge over the on-time."""
    volts = vector(params, "pump_vcp_v")
    iup = float(np.interp(vcp, volts, vector(params, "pump_iup_a")))
    table = vector(params, "pump_idn_a", 2)
    idn = np.array([np.interp(vcp, volts, row) for row in table])
    wanted = iup + number(params, "pump_charge_c") / on_time_s(params, ratio)
    return int(np.argmin(np.abs(idn - wanted))), iup, idn


def pump_current(params, vcp, code=None, ratio=14.4):
    """Mean of source and sink current at vcp for the calibrated code."""
    balanced, iup, idn = balance_code(params, vcp, ratio)
    code = balanced if code is None else int(code)
    if not 0 <= code < idn.size:
        raise ParamsError(f"trim code {code} outside the pump table")
    icp = 0.5 * (iup + idn[code])
    if icp <= 0:
        raise ParamsError("pump current is not positive")
    return code, icp


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

class Loop:
    """Charge-pump loop: PFD with a half-period sampling delay, pump, third-order filter, ring, divider."""

    def __init__(self, icp, kvco, ratio, c1, r1, c2, r3, c3, delay=0.5 / REF_HZ):
        self.icp, self.kvco, self.ratio = float(icp), float(kvco), float(ratio)
        self.c1, self.r1, self.c2, self.r3, self.c3 = map(float, (c1, r1, c2, r3, c3))
        self.delay = float(delay)
        if min(self.icp, self.kvco, self.ratio, self.c1, self.r1) <= 0:
            raise ParamsError("Icp, Kvco, N, C1 and R1 must be positive")
        if min(self.c2, self.r3, self.c3, self.delay) < 0:
            raise ParamsError("C2, R3, C3 and the delay can't be negative")

    # ---- Filter ------------------------------------------------------------

    def _admittances(self, s):
        series = 1 / (self.r1 + 1 / (s * self.c1))
        output = s * self.c3 / (1 + s * self.r3 * self.c3) if self.c3 > 0 else 0 * s
        return series, output

    def transimpedance(self, f):
        """vctrl over the pump current into vcp."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series, output = self._admittances(s)
        z_cp = 1 / (s * self.c2 + series + output)
        return z_cp / (1 + s * self.r3 * self.c3)

    def r1_transfer(self, f):
        """vctrl over a noise voltage in series with R1, pump output open."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        _, output = self._admittances(s)
        z_cp = 1 / (s * self.c2 + output)
        return z_cp / (self.r1 + 1 / (s * self.c1) + z_cp) / (1 + s * self.r3 * self.c3)

    def r3_transfer(self, f):
        """vctrl over a noise voltage in series with R3, pump output open."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z_c3 = 1 / (s * self.c3)
        z_cp = 1 / (s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)))
        return z_c3 / (self.r3 + z_c3 + z_cp)

    # ---- Loop gain and transfers ---------------------------------------------

    def open_loop(self, f):
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return self.icp * self.kvco * self.transimpedance(f) / (self.ratio * s) * np.exp(-s * self.delay)

    def closed(self, f):
        """Output phase over reference phase, divided by N (1 at DC)."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        """Output phase over the ring's own phase."""
        return 1 / (1 + self.open_loop(f))

    def vctrl_to_phase(self, f):
        """Closed-loop output phase over a disturbance at vctrl, in rad/V."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco / s * self.error(f)

    # ---- Figures ---------------------------------------------------------------

    def crossover_hz(self):
        low, high = np.log(1.0), np.log(1e10)
        if abs(self.open_loop(np.exp(low))) < 1 or abs(self.open_loop(np.exp(high))) > 1:
            raise ParamsError("the loop gain does not cross unity between 1 Hz and 10 GHz")
        for _ in range(200):
            middle = 0.5 * (low + high)
            if abs(self.open_loop(np.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        return float(np.exp(0.5 * (low + high)))

    def phase_margin_deg(self):
        angle = np.angle(self.open_loop(self.crossover_hz()))
        return float(180 + np.degrees(angle))

    def bandwidth_hz(self):
        """Lowest frequency above which |closed| stays under 1/sqrt(2) of its DC value."""
        grid = np.logspace(0, 10, 4001)
        level = np.abs(self.closed(grid))
        above = np.flatnonzero(level >= 1 / np.sqrt(2))
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ParamsError("the closed loop has no -3 dB point between 1 Hz and 10 GHz")
        low, high = np.log(grid[above[-1]]), np.log(grid[above[-1] + 1])
        for _ in range(100):
            middle = 0.5 * (low + high)
            if abs(self.closed(np.exp(middle))) >= 1 / np.sqrt(2):
                low = middle
            else:
                high = middle
        return float(np.exp(0.5 * (low + high)))


def loop_at(params, ratio, code=None):
    band, vctrl, kvco = lock_point(params, ratio)
    code, icp = pump_current(params, vctrl, code, ratio)
    loop = Loop(icp, kvco, ratio, number(params, "filter_c1_f"), number(params, "filter_r1_ohm"),
                number(params, "filter_c2_f"), number(params, "filter_r3_ohm"), number(params, "filter_c3_f"))
    loop.band, loop.vctrl, loop.code = band, vctrl, code
    return loop


def figures(params, ratios=RATIOS):
    """Bandwidth and margin at each ratio, and the worst of each against its limits."""
    rows = {}
    for ratio in ratios:
        loop = loop_at(params, ratio)
        rows[ratio] = {
            "band": loop.band, "vctrl_v": loop.vctrl, "trim": loop.code,
            "kvco_mhz_per_v": loop.kvco / 1e6, "icp_ua": loop.icp * 1e6,
            "crossover_mhz": loop.crossover_hz() / 1e6,
            "bandwidth_mhz": loop.bandwidth_hz() / 1e6,
            "phase_margin_deg": loop.phase_margin_deg(),
        }
    bandwidths = [row["bandwidth_mhz"] for row in rows.values()]
    return {
        "rows": rows,
        "bandwidth_mhz": worst_bandwidth(bandwidths),
        "bandwidth_min_mhz": min(bandwidths),
        "bandwidth_max_mhz": max(bandwidths),
        "phase_margin_deg": min(row["phase_margin_deg"] for row in rows.values()),
    }


def worst_bandwidth(values, centre=DESIGN_MHZ):
    """The bandwidth furthest from the design centre, by ratio."""
    values = [float(value) for value in values]
    if not values or min(values) <= 0:
        raise ParamsError("no bandwidth, or one that is not positive")
    return max(values, key=lambda value: abs(np.log(value / centre)))


def print_figures(result, stream=sys.stdout):
    print("# bandwidth and phase margin: linear loop from this corner's fitted parameters", file=stream)
    for ratio, row in result["rows"].items():
        mhz = round(ratio * REF_HZ / 1e6)
        for key in ("band", "vctrl_v", "trim", "kvco_mhz_per_v", "icp_ua", "crossover_mhz", "bandwidth_mhz", "phase_margin_deg"):
            value = row[key]
            print(f"{key}_{mhz} = {value:.6g}" if isinstance(value, float) else f"{key}_{mhz} = {value}", file=stream)
    for key in ("bandwidth_min_mhz", "bandwidth_max_mhz", "bandwidth_mhz", "phase_margin_deg"):
        print(f"{key} = {result[key]:.6g}", file=stream)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="parameter file of one corner")
    arguments = parser.parse_args()
    print_figures(figures(read_params(arguments.params)))


if __name__ == "__main__":
    try:
        main()
    except ParamsError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
