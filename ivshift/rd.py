"""Reaction-diffusion NBTI model"""

import math
import resource
import time
import tomllib
from dataclasses import dataclass, replace
import multiprocessing
from pathlib import Path

import numpy as np

CONSTANTS = Path(__file__).with_name("data") / "rd_constants.toml"
KELVIN = 273.15
YEAR = 3.156e7
AGES = {"1y": YEAR, "10y": 10 * YEAR}
CHUNK = 10_000_000
# A piece of a chunk ends where the log of its running product of recovery factors has fallen by
# this much, so that the product and its inverse both stay inside the range of a double.
PIECE_LOG = 600.0


class RDError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    activation: float
    boltzmann: float
    time_constant: float
    charge: float
    tox: float
    te: float
    epsilon0: float
    epsilon_rox: float
    xi1: float
    xi2: float
    field: float
    k1: float
    n: float

    @property
    def epsilon_ox(self):
        return self.epsilon0 * self.epsilon_rox

    @property
    def cox(self):
        return self.epsilon_ox / self.tox

    @property
    def power(self):
        """2n, the exponent that turns u back into ΔVth."""
        return 2 * self.n


def load_constants(path=CONSTANTS, k1_mantissa=None):
    """Constants of the table, with the working K1 mantissa unless one is given."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RDError(f"{path}: constants file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RDError(f"{path}: not TOML: {error}") from None

    def value(key):
        try:
            number = table[key]["value"]
        except KeyError:
            raise RDError(f"{path}: no value for {key}") from None
        if not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise RDError(f"{path}: {key} must be a positive number, not {number!r}")
        return float(number)

    k1 = table.get("k1", {})
    low, high = k1.get("mantissa_range", (None, None))
    mantissa = k1.get("working_mantissa") if k1_mantissa is None else k1_mantissa
    if not isinstance(mantissa, (int, float)) or low is None or not low <= mantissa <= high:
        raise RDError(f"{path}: K1 mantissa {mantissa!r} outside its range {low} to {high}")
    return Constants(
        activation=value("activation_energy"),
        boltzmann=value("boltzmann"),
        time_constant=value("time_constant"),
        charge=value("charge"),
        tox=value("oxide_thickness"),
        te=value("effective_thickness"),
        epsilon0=value("vacuum_permittivity"),
        epsilon_rox=value("relative_permittivity"),
        xi1=value("recovery_xi1"),
        xi2=value("recovery_xi2"),
        field=value("field_constant"),
        k1=float(mantissa) * 10.0 ** k1["exponent"],
        n=value("time_exponent"),
    )


def mantissa_range(path=CONSTANTS):
    return tuple(tomllib.loads(Path(path).read_text())["k1"]["mantissa_range"])


def plausible_range(path=CONSTANTS):
    """Ends of the K1 mantissa that the calibration allows, inside the range the exponent leaves."""
    k1 = tomllib.loads(Path(path).read_text())["k1"]
    try:
        low, high = k1["plausible_range"]
    except (KeyError, ValueError):
        raise RDError(f"{path}: K1 needs a plausible_range of two mantissas") from None
    outer_low, outer_high = k1["mantissa_range"]
    if not outer_low <= low <= k1["working_mantissa"] <= high <= outer_high:
        raise RDError(f"{path}: K1 plausible range {low} to {high} must hold the working mantissa "
                      f"{k1['working_mantissa']} and lie within {outer_low} to {outer_high}")
    return float(low), float(high)


def diffusion(temperature, constants):
    """C of Table 2.1 in m^2/s, at a temperature in C."""
    kelvin = temperature + KELVIN
    if kelvin <= 0:
        raise RDError(f"temperature {temperature} C is below absolute zero")
    return math.exp(-constants.activation / (constants.boltzmann * kelvin)) / constants.time_constant


def kv(vgs, vth, temperature, constants):
    """Kv of Table 2.1, from a stressed PMOS's source-to-gate voltage and threshold magnitudes."""
    overdrive = vgs - vth
    if overdrive <= 0:
        raise RDError(f"a PMOS with Vgs {vgs:.4g} V and Vth {vth:.4g} V is not stressed")
    oxide_field = overdrive / constants.tox
    return ((constants.charge * constants.tox / constants.epsilon_ox) ** 3 * constants.k1 ** 2 * constants.cox
            * overdrive * math.sqrt(diffusion(temperature, constants))
            * math.exp(2 * oxide_field / constants.field))


