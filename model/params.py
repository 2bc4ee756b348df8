"""Model parameter file reader"""

import math
from pathlib import Path

BANDS = 32
FINE_POINTS = (0, 2048, 4095)
TRIM_CODES = 512

# Scalar keys and the range that a physical value must lie in
SCALARS = {
    "vdd": (0.5, 1.0),
    "temp_c": (-40.0, 150.0),
    "n": (14, 19),
    "ref_period_ps": (1000.0, 20000.0),
    "div_delay_ps": (0.0, 500.0),
    "bbpd_offset_ps": (-100.0, 100.0),
    "apd_offset_ps": (-50.0, 50.0),
    "mux_residue_ps": (-50.0, 50.0),
    "injection_carry": (-1.0, 1.0),
    "ref_path_ps": (-1000.0, 1000.0),
    "ring_thermal_ps": (0.0, 10.0),
    "ring_flicker_ps": (0.0, 10.0),
    "ref_jitter_ps": (0.0, 10.0),
    "sel_open_ps": (0.0, 500.0),
    "sel_close_ps": (0.0, 500.0),
    "fb_high_ui": (0.2, 0.8),
}
# Keys that a parameter file may leave out, with their range and the value taken then, in the
# order of the flat table. A kick is the ring's phase step in ps when fine crosses that carry
# upward or downward, and each _tc key is ps per C of the quantity it names.
OPTIONAL = {
    "bbpd_hysteresis_ps": ((-10.0, 10.0), 0.0),
    "kick_2048_up_ps": ((-50.0, 50.0), 0.0),
    "kick_2048_down_ps": ((-50.0, 50.0), 0.0),
    "kick_1024_up_ps": ((-50.0, 50.0), 0.0),
    "kick_1024_down_ps": ((-50.0, 50.0), 0.0),
    "div_delay_tc": ((-5.0, 5.0), 0.0),
    "ref_path_tc": ((-5.0, 5.0), 0.0),
    "bbpd_offset_tc": ((-5.0, 5.0), 0.0),
    "apd_offset_tc": ((-5.0, 5.0), 0.0),
}
WHOLE = ("n",)
TABLES = ("dco_band", "dly_ps")

PERIOD_RANGE_PS = (20.0, 2000.0)
DELAY_RANGE_PS = (0.0, 2000.0)


class ParameterError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: '{text}' is not finite")
    return value


def _whole(text, where):
    value = _number(text, where)
    if value != int(value):
        raise ParameterError(f"{where}: '{text}' is not a whole number")
    return int(value)


def _within(value, bounds, name, where):
    low, high = bounds
    if not low <= value <= high:
        raise ParameterError(f"{where}: {name} {value} lies outside {low} to {high}")
    return value


def parse(text, source="parameters"):
    """Read the parameter text into a dict; any missing, repeated or garbled entry raises."""
    values = {"dco_band": {}, "dco_centre": {}, "dly_ps": {}}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source} line {number}"
        key, *fields = line.split()

        # name of the corner
        if key == "corner":
            if len(fields) != 1 or "corner" in values:
                raise ParameterError(f"{where}: corner needs exactly one name, once")
            values["corner"] = fields[0]

        # one value a key
        elif key in SCALARS or key in OPTIONAL:
            if len(fields) != 1:
                raise ParameterError(f"{where}: {key} needs exactly one value")
            if key in values:
                raise ParameterError(f"{where}: {key} is given twice")
            value = _whole(fields[0], where) if key in WHOLE else _number(fields[0], where)
            bounds = SCALARS[key] if key in SCALARS else OPTIONAL[key][0]
            values[key] = _within(value, bounds, key, where)

        # DCO periods by temperature and band
        elif key == "dco_band":
            if len(fields) != 5:
                raise ParameterError(f"{where}: dco_band needs TEMP_C BAND and three periods")
            temp = _within(_number(fields[0], where), SCALARS["temp_c"], "temperature", where)
            band = _within(_whole(fields[1], where), (0, BANDS - 1), "band", where)
            periods = [_within(_number(f, where), PERIOD_RANGE_PS, "period", where)
                       for f in fields[2:]]
            if not periods[0] < periods[1] < periods[2]:
                raise ParameterError(f"{where}: periods must rise with the fine code")
            if (temp, band) in values["dco_band"]:
                raise ParameterError(f"{where}: band {band} at {temp} C is given twice")
            values["dco_band"][(temp, band)] = periods

        # DCO period at fine 2048 only, by temperature and band
        elif key == "dco_centre":
            if len(fields) != 3:
                raise ParameterError(f"{where}: dco_centre needs TEMP_C BAND and one period")
            temp = _within(_number(fields[0], where), SCALARS["temp_c"], "temperature", where)
            band = _within(_whole(fields[1], where), (0, BANDS - 1), "band", where)
            period = _within(_number(fields[2], where), PERIOD_RANGE_PS, "period", where)
            if (temp, band) in values["dco_centre"]:
                raise ParameterError(f"{where}: band {band} at {temp} C is given twice")
            values["dco_centre"][(temp, band)] = period

        # delay line table
        elif key == "dly_ps":
            if len(fields) != 2:
                raise ParameterError(f"{where}: dly_ps needs CODE DELAY_PS")
            code = _within(_whole(fields[0], where), (0, TRIM_CODES - 1), "trim code", where)
            delay = _within(_number(fields[1], where), DELAY_RANGE_PS, "delay", where)
            if code in values["dly_ps"]:
                raise ParameterError(f"{where}: trim code {code} is given twice")
            values["dly_ps"][code] = delay

        else:
            raise ParameterError(f"{where}: unknown key '{key}'")

    # every key present
    missing = [k for k in ("corner", *SCALARS) if k not in values]
    missing += [k for k in TABLES if not values[k]]
    if missing:
        raise ParameterError(f"{source}: missing " + ", ".join(missing))
    for key, (_, default) in OPTIONAL.items():
        values.setdefault(key, default)
    _check_tables(values, source)
    return values


