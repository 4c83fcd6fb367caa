# Reaction-diffusion model and its integrator

import math
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from ivshift import ageing, rd
from listed import listed_misses

YEAR = 3.156e7
DAY = 86400.0
CONSTANTS = rd.load_constants()
# the PMOS of sg13g2_inv_1 at 1.20 V and 125 C, as PSP reports it with its input low
VGS, VTH = 1.2, 0.3698039


def test_static_slope_is_one_sixth():
    print("design review L2: static stress through the integrator, log-log slope from 1e7 to 3e8 s")
    kv = rd.kv(VGS, VTH, 125.0, CONSTANTS)
    early, late = rd.shift(kv, 1.0, 1.0, 125.0, [1e7, 3e8], CONSTANTS)
    slope = math.log(late / early) / math.log(3e8 / 1e7)
    print(f"slope {slope:.5f}")
    assert abs(slope - 1 / 6) <= 0.02 / 6


def test_static_stress_is_one_phase_at_every_period():
    print("static stress does not depend on the period: one unbroken phase")
    kv = rd.kv(VGS, VTH, 125.0, CONSTANTS)
    values = [rd.shift(kv, 1.0, period, 125.0, [1e5], CONSTANTS)[0] for period in (0.01, 1.0, 100.0)]
    print("ΔVth at 1e5 s", values)
    assert values[0] == values[1] == values[2]


def test_never_stressed_does_not_age():
    assert rd.shift(1e-9, 0.0, 1.0, 125.0, [YEAR, 10 * YEAR], CONSTANTS).tolist() == [0.0, 0.0]


@pytest.mark.parametrize("alpha", [-1e-9, 1.000000001])
def test_duty_outside_zero_to_one_fails(alpha):
    with pytest.raises(rd.RDError):
        rd.shift(1e-9, alpha, 1.0, 125.0, [DAY], CONSTANTS)


@pytest.mark.parametrize("first,second", [(25.0, 125.0), (125.0, 25.0)])
def test_rises_with_temperature(first, second):
    print(f"static and periodic ΔVth at {first} C, then at {second} C")
    values = {}
    for temperature in (first, second):
        kv = rd.kv(VGS, VTH, temperature, CONSTANTS)
        values[temperature] = (rd.shift(kv, 1.0, 1.0, temperature, [DAY], CONSTANTS)[0],
                               rd.shift(kv, 0.5, 1.0, temperature, [DAY], CONSTANTS)[0])
    print(values)
    assert values[125.0][0] > values[25.0][0]
    assert values[125.0][1] > values[25.0][1]


@pytest.mark.parametrize("first,second", [(1.1, 1.2), (1.2, 1.1)])
def test_rises_with_gate_voltage(first, second):
    print(f"static ΔVth at |Vgs| {first} V, then at {second} V, equal Vth")
    values = {vgs: rd.shift(rd.kv(vgs, VTH, 125.0, CONSTANTS), 1.0, 1.0, 125.0, [YEAR], CONSTANTS)[0]
              for vgs in (first, second)}
    print(values)
    assert values[1.2] > values[1.1]


def test_unstressed_operating_point_fails():
    with pytest.raises(rd.RDError):
        rd.kv(0.3698039, VTH, 125.0, CONSTANTS)


def test_hand_calculation_125c_one_year():
    """Static stress at 125 C for one year, |Vgs| 1.2 V, Vth 0.3698039 V, K1 = 2.6e25.

    eps_ox      = 8.8541878128e-12 * 3.9                    = 3.453133e-11 F/m
    Cox         = eps_ox / 1.4e-9                           = 2.466524e-2 F/m^2
    q tox/eps_ox= 1.602176634e-19 * 1.4e-9 / 3.453133e-11   = 6.495687e-18, cubed 2.740787e-52
    Ea / kT     = 0.49 / (8.617333262e-5 * 398.15)          = 14.281587
    C           = exp(-14.281587) / 1e10                    = 6.274593e-17 m^2/s, root 7.921233e-9
    Eox         = (1.2 - 0.3698039) / 1.4e-9                = 5.929972e8 V/m
    exp(2 Eox / E01) = exp(2 * 5.929972e8 / 3.35e8)         = 34.476636
    Kv          = 2.740787e-52 * (2.6e25)^2 * 2.466524e-2 * 0.8301961 * 7.921233e-9 * 34.476636
                = 1.036109e-9
    u           = Kv * sqrt(3.156e7)                        = 5.820685e-6
    ΔVth        = u^(1/3)                                   = 0.0179884 V
    """
    print("ΔVth of one PMOS against the hand calculation in this test's docstring")
    kv = rd.kv(VGS, VTH, 125.0, CONSTANTS)
    value = rd.shift(kv, 1.0, 1.0, 125.0, [YEAR], CONSTANTS)[0]
    print(f"Kv {kv:.6e}, ΔVth {value:.7f} V against 0.0179884 V")
    assert kv == pytest.approx(1.036109e-9, rel=1e-5), "test:rd:hand_125C Kv"
    assert value == pytest.approx(0.0179884, rel=1e-5), "test:rd:hand_125C ΔVth"