def stress_phase(shift, kv_value, duration, constants):
    """Equation 2.7: ΔVth after one unbroken stress phase of duration seconds."""
    return (kv_value * math.sqrt(duration) + shift ** (1 / constants.power)) ** constants.power


def recovery_phase(shift, duration, elapsed, temperature, constants):
    """Equation 2.8: ΔVth after a recovery phase that ends elapsed seconds after stress began."""
    c = diffusion(temperature, constants)
    return shift * (1 - (2 * constants.xi1 * constants.te + math.sqrt(constants.xi2 * c * duration))
                    / (2 * constants.tox + math.sqrt(c * elapsed)))


def recovery_factor(cycles, alpha, period, temperature, constants):
    """β of equation 2.11 at the end of each cycle given, with every value checked inside 0 to 1."""
    c = diffusion(temperature, constants)
    cycles = np.asarray(cycles, dtype=float)
    lost = (2 * constants.xi1 * constants.te + math.sqrt(constants.xi2 * c * (1 - alpha) * period)) / (
        2 * constants.tox + np.sqrt(c * period * cycles))
    beta = 1 - lost
    if np.any(beta <= 0) or np.any(beta >= 1):
        raise RDError(f"recovery factor outside 0 to 1 at duty {alpha}, {temperature} C, period {period} s: "
                      f"{float(beta.min()):.4g} to {float(beta.max()):.4g}")
    return beta


def check_duty(alpha):
    if not 0 <= alpha <= 1:
        raise RDError(f"duty {alpha} outside 0 to 1")


def periodic_bound(kv_value, alpha, period, temperature, cycles, constants):
    """Equation 2.12: the upper limit of ΔVth after cycles periods of a square wave."""
    check_duty(alpha)
    beta = recovery_factor(cycles, alpha, period, temperature, constants)
    root = kv_value * np.sqrt(alpha * period) / (1 - beta ** (1 / constants.power))
    return root ** constants.power


def random_bound(kv_value, alpha, period, temperature, cycles, constants):
    """Equation 2.13: equation 2.12 with α replaced by α / min(α, 1 - α)."""
    check_duty(alpha)
    if alpha in (0, 1):
        raise RDError(f"equation 2.13 is undefined at duty {alpha}")
    beta = recovery_factor(cycles, alpha, period, temperature, constants)
    root = kv_value * np.sqrt(alpha * period / min(alpha, 1 - alpha)) / (1 - beta ** (1 / constants.power))
    return root ** constants.power


def recovery_loss(first, index, alpha, period, temperature, constants, out):
    """1 - β for the cycles first + index, into out, computed in place to spare memory traffic.

    β rises with the cycle index, so checking both ends checks every value inside 0 to 1.
    """
    count = out.size
    recovery_factor([first + 1, first + count], alpha, period, temperature, constants)
    c = diffusion(temperature, constants)
    lost = 2 * constants.xi1 * constants.te + math.sqrt(constants.xi2 * c * (1 - alpha) * period)
    scale = math.sqrt(c * period)
    np.add(index[:count], first, out=out)
    np.sqrt(out, out=out)
    out += 2 * constants.tox / scale
    np.divide(lost / scale, out, out=out)
    return out


_trajectories = {}


def trajectory_key(alpha, temperature, period, cycles, constants):
    """A trajectory does not depend on K1, so one key serves every mantissa."""
    return (float(alpha), float(temperature), float(period), tuple(int(c) for c in cycles), replace(constants, k1=1.0))


