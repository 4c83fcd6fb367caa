"""Method study configuration"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path(__file__).resolve().parents[1] / "data" / "study.toml"
# periods drawn at once; every slice count must divide it, so that no slice straddles two pieces
CHUNK = 1_000_000

KEYS = {
    "waveform": {"seed", "period", "probability", "stress_vdd", "stress_temperature"},
    "slicing": {"periods"},
    "compression": {"window", "seed"},
    "extrapolation": {"window", "points", "max_evaluations"},
    "score": {"bound_pct", "histogram_edges_pct"},
}
TIME_NAME = re.compile(r"^[0-9a-z]+$")


class StudyError(ValueError):
    """A study configuration or record is missing or wrong; the message names the file."""


@dataclass(frozen=True)
class Config:
    path: str
    text: str
    seed: int
    period: float
    probability: float
    stress_vdd: float
    stress_temperature: float
    times: dict
    slices: tuple
    compression_window: int
    compression_seed: int
    fit_window: int
    fit_points: int
    max_evaluations: int
    bound_pct: float
    edges_pct: tuple

    @property
    def length(self):
        """Periods of the whole waveform, to the last scored time."""
        return int(round(max(self.times.values()) / self.period))

    @property
    def fit_times(self):
        step = self.fit_window // self.fit_points
        return [step * (i + 1) * self.period for i in range(self.fit_points)]


def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: study configuration not found")
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: not valid TOML: {error}") from None

    def fail(message):
        raise StudyError(f"{path}: {message}")

    # check that every table holds exactly its keys
    for table, keys in KEYS.items():
        entry = data.get(table)
        if not isinstance(entry, dict):
            fail(f"no [{table}] table")
        if set(entry) != keys:
            missing, extra = sorted(keys - set(entry)), sorted(set(entry) - keys)
            problems = [f"lacks {', '.join(missing)}"] if missing else []
            problems += [f"has unknown keys {', '.join(extra)}"] if extra else []
            fail(f"[{table}] " + " and ".join(problems))
    extra = sorted(set(data) - set(KEYS) - {"times"})
    if extra:
        fail(f"unknown tables {', '.join(extra)}")

    def number(table, key, low=None, high=None, open_low=False):
        value = data[table][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{table}.{key} = {value!r} is not a number")
        if low is not None and (value <= low if open_low else value < low):
            fail(f"{table}.{key} = {value} must be {'above' if open_low else 'at least'} {low}")
        if high is not None and value >= high:
            fail(f"{table}.{key} = {value} must be below {high}")
        return float(value)

    def count(table, key, low):
        value = data[table][key]
        if isinstance(value, bool) or not isinstance(value, int) or value < low:
            fail(f"{table}.{key} = {value!r} must be a whole number of at least {low}")
        return value

    period = number("waveform", "period", 0, open_low=True)
    probability = number("waveform", "probability", 0, 1, open_low=True)
    seed = count("waveform", "seed", 0)

    # read the scored times, whole periods in ascending order
    times = data.get("times")
    if not isinstance(times, dict) or not times:
        fail("no [times] table of scored times")
    scored = {}
    for name, value in times.items():
        if not TIME_NAME.match(name):
            fail(f"times.{name}: a name of lower-case letters and digits, such as 1d")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            fail(f"times.{name} = {value!r} must be a positive number of seconds")
        if abs(value / period - round(value / period)) > 1e-9:
            fail(f"times.{name} = {value} s is not a whole number of {period:g} s periods")
        scored[name] = float(value)
    if list(scored.values()) != sorted(set(scored.values())):
        fail("the scored times must ascend")

    slices = data["slicing"]["periods"]
    if not isinstance(slices, list) or not slices or any(
            isinstance(k, bool) or not isinstance(k, int) or k < 1 for k in slices):
        fail(f"slicing.periods = {slices!r} must be a list of whole numbers of at least 1")
    compression_window = count("compression", "window", 2)
    fit_window = count("extrapolation", "window", 2)
    fit_points = count("extrapolation", "points", 5)
    if fit_window % fit_points:
        fail(f"extrapolation.window {fit_window} must be a whole multiple of its {fit_points} points")
    for k in slices:
        if CHUNK % k or compression_window % k or fit_window % k:
            fail(f"slicing.periods {k} must divide {CHUNK} and both windows, so that no slice straddles a piece")
    if compression_window > CHUNK or fit_window > CHUNK:
        fail(f"the windows must not exceed {CHUNK} periods")

    # keep every scored time outside what a fit or statistic sees
    seen = max(compression_window, fit_window) * period
    inside = [name for name, value in scored.items() if value <= seen]
    if inside:
        fail(f"scored times {', '.join(inside)} lie inside the first {seen:g} s that the fits and statistics see")

    edges = data["score"]["histogram_edges_pct"]
    if not isinstance(edges, list) or len(edges) < 1 or any(
            isinstance(e, bool) or not isinstance(e, (int, float)) or not math.isfinite(e) for e in edges) \
            or edges != sorted(set(edges)):
        fail("score.histogram_edges_pct must be an ascending list of distinct numbers")

    return Config(
        path=str(path), text=text, seed=seed, period=period, probability=probability,
        stress_vdd=number("waveform", "stress_vdd", 0, open_low=True),
        stress_temperature=number("waveform", "stress_temperature"),
        times=scored, slices=tuple(slices), compression_window=compression_window,
        compression_seed=count("compression", "seed", 0), fit_window=fit_window, fit_points=fit_points,
        max_evaluations=count("extrapolation", "max_evaluations", 1),
        bound_pct=number("score", "bound_pct", 0, open_low=True), edges_pct=tuple(float(e) for e in edges),
    )
