"""Model harness and trace reader tests"""

import math

import numpy as np
import pytest

from hatlo import model_run

ROOT = model_run.ROOT
NOMINAL = ROOT / "tests" / "cases" / "nominal.params"

HEADER = " ".join(model_run.COLUMNS)
ROW_LANDED = "4 4.2e-08 4 10 190 -5 0 0 0 0 0 5.5e-11 5.2e-11 1.07e-10"
ROW_EMPTY = "3 3.4e-08 4 10 190 -20 0 0 0 0 0 nan 0 nan"

SUMMARY = """\
scenario = phase_step
corner = tt
seed = 1
n = 31
cycles = 2
end_state = 5
end_coarse = 10
end_fine = 189
lock_time_s = 3.4e-07
state_path = 4>5
trades = 0
k_true = 3.16e-02
errors = 0
"""


@pytest.fixture(scope="module")
def image():
    print("building the model image")
    return model_run.build()


def write(folder, text):
    path = folder / "trace.txt"
    path.write_text(text)
    return path


def test_trace_reads_columns(tmp_path):
    columns = model_run.read_trace(write(tmp_path, f"{HEADER}\n{ROW_EMPTY}\n{ROW_LANDED}\n"))
    assert list(columns["cycle"]) == [3, 4]
    assert columns["e"][1] == -5
    assert columns["phase"][1] == pytest.approx(55e-12)
    assert math.isnan(columns["phase"][0])
    assert columns["div_phase"][1] == pytest.approx(107e-12)


@pytest.mark.parametrize("text", [
    "",
    f"{ROW_LANDED}\n",
    f"{HEADER}\n",
    f"{HEADER}\n{ROW_LANDED} 7\n",
    f"{HEADER}\n{ROW_LANDED.replace('-5', 'x')}\n",
    f"{HEADER}\n{ROW_LANDED.replace('4.2e-08', 'nan')}\n",
    f"{HEADER}\n{ROW_LANDED.replace(' 190 ', ' 19.5 ')}\n",
    f"{HEADER}\n{ROW_LANDED}\n{ROW_EMPTY}\n",
])
def test_garbled_trace_raises(tmp_path, text):
    with pytest.raises(model_run.ModelError):
        model_run.read_trace(write(tmp_path, text))