def trajectory(alpha, temperature, period, cycles, constants, chunk=CHUNK):
    """Normalised u at each cycle count given, integrated once per key and kept."""
    key = trajectory_key(alpha, temperature, period, cycles, constants)
    if key not in _trajectories:
        _trajectories[key] = integrate(*key, chunk)
    return _trajectories[key]


def _integrate(key):
    return key, integrate(*key)


def prefetch(keys, jobs=1):
    """Integrate the (alpha, temperature, period, cycles, constants) keys not yet known, in parallel."""
    todo = list(dict.fromkeys(k for k in (trajectory_key(*key) for key in keys) if k not in _trajectories))
    if not todo:
        return
    if jobs <= 1 or len(todo) == 1:
        for key in todo:
            trajectory(*key)
        return
    context = multiprocessing.get_context("spawn")
    with context.Pool(min(jobs, len(todo))) as pool:
        for done, (key, values) in enumerate(pool.imap_unordered(_integrate, todo), 1):
            _trajectories[key] = values
            print(f"[ivshift] trajectories: {done}/{len(todo)}", flush=True)


def integrate(alpha, temperature, period, cycles, constants, chunk=CHUNK):
    """Normalised u at the end of each cycle count given (ascending), for a square wave of duty alpha.

    With u = ΔVth^(1/2n), each stress phase adds Kv·√(α·period) to u and each recovery phase
    multiplies it by b = β^(1/2n). Divided by Kv·√(α·period), u follows w_m = b_m·(w_(m-1) + 1),
    which depends on duty and temperature only. Each chunk is solved at once through the running
    product P of b from the chunk's start, as w_m = P_m·(w_start + Σ_(k<=m) 1 / P_(k-1)).
    """
    check_duty(alpha)
    if not 0 < alpha < 1:
        raise RDError(f"a trajectory needs a duty between 0 and 1, not {alpha}")
    wanted = np.asarray(cycles, dtype=np.int64)
    if wanted.size == 0 or np.any(np.diff(wanted) <= 0) or wanted[0] < 1:
        raise RDError(f"cycle counts must ascend from 1: {cycles}")
    last = int(wanted[-1])
    size = min(chunk, last)
    index = np.arange(1, size + 1, dtype=float)
    loss, running = np.empty(size), np.empty(size)
    result = np.empty(wanted.size)
    w, start = 0.0, 0
    while start < last:
        count = min(chunk, last - start)
        recovery_loss(start, index, alpha, period, temperature, constants, loss[:count])
        inside = np.nonzero((wanted > start) & (wanted <= start + count))[0]
        offsets = [int(wanted[i]) - start - 1 for i in inside] + [count - 1]

        # -log P stays below PIECE_LOG in most chunks, so 1/P is a plain running product there
        bound = float(np.sum(loss[:count])) / (1 - float(loss[0])) / constants.power
        if bound < PIECE_LOG:
            values = direct_chunk(loss[:count], running[:count], offsets, w, constants)
        else:
            values = split_chunk(loss[:count], running[:count], offsets, w, constants)
        result[inside] = values[:-1]
        w = values[-1]
        start += count
    return result


def direct_chunk(loss, running, offsets, w, constants):
    """w at each offset of a chunk through 1/P as a running product of 1/b."""
    np.subtract(1.0, loss, out=loss)
    if 1 / constants.power == 3:
        np.square(loss, out=running)
        np.multiply(running, loss, out=loss)
        np.divide(1.0, loss, out=loss)
    else:
        np.power(loss, -1 / constants.power, out=loss)
    np.cumprod(loss, out=running)
    inverse = running[offsets].copy()
    np.cumsum(running, out=running)
    return [(w + 1.0 + (running[o - 1] if o else 0.0)) / inverse[k] for k, o in enumerate(offsets)]