def test_integrator_against_equations_by_hand():
    print("three cycles of equation 2.7 and 2.8 applied by hand, α 0.5, 1 s, 125 C")
    alpha, period, temperature = 0.5, 1.0, 125.0
    kv = rd.kv(VGS, VTH, temperature, CONSTANTS)
    c = math.exp(-0.49 / (8.617333262e-5 * (temperature + 273.15))) / 1e10
    shift, by_hand = 0.0, []
    for cycle in (1, 2, 3):
        shift = (kv * math.sqrt(alpha * period) + shift ** 3) ** (1 / 3)
        shift *= 1 - (2 * 0.9e-9 * 2.15e-9 + math.sqrt(0.5e-4 * c * (1 - alpha) * period)) / (
            2 * 1.4e-9 + math.sqrt(c * cycle * period))
        by_hand.append(shift)
    integrated = rd.shift(kv, alpha, period, temperature, [1.0, 2.0, 3.0], CONSTANTS).tolist()
    print("by hand", by_hand, "integrated", integrated)
    assert integrated == pytest.approx(by_hand, rel=1e-12)

    # the equations as the model writes them
    stressed = rd.stress_phase(by_hand[0], kv, alpha * period, CONSTANTS)
    recovered = rd.recovery_phase(stressed, (1 - alpha) * period, 2 * period, temperature, CONSTANTS)
    assert recovered == pytest.approx(by_hand[1], rel=1e-12)


def test_integrator_against_a_plain_loop_across_chunks():
    print("chunked integration against a cycle loop, with chunks and pieces far shorter than the run")
    for constants in (CONSTANTS, replace(CONSTANTS, xi2=0.5)):
        factors = rd.recovery_factor(np.arange(1, 3001), 0.3, 1.0, 85.0, constants) ** 3
        w, loop = 0.0, []
        for factor in factors:
            w = factor * (w + 1)
            loop.append(w)
        cycles = (1, 999, 1000, 1001, 3000)
        integrated = rd.integrate(0.3, 85.0, 1.0, cycles, constants, chunk=1000)
        assert integrated.tolist() == pytest.approx([loop[c - 1] for c in cycles], rel=1e-12)


def test_long_term_bound_holds():
    print("full integration at or below the periodic bound of equation 2.12, one year")
    kv = rd.kv(VGS, VTH, 125.0, CONSTANTS)
    for alpha in (0.1, 0.5, 0.9):
        full = rd.shift(kv, alpha, 1.0, 125.0, [YEAR], CONSTANTS)[0]
        bound = rd.periodic_bound(kv, alpha, 1.0, 125.0, [int(YEAR)], CONSTANTS)[0]
        print(f"α {alpha}: full {full:.5g} V, equation 2.12 {bound:.5g} V")
        assert full <= bound


def test_bounds_by_hand():
    print("equations 2.11 to 2.13 written out by hand at cycle 1000, α 0.25, 1 s, 125 C")
    alpha, cycle, kv = 0.25, 1000, 1e-9
    c = math.exp(-0.49 / (8.617333262e-5 * 398.15)) / 1e10
    beta = 1 - (2 * 0.9e-9 * 2.15e-9 + math.sqrt(0.5e-4 * c * (1 - alpha))) / (2 * 1.4e-9 + math.sqrt(c * cycle))
    periodic = (kv * math.sqrt(alpha) / (1 - beta ** 3)) ** (1 / 3)
    random = (kv * math.sqrt(alpha / alpha) / (1 - beta ** 3)) ** (1 / 3)
    assert rd.recovery_factor([cycle], alpha, 1.0, 125.0, CONSTANTS)[0] == pytest.approx(beta, rel=1e-12)
    assert rd.periodic_bound(kv, alpha, 1.0, 125.0, [cycle], CONSTANTS)[0] == pytest.approx(periodic, rel=1e-12)
    assert rd.random_bound(kv, alpha, 1.0, 125.0, [cycle], CONSTANTS)[0] == pytest.approx(random, rel=1e-12)


def test_random_bound_undefined_at_static_stress():
    with pytest.raises(rd.RDError):
        rd.random_bound(1e-9, 1.0, 1.0, 125.0, [100], CONSTANTS)


def test_recovery_factor_outside_zero_to_one_fails():
    print("a constant set whose recovery factor leaves 0 to 1 stops")
    with pytest.raises(rd.RDError):
        rd.shift(1e-9, 0.5, 1.0, 125.0, [DAY], replace(CONSTANTS, xi2=1e6))