def test_missing_trace_raises(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.read_trace(tmp_path / "none.txt")


def test_summary_reads_values():
    summary = model_run.parse_summary("log line\n" + SUMMARY)
    assert summary["n"] == 31
    assert summary["k_true"] == pytest.approx(0.0316)
    assert summary["state_path"] == "4>5"


@pytest.mark.parametrize("name", ["errors", "end_state", "k_true", "cycles"])
def test_missing_summary_line_raises(name):
    text = "\n".join(line for line in SUMMARY.splitlines() if not line.startswith(name + " "))
    with pytest.raises(model_run.ModelError):
        model_run.parse_summary(text)


@pytest.mark.parametrize("text", [SUMMARY.replace("errors = 0", "errors = 2"), SUMMARY + "n = 30\n"])
def test_bad_summary_raises(text):
    with pytest.raises(model_run.ModelError):
        model_run.parse_summary(text)


def test_missing_image_raises(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(NOMINAL, "cold_start", 1, tmp_path / "t.txt", image=tmp_path / "none")


def test_missing_params_raise(image, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(tmp_path / "none.params", "cold_start", 1, tmp_path / "t.txt", image=image)


@pytest.mark.parametrize("line", ["dco_gain 3", "tdc_step eleven", "tdc_step 11.5e-12 12e-12",
                                  "dco_f_40 3.8e9 3.7e9"])
def test_bad_params_raise(image, tmp_path, line):
    params = tmp_path / "bad.params"
    params.write_text(NOMINAL.read_text() + line + "\n")
    with pytest.raises(model_run.ModelError):
        model_run.run(params, "phase_step", 1, tmp_path / "t.txt", image=image, cycles=5)


def test_missing_param_raises(image, tmp_path):
    params = tmp_path / "short.params"
    params.write_text("".join(line for line in NOMINAL.read_text().splitlines(True)
                              if not line.startswith("div_delay")))
    with pytest.raises(model_run.ModelError):
        model_run.run(params, "phase_step", 1, tmp_path / "t.txt", image=image, cycles=5)


def without_tempco(tmp_path):
    params = tmp_path / "no_tempco.params"
    params.write_text("".join(line for line in NOMINAL.read_text().splitlines(True)
                              if not line.startswith("dco_tempco")))
    return params


def test_params_without_tempco_run_at_their_temperature(image, tmp_path):
    trace = model_run.run(without_tempco(tmp_path), "phase_step", 1, tmp_path / "t.txt", image=image, cycles=5)
    assert np.any(np.isfinite(trace.phase))


@pytest.mark.parametrize("arguments", [{"temp_c": 125.0}, {"ramp_to_c": 125.0, "ramp_us": 1.0}])
def test_params_without_tempco_refuse_another_temperature(image, tmp_path, arguments):
    with pytest.raises(model_run.ModelError):
        model_run.run(without_tempco(tmp_path), "phase_step", 1, tmp_path / "t.txt", image=image, cycles=5,
                      **arguments)


@pytest.mark.parametrize("arguments", [{"scenario": "no_such_case"}, {"phase_pss": 55}])
def test_unknown_name_raises(image, tmp_path, arguments):
    scenario = arguments.pop("scenario", "phase_step")
    with pytest.raises(model_run.ModelError):
        model_run.run(NOMINAL, scenario, 1, tmp_path / "t.txt", image=image, **arguments)


def first_landing(trace):
    landed = np.flatnonzero(np.isfinite(trace.phase))
    assert landed.size > 0, "no DIV edge reached the TDC"
    return landed[0]


@pytest.mark.parametrize("phase_ps, word_error", [(55.0, -5), (-30.0, 3)])
def test_phase_step_lands_where_asked(image, tmp_path, phase_ps, word_error):
    print(f"phase step of {phase_ps} ps at tt")
    trace = model_run.run(NOMINAL, "phase_step", 1, tmp_path / "t.txt", image=image,
                          phase_ps=phase_ps, cycles=40, dither_fixed=1)
    first = first_landing(trace)
    assert trace.phase[first] == pytest.approx(phase_ps * 1e-12, abs=0.01e-12)
    assert trace.e[first] == word_error

    # The loop pulls the phase back toward the middle code
    assert abs(trace.phase[-1]) < abs(phase_ps) * 1e-12 / 2


def nominal_frequency(coarse, fine):
    """DCO frequency of the nominal set: 1/f^2 linear in the fine code between its ends."""
    for line in NOMINAL.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == f"dco_f_{coarse}":
            low, high = (1.0 / float(word) ** 2 for word in words[1:3])
            return 1.0 / math.sqrt(low + (high - low) * fine / 255)
    raise AssertionError(f"the nominal set has no band {coarse}")


@pytest.mark.parametrize("n31", [0, 1])
def test_divider_period_holds_n_dco_periods(image, tmp_path, n31):
    trace = model_run.run(NOMINAL, "phase_step", 3, tmp_path / "t.txt", image=image,
                          n31=n31, phase_ps=20.0, cycles=60)
    ratio = 30 + n31
    assert trace.summary["n"] == ratio

    # Take DIV periods run on one code pair, loaded at the two CKR edges before
    same = (trace.coarse[1:] == trace.coarse[:-1]) & (trace.fine[1:] == trace.fine[:-1])
    landed = np.isfinite(trace.phase)
    steady = np.flatnonzero(same[:-1] & landed[1:-1] & landed[2:]) + 2
    assert steady.size >= 10, "the codes never held still"
    drift = trace.phase[steady] - trace.phase[steady - 1]
    expected = [ratio / nominal_frequency(trace.coarse[k - 1], trace.fine[k - 1]) - 8e-9 for k in steady]
    assert np.allclose(drift, expected, atol=0.02e-12)


def test_dco_follows_the_table(image, tmp_path):
    trace = model_run.run(NOMINAL, "phase_step", 1, tmp_path / "t.txt", image=image,
                          coarse=10, fine=0, cycles=2)
    assert trace.summary["preset_coarse"] == 10
    assert trace.fine[0] == 0
    assert trace.summary["dco_hz"] == pytest.approx(3.908981e9, rel=1e-6)


def test_fine_bit_weights_move_the_dco(image, tmp_path):
    # Bit 6 sized as bit 5, so fine = 64 sits 32 of 223 steps into the band
    params = tmp_path / "weights.params"
    params.write_text(NOMINAL.read_text() + "dco_fine_weights 1 2 4 8 16 32 32 128\n")
    trace = model_run.run(params, "phase_step", 1, tmp_path / "t.txt", image=image, coarse=10, fine=64, cycles=2)
    low, high = 1.0 / 3.908981e9 ** 2, 1.0 / 3.863679e9 ** 2
    assert trace.summary["dco_hz"] == pytest.approx(1.0 / math.sqrt(low + (high - low) * 32 / 223), rel=1e-6)
    assert trace.summary["dco_hz"] != pytest.approx(nominal_frequency(10, 64), rel=1e-4)


def test_fine_bit_weights_in_other_units_raise(image, tmp_path):
    params = tmp_path / "farads.params"
    params.write_text(NOMINAL.read_text() + "dco_fine_weights 1e-16 2e-16 4e-16 8e-16 16e-16 32e-16 64e-16 128e-16\n")
    with pytest.raises(model_run.ModelError):
        model_run.run(params, "phase_step", 1, tmp_path / "t.txt", image=image, cycles=2)