def split_chunk(loss, running, offsets, w, constants):
    """w at each offset of a chunk in pieces, each short enough for P and 1/P to stay finite."""
    np.negative(loss, out=loss)
    np.log1p(loss, out=loss)
    loss *= -1 / constants.power
    decay = np.cumsum(loss, out=running)
    values, piece = {}, 0
    while piece < decay.size:
        base = decay[piece - 1] if piece else 0.0
        end = max(int(np.searchsorted(decay, base + PIECE_LOG, side="right")), piece + 1)
        inverse = np.exp(decay[piece:end] - base)
        np.cumsum(inverse, out=inverse)
        for offset in [o for o in offsets if piece <= o < end] + [end - 1]:
            local = offset - piece
            total = 1.0 + (inverse[local - 1] if local else 0.0)
            values[offset] = math.exp(base - decay[offset]) * (w + total)
        w = values[end - 1]
        piece = end
    return [values[o] for o in offsets]


def cycles_at(times, period):
    return tuple(int(round(t / period)) for t in times)


def shift(kv_value, alpha, period, temperature, times, constants):
    """ΔVth in volts at each time given, under a square wave of duty alpha at period seconds.

    A PMOS never stressed does not age, and one stressed all the time is under static stress,
    one unbroken phase from the start.
    """
    check_duty(alpha)
    times = np.asarray(times, dtype=float)
    if alpha == 0:
        return np.zeros(times.size)
    if alpha == 1:
        return (kv_value * np.sqrt(times)) ** constants.power
    w = trajectory(alpha, temperature, period, cycles_at(times, period), constants)
    return (kv_value * math.sqrt(alpha * period) * w) ** constants.power


def kind(alpha):
    if alpha == 0:
        return "never stressed"
    if alpha == 1:
        return "static"
    return "periodic"


def age_pmos(records, temperature, constants, period=1.0, ages=AGES):
    """ΔVth of each PMOS of a cell at each age, from its duty and stress-condition operating point."""
    aged = {}
    for device, record in records.items():
        alpha = record["alpha"]
        entry = {"alpha": alpha, "kind": kind(alpha), "kv": 0.0, "shift": {age: 0.0 for age in ages}}
        if alpha > 0:
            entry["kv"] = kv(record["vgs"], record["vth"], temperature, constants)
            values = shift(entry["kv"], alpha, period, temperature, list(ages.values()), constants)
            entry["shift"] = dict(zip(ages, (float(v) for v in values)))
        aged[device] = entry
    return aged


def ratios(alphas, temperature, period, times, constants):
    """Dynamic over static ΔVth at equal time, by duty; Kv cancels."""
    static = shift(1.0, 1.0, period, temperature, times, constants)
    return {alpha: (shift(1.0, alpha, period, temperature, times, constants) / static).tolist() for alpha in alphas}


def mantissa(constants):
    return constants.k1 / 10 ** math.floor(math.log10(constants.k1))


def mantissa_for(target, reached, constants):
    """K1 mantissa that moves a ΔVth figure from reached to target volts; ΔVth scales as K1^(2/3)."""
    return mantissa(constants) * (target / reached) ** (1 / (2 * constants.power))


def benchmark(alpha, temperature, period, seconds, constants):
    """CPU seconds and peak resident memory of one trajectory, integrated afresh."""
    start = time.process_time()
    integrate(alpha, temperature, period, cycles_at([seconds], period), constants)
    used = time.process_time() - start
    return {"alpha": alpha, "temperature": temperature, "period": period, "cycles": cycles_at([seconds], period)[0],
            "cpu_seconds": round(used, 2), "peak_rss_mb": round(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024, 1)}


def with_mantissa(constants, value):
    return replace(constants, k1=value * 10.0 ** math.floor(math.log10(constants.k1)))


def ratio_misses(ratios, bound=1.0):
    """Duties whose dynamic ΔVth exceeds the static one at any time, with their largest ratio."""
    return {alpha: max(values) for alpha, values in ratios.items() if max(values) > bound}


def difference_213(vgs, vth, temperature, seconds, alphas, constants, period=1.0):
    """ΔVth at the first duty less that at the second, by equation 2.13."""
    value = kv(vgs, vth, temperature, constants)
    cycles = cycles_at([seconds], period)
    high, low = (float(random_bound(value, alpha, period, temperature, cycles, constants)[0]) for alpha in alphas)
    return high - low