def _check_tables(values, source):
    temps = sorted({temp for temp, _ in values["dco_band"]})
    if len(temps) != 2:
        raise ParameterError(f"{source}: dco_band needs exactly two temperatures, has {temps}")
    for temp in temps:
        bands = sorted(band for t, band in values["dco_band"] if t == temp)
        if bands[0] != 0 or bands[-1] != BANDS - 1:
            raise ParameterError(f"{source}: dco_band at {temp} C must include bands 0 and 31")
    first = {b for t, b in values["dco_band"] if t == temps[0]}
    second = {b for t, b in values["dco_band"] if t == temps[1]}
    if first != second:
        raise ParameterError(f"{source}: dco_band lists different bands at the two temperatures")
    centres = values["dco_centre"]
    if any(temp not in temps for temp, _ in centres):
        raise ParameterError(f"{source}: dco_centre needs the temperatures of dco_band")
    if {b for t, b in centres if t == temps[0]} != {b for t, b in centres if t == temps[1]}:
        raise ParameterError(f"{source}: dco_centre lists different bands at the two "
                             "temperatures")
    if any(key in values["dco_band"] for key in centres):
        raise ParameterError(f"{source}: a band is given in both dco_band and dco_centre")
    codes = sorted(values["dly_ps"])
    if codes[0] != 0 or codes[-1] != TRIM_CODES - 1:
        raise ParameterError(f"{source}: dly_ps must include codes 0 and 511")
    delays = [values["dly_ps"][c] for c in codes]
    if any(b < a for a, b in zip(delays, delays[1:])):
        raise ParameterError(f"{source}: dly_ps falls with the code")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    return parse(path.read_text(), str(path))


def _between(points, band):
    """Value at band, linear between the nearest listed bands of points {band: value}."""
    listed = sorted(points)
    upper = next(b for b in listed if b >= band)
    lower = max(b for b in listed if b <= band)
    weight = 0.0 if upper == lower else (band - lower) / (upper - lower)
    return points[lower] + weight * (points[upper] - points[lower])


def band_table(values):
    """Periods at fine 0, 2048 and 4095 for all 32 bands at both temperatures.

    Rows are linear in band between the dco_band rows. A dco_centre band scales its row so that
    the period at fine 2048 is the one measured, and the scale is linear in band between the
    bands measured either way (1 at a dco_band row).
    """
    temps = sorted({temp for temp, _ in values["dco_band"]})
    centres = values.get("dco_centre", {})
    table = {}
    for temp in temps:
        full = {band: row for (t, band), row in values["dco_band"].items() if t == temp}
        rows = [[_between({b: row[k] for b, row in full.items()}, band) for k in range(3)]
                for band in range(BANDS)]
        scales = {band: 1.0 for band in full}
        scales.update({band: period / rows[band][1]
                       for (t, band), period in centres.items() if t == temp})
        table[temp] = [[period * _between(scales, band) for period in row]
                       for band, row in enumerate(rows)]
    return temps, table


def period(values, band, fine, temp):
    """T(band, fine, temperature) in ps: quadratic in fine, linear in temperature."""
    temps, table = band_table(values)
    at_end = []
    for temp_end in temps:
        low, mid, high = table[temp_end][band]
        at_end.append(low * (fine - 2048) * (fine - 4095) / (2048 * 4095)
                      - mid * fine * (fine - 4095) / (2048 * 2047)
                      + high * fine * (fine - 2048) / (4095 * 2047))
    weight = (temp - temps[0]) / (temps[1] - temps[0])
    return at_end[0] + weight * (at_end[1] - at_end[0])


def delay_table(values):
    """Delay of every trim code less that of code 0, linear between the listed codes."""
    codes = sorted(values["dly_ps"])
    delays = []
    for code in range(TRIM_CODES):
        upper = next(c for c in codes if c >= code)
        lower = max(c for c in codes if c <= code)
        low, high = values["dly_ps"][lower], values["dly_ps"][upper]
        weight = 0.0 if upper == lower else (code - lower) / (upper - lower)
        delays.append(low + weight * (high - low))
    return [d - delays[0] for d in delays]


def write_table(values, path):
    """Flat table for the SystemVerilog model: one number a line in a fixed order."""
    temps, bands = band_table(values)
    lines = [values["corner"]]
    for key in SCALARS:
        lines.append(f"{values[key]:.9g}")
    for key, (_, default) in OPTIONAL.items():
        lines.append(f"{values.get(key, default):.9g}")
    lines += [f"{temps[0]:.9g}", f"{temps[1]:.9g}"]
    for temp in temps:
        for row in bands[temp]:
            lines += [f"{period:.9g}" for period in row]
    lines += [f"{delay:.9g}" for delay in delay_table(values)]
    Path(path).write_text("\n".join(lines) + "\n")
