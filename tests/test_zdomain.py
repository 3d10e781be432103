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

        # Run the cycle from edge n to n + 1 on the two codes that hold during it
        newer = code[n - whole] if n - whole >= 0 else 0.0
        older = code[n - whole - 1] if n - whole - 1 >= 0 else 0.0
        div[n + 1] = div[n] + gain * ((1 - part) * newer + part * older)
    period = int(round(1 / (frequency * zdomain.REF_PERIOD)))
    keep = slice(cycles - period * (cycles // 2 // period), cycles)
    rotation = np.exp(-2j * math.pi * frequency * time[keep])
    return abs(np.sum(div[keep] * rotation) / np.sum(ref[keep] * rotation))


def test_first_order_loop_known_answer():
    # With rho = 0, aK = 1/4 and one cycle of latency the code of edge n
    # moves the cycle that ends at edge n + 2, so H = aK w^2 / (1 - w + aK w^2)
    # with a double pole at z = 1/2. |H| = 1/4 / (5/4 - cos(wT)) falls 3 dB
    # where cos(wT) = 5/4 - sqrt(2)/4. A code that moved the cycle ending at
    # edge n + 1 would give 5.8 MHz, and one that moved n + 3 would peak.
    bandwidth, peaking = zdomain.bandwidth_peaking(0.25 / 0.03, 0.0, 0.03, 1.0)
    exact = math.acos(1.25 - math.sqrt(2) / 4) / (2 * math.pi * zdomain.REF_PERIOD)
    print(f"first order: {bandwidth / 1e6:.4f} MHz against {exact / 1e6:.4f} MHz, {peaking:.2e} dB")
    assert bandwidth == pytest.approx(exact, rel=1e-4)
    assert exact == pytest.approx(9.134e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-6)
    assert np.sort_complex(zdomain.poles(0.25 / 0.03, 0.0, 0.03, 1.0)) == pytest.approx([0.5, 0.5], abs=1e-6)


@pytest.mark.parametrize("frequency", [0.5e6, 2.5e6, 6.25e6])
def test_transfer_matches_the_difference_equations(frequency):
    # 1.45 cycles split the phase advance of a cycle between two codes
    calculated = abs(zdomain.transfer(frequency, 2.5, 1 / 32, 0.030, 1.45))
    assert simulate(frequency, 2.5, 1 / 32, 0.030, 1.45) == pytest.approx(calculated, rel=5e-3)


def test_gear_gains():
    # At K = 0.030 and 1.45 cycles gear 1 is meant to give 2.05 MHz and
    # 1.0 dB, and gear 0 5.2 MHz and 1.1 dB
    bandwidth, peaking = zdomain.bandwidth_peaking(2.5, 1 / 32, 0.030)
    print(f"gear 1: {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")
    assert bandwidth == pytest.approx(2.038e6, rel=2e-3)
    assert peaking == pytest.approx(1.011, abs=5e-3)
    assert bandwidth == pytest.approx(2.05e6, rel=0.02)
    assert peaking == pytest.approx(1.0, abs=0.05)

    bandwidth, peaking = zdomain.bandwidth_peaking(5.0, 1 / 8, 0.030)
    print(f"gear 0: {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")
    assert bandwidth == pytest.approx(5.2e6, rel=0.05)
    assert peaking == pytest.approx(1.1, abs=0.1)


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


# A cycle of latency moves the bandwidth by 12%, so the bound on it is 7%
def agree(model, calculated):
    return abs(model[0] / calculated[0] - 1) < 0.07 and abs(model[1] - calculated[1]) < 0.5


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

    # A cycle more latency in the calculation only
    assert not agree((bandwidth, peaking), zdomain.bandwidth_peaking(2.5, 1 / 32, gain, latency + 1))

    # K doubled in the model only
    doubled = model_sweep(tmp_path, 2.0)
    assert not agree(doubled[:2], calculated)
