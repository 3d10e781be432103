"""Sampled loop transfer tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from hatlo import fit, model_bench, model_run, zdomain

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params" / "tt.params"


def simulate(frequency, alpha, rho, gain, latency, cycles=6000):
    """|H| from the loop's own difference equations under a sinusoidal REF phase, in TDC codes.

    The frequency must hold a whole number of REF cycles a period. The last
    half of the run, cut to whole periods, is compared.
    """
    whole = math.floor(latency)
    part = latency - whole
    time = np.arange(cycles) * zdomain.REF_PERIOD
    ref = np.sin(2 * math.pi * frequency * time)
    div = np.zeros(cycles)
    code = np.zeros(cycles)
    integral = 0.0
    for n in range(cycles - 1):
        error = ref[n] - div[n]
        code[n] = integral + alpha * error
        integral += rho * error
        newer = code[n + 1 - whole] if n + 1 - whole >= 0 else 0.0
        older = code[n - whole] if n - whole >= 0 else 0.0
        div[n + 1] = div[n] + gain * ((1 - part) * newer + part * older)
    period = int(round(1 / (frequency * zdomain.REF_PERIOD)))
    keep = slice(cycles - period * (cycles // 2 // period), cycles)
    rotation = np.exp(-2j * math.pi * frequency * time[keep])
    return abs(np.sum(div[keep] * rotation) / np.sum(ref[keep] * rotation))


def test_first_order_loop_known_answer():
    # With rho = 0 and one cycle of latency H = aK w / (1 - (1 - aK) w), which
    # falls 3 dB where cos(wT) = 1 - (aK)^2 / (2 (1 - aK)).
    gain = 0.2
    bandwidth, peaking = zdomain.bandwidth_peaking(gain / 0.03, 0.0, 0.03, 1.0)
    exact = math.acos(1 - gain ** 2 / (2 * (1 - gain))) / (2 * math.pi * zdomain.REF_PERIOD)
    assert bandwidth == pytest.approx(exact, rel=1e-4)
    assert exact == pytest.approx(4.458e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("frequency", [0.5e6, 2.5e6, 6.25e6])
def test_transfer_matches_the_difference_equations(frequency):
    # 1.45 cycles split the phase advance of a cycle between two codes
    calculated = abs(zdomain.transfer(frequency, 2.5, 1 / 32, 0.030, 1.45))
    assert simulate(frequency, 2.5, 1 / 32, 0.030, 1.45) == pytest.approx(calculated, rel=5e-3)


def test_plan_gains_in_gear_1():
    # The sampled loop gives 1.86 MHz and 0.96 dB. The plan's 2.05 MHz and
    # 1.0 dB match a continuous-time loop with a one-cycle hold, which sits
    # 9% higher, so the plan's figures are held within 10%.
    bandwidth, peaking = zdomain.bandwidth_peaking(2.5, 1 / 32, 0.030)
    print(f"gear 1: {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")
    assert bandwidth == pytest.approx(1.861e6, rel=2e-3)
    assert peaking == pytest.approx(0.960, abs=5e-3)
    assert bandwidth == pytest.approx(2.05e6, rel=0.10)
    assert peaking == pytest.approx(1.0, abs=0.1)


def test_doubled_gain_moves_the_bandwidth():
    single, _ = zdomain.bandwidth_peaking(2.5, 1 / 32, 0.030)
    double, _ = zdomain.bandwidth_peaking(2.5, 1 / 32, 0.060)
    assert double / single > 1.6


def test_unstable_loop_fails():
    assert np.all(np.abs(zdomain.poles(2.5, 1 / 32, 0.030)) < 1)
    with pytest.raises(zdomain.LoopError, match="unstable"):
        zdomain.bandwidth_peaking(100, 1 / 32, 0.030)


@pytest.mark.parametrize("arguments", [(2.5, 1 / 32, -0.03, 1.45), (2.5, 1 / 32, 0.03, 0.5),
                                       (math.nan, 1 / 32, 0.03, 1.45), (2.5, "1/32", 0.03, 1.45)])
def test_garbled_loop_fails(arguments):
    with pytest.raises(zdomain.LoopError):
        zdomain.bandwidth_peaking(*arguments)


# Model against the calculation
def model_sweep(tmp_path, fine_gain):
    """Bandwidth, peaking and the true K of the model started from preset codes, so no normalisation scales its gains."""
    frequencies = list(np.geomspace(0.3e6, 10e6, 8))
    gains = []
    gain_true = None
    for frequency in frequencies:
        cycles = math.ceil((1e-6 + max(2, math.ceil(2e-6 * frequency)) / frequency) / zdomain.REF_PERIOD) + 8
        out = tmp_path / f"gain{fine_gain}_{frequency / 1e6:.3f}.txt"
        trace = model_run.run(PARAMS, "modulation", 1, out, n31=1, preset=1, fine_gain=fine_gain,
                              fm_hz=float(frequency), amp_ps=model_bench.MODULATION_PS, cycles=cycles)
        start = float(trace.time[trace.cycle == trace.summary["modulation_cycle"]][0]) + 1e-6
        gains.append(abs(model_bench.transfer_at(trace.time, trace.ref_phase, trace.div_phase, frequency, start)))
        gain_true = trace.summary["k_true"]
        print(f"fine_gain {fine_gain}: {frequency / 1e6:.3f} MHz |H| {gains[-1]:.4f}, K {gain_true:.5f}")
    return model_bench.minus_3db(frequencies, gains), model_bench.peaking_db(frequencies, gains), gain_true


def agree(model, calculated):
    return abs(model[0] / calculated[0] - 1) < 0.2 and abs(model[1] - calculated[1]) < 0.5


def test_model_against_the_calculation_both_ways(tmp_path):
    assert model_run.IMAGE.is_file(), "no model image: run make model-build"
    assert PARAMS.is_file(), f"no {PARAMS}: run make fit CORNER=tt"
    # The code loads on the CKR edge after the one that captured its word
    latency = 1 + fit.read_params(PARAMS)["ckr_delay"] / zdomain.REF_PERIOD
    bandwidth, peaking, gain = model_sweep(tmp_path, 1.0)
    calculated = zdomain.bandwidth_peaking(2.5, 1 / 32, gain, latency)
    print(f"model {bandwidth / 1e6:.3f} MHz {peaking:.2f} dB, calculation {calculated[0] / 1e6:.3f} MHz "
          f"{calculated[1]:.2f} dB at K {gain:.5f} and {latency:.2f} cycles")
    assert agree((bandwidth, peaking), calculated)

    # K doubled in the calculation only
    assert not agree((bandwidth, peaking), zdomain.bandwidth_peaking(2.5, 1 / 32, 2 * gain, latency))

    # K doubled in the model only
    doubled = model_sweep(tmp_path, 2.0)
    assert not agree(doubled[:2], calculated)