def test_dynamic_at_or_below_static():
    print("design review O3: dynamic over static ΔVth at equal time, α 0.1 to 0.9, 125 C, 1 s")
    times = [DAY, 30 * DAY, YEAR]
    alphas = [round(0.1 * k, 1) for k in range(1, 10)]
    ratios = rd.ratios(alphas, 125.0, 1.0, times, CONSTANTS)
    misses = {f"test:rd:ratio:{alpha:g}": worst for alpha, worst in rd.ratio_misses(ratios).items()}
    listed = listed_misses("test:rd:ratio:")
    for key, worst in misses.items():
        print(f"miss {key}: {worst:.3f}{' (listed in signoff/pending)' if key in listed else ''}")
    assert not set(misses) - set(listed), "misses not listed in signoff/pending"
    assert not set(listed) - set(misses), "rows in signoff/pending that no longer miss"


@pytest.mark.parametrize("values,missed", [
    ({0.5: [1.0, 0.9]}, []),
    ({0.5: [1.0000001, 0.9]}, [0.5]),
    ({0.5: [0.9, 1.0000001]}, [0.5]),
    ({0.1: [0.8], 0.9: [1.2]}, [0.9]),
    ({0.1: [1.2], 0.9: [0.8]}, [0.1]),
])
def test_ratio_misses_just_past_the_bound(values, missed):
    assert sorted(rd.ratio_misses(values)) == missed


def test_period_changes_the_shift():
    print("ΔVth at stress periods of 0.01, 1 and 100 s, α 0.5, 125 C, after one day")
    kv = rd.kv(VGS, VTH, 125.0, CONSTANTS)
    values = {period: rd.shift(kv, 0.5, period, 125.0, [DAY], CONSTANTS)[0] for period in (0.01, 1.0, 100.0)}
    for period, value in values.items():
        print(f"period {period:g} s: {value * 1000:.3f} mV")
    assert len(set(values.values())) == 3


@pytest.mark.parametrize("mantissa,fails", [(0.999, True), (1.0, False), (9.99, False), (9.991, True)])
def test_k1_mantissa_range(mantissa, fails):
    if fails:
        with pytest.raises(rd.RDError):
            rd.load_constants(k1_mantissa=mantissa)
    else:
        assert rd.load_constants(k1_mantissa=mantissa).k1 == pytest.approx(mantissa * 1e25)


def test_shift_scales_as_k1_to_two_thirds():
    low, high = (rd.load_constants(k1_mantissa=m) for m in (1.0, 9.99))
    values = [rd.shift(rd.kv(VGS, VTH, 125.0, c), 0.5, 1.0, 125.0, [DAY], c)[0] for c in (low, high)]
    assert values[1] / values[0] == pytest.approx(9.99 ** (2 / 3), rel=1e-9)


def test_missing_constants_file_fails(tmp_path):
    with pytest.raises(rd.RDError):
        rd.load_constants(tmp_path / "none.toml")


def test_garbled_constants_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[activation_energy\nvalue = 0.49\n")
    with pytest.raises(rd.RDError):
        rd.load_constants(path)


def test_constants_file_without_a_value_fails(tmp_path):
    text = rd.CONSTANTS.read_text().replace("value = 0.49\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(rd.RDError):
        rd.load_constants(path)


def test_k1_plausible_range_from_the_threshold_spread(tmp_path):
    print("K1 calibrated to 6.7 mV between duties 0.5 and 0.1 at 10 years, 1.2 V, 75 C, over the lost threshold's spread")
    k1 = tomllib.loads(rd.CONSTANTS.read_text())["k1"]
    probe = ageing.probe_threshold(tmp_path, 1.2, 75.0)
    spread = k1["calibration_threshold_spread"]
    ends = []
    for threshold in (probe["vth"] - spread, probe["vth"], probe["vth"] + spread):
        reached = rd.difference_213(probe["vgs"], threshold, 75.0, 10 * YEAR, (0.5, 0.1), CONSTANTS)
        ends.append(rd.mantissa_for(0.0067, reached, CONSTANTS))
        print(f"threshold {threshold:.4f} V: {reached * 1000:.3f} mV at the working mantissa, calibrated {ends[-1]:.3f}")
    low, high = rd.plausible_range()
    assert round(ends[1], 1) == k1["working_mantissa"]
    assert math.floor(ends[0] * 10) / 10 == low
    assert math.ceil(ends[2] * 10) / 10 == high


@pytest.mark.parametrize("line,message", [
    ("", "plausible_range of two mantissas"),
    ("plausible_range = [2.7, 3.5]", "must hold the working mantissa"),
    ("plausible_range = [2.0, 10.5]", "must hold the working mantissa"),
    ("plausible_range = [2.0]", "plausible_range of two mantissas"),
])
def test_garbled_plausible_range_fails(tmp_path, line, message):
    text = rd.CONSTANTS.read_text().replace("plausible_range = [2.0, 3.5]", line)
    path = tmp_path / "constants.toml"
    path.write_text(text)
    with pytest.raises(rd.RDError, match=message):
        rd.plausible_range(path)
