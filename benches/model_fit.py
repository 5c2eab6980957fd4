"""Fit of the real-number model to transistor runs, and its comparison with them.

The model is I(T, V) = I0 (1 + a1 dT + a2 dT^2)(1 + s (V - 1.8)) with dT = T - 27 C, one
value for every output at code 3, bias_ok rising t_start after pd falls, and the outputs
approaching their settled value from zero with time constant tau from t_lag after bias_ok
has risen. An output carries oe (code + 1)/4 of I(T, V).
"""
import math

T_NOM = 27.0
V_NOM = 1.8
SETTLED_HOLD = 1e-6   # time in the band at the end that counts as settled, s
KEYS = ("i0_a", "a1_per_k", "a2_per_k2", "s_per_v", "t_start_ns", "t_lag_ns", "tau_ns")


class FitError(ValueError):
    pass


# WAVEFORMS

def read_columns(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError("the waveform file holds fewer than two points")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise FitError(f"line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"line {number} is not numeric: {' '.join(fields)}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def wake_timing(times, pd, ok, current, supply):
    """t_start, t_lag and tau in seconds from a wake with the filter bypassed throughout.

    t_start runs from pd falling to bias_ok rising, both at half the supply. The model's
    output, zero until t_lag after bias_ok and then first-order with tau, is made to pass
    through the transistors' output where it crosses half its last value (t_50) and where it
    enters the 1% band about that value for good (t_1%):
    tau = (t_1% - t_50) / ln(50), t_lag = t_50 - t_ok - tau ln(2), and no less than zero.
    The output must stay in the band for the last SETTLED_HOLD of the run.
    """
    t_pd = crossing(times, pd, supply / 2, rising=False)
    t_ok = crossing(times, ok, supply / 2, rising=True, after=t_pd)
    settled = current[-1]
    if settled <= 0:
        raise FitError(f"the output ends at {settled:g} A")
    outside = [k for k, value in enumerate(current) if abs(value / settled - 1) > 0.01]
    if not outside or outside[-1] == len(current) - 1:
        raise FitError("the output never enters its 1% band before the end of the run")
    t_settle = times[outside[-1] + 1]
    if t_settle > times[-1] - SETTLED_HOLD:
        raise FitError(f"the output stays in its 1% band for less than {SETTLED_HOLD:g} s at the end")
    t_half = crossing(times, current, settled / 2, rising=True, after=t_ok)
    if t_settle <= t_half:
        raise FitError(f"the output settles at {t_settle:g} s, before it reaches half its value")
    tau = (t_settle - t_half) / math.log(50.0)
    lag = max(0.0, t_half - t_ok - tau * math.log(2.0))
    return t_ok - t_pd, lag, tau


# OUTPUT SETTINGS

GROUPS = (("u", 1), ("1", 1), ("2", 2), ("4", 4))   # line and its units


def group_lines(code, oe):
    """Each group line of one output, True where the line turns its group off."""
    if code not in range(8) or oe not in (0, 1):
        raise FitError(f"no output setting has code {code!r} and oe {oe!r}")
    return {"u": not oe, "1": not (oe and code & 1), "2": not (oe and code & 2),
            "4": not (oe and code & 4)}


def output_scale(code, oe):
    """The output's current as a fraction of its current at code 3."""
    lines = group_lines(code, oe)
    return sum(units for name, units in GROUPS if not lines[name]) / 4


# STATIC FIT

def fit_static(points):
    """I0, a1, a2 and s from the mean output at three temperatures and two supplies.

    points maps (temperature, supply) to the mean output current. The two supplies must lie
    symmetrically about 1.8 V, so that their mean is the model at 1.8 V.
    """
    temperatures = sorted({t for t, _ in points})
    supplies = sorted({v for _, v in points})
    if len(temperatures) != 3 or len(supplies) != 2 or len(points) != 6:
        raise FitError("the fit needs three temperatures at each of two supplies")
    low, high = supplies
    if abs((low + high) / 2 - V_NOM) > 1e-9:
        raise FitError(f"the supplies {low} and {high} V do not lie about {V_NOM} V")

    middle = [(points[(t, low)] + points[(t, high)]) / 2 for t in temperatures]
    slopes = [(points[(t, high)] - points[(t, low)]) / ((high - low) * m)
              for t, m in zip(temperatures, middle)]

    # quadratic through the three midpoints, in dT
    x = [t - T_NOM for t in temperatures]
    c0 = c1 = c2 = 0.0
    for k in range(3):
        others = [x[j] for j in range(3) if j != k]
        scale = middle[k] / ((x[k] - others[0]) * (x[k] - others[1]))
        c2 += scale
        c1 -= scale * (others[0] + others[1])
        c0 += scale * others[0] * others[1]
    if c0 <= 0:
        raise FitError(f"the fitted current at {T_NOM} C is {c0:g} A")
    return {"i0_a": c0, "a1_per_k": c1 / c0, "a2_per_k2": c2 / c0,
            "s_per_v": sum(slopes) / len(slopes)}


def model_current(params, temperature, supply):
    dt = temperature - T_NOM
    return (params["i0_a"] * (1 + params["a1_per_k"] * dt + params["a2_per_k2"] * dt * dt)
            * (1 + params["s_per_v"] * (supply - V_NOM)))


def worst_error(pairs):
    """Largest |model / transistors - 1| in percent, and the label of its pair.

    pairs holds (label, model, transistors) tuples.
    """
    if not pairs:
        raise FitError("no pairs to compare")
    worst = None
    for label, model, transistors in pairs:
        if transistors <= 0:
            raise FitError(f"{label}: the transistors' current is {transistors:g} A")
        error = 100 * abs(model / transistors - 1)
        if worst is None or error > worst[0]:
            worst = (error, label)
    return worst


# PARAMETER FILE

def write_params(path, corner, params):
    lines = [f"corner {corner}"] + [f"{key} {params[key]:.9e}" for key in KEYS]
    path.write_text("\n".join(lines) + "\n")


def read_params(path, corner):
    """The parameters in path, which must be complete, readable and fitted at corner."""
    if not path.is_file():
        raise FitError(f"{path} is missing")
    found, seen_corner = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: garbled line {line!r}")
        key, text = fields
        if key == "corner":
            seen_corner = text
            continue
        if key not in KEYS or key in found:
            raise FitError(f"{path}:{number}: unexpected or repeated key {key!r}")
        try:
            value = float(text)
        except ValueError:
            raise FitError(f"{path}:{number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {key} is {text}")
        found[key] = value
    missing = [key for key in KEYS if key not in found]
    if missing or seen_corner is None:
        raise FitError(f"{path} lacks {', '.join(missing) or 'its corner'}")
    if seen_corner != corner:
        raise FitError(f"{path} was fitted at corner {seen_corner}, not {corner}")
    for key in ("i0_a", "t_start_ns", "tau_ns"):
        if found[key] <= 0:
            raise FitError(f"{path}: {key} is {found[key]:g}")
    if found["t_lag_ns"] < 0:
        raise FitError(f"{path}: t_lag_ns is {found['t_lag_ns']:g}")
    return found
