"""Model TDC with the fitted dither delays"""

import numpy as np
import pytest

from hatlo import model_run

ROOT = model_run.ROOT
NOMINAL = ROOT / "tests" / "cases" / "nominal.params"
STEP = 11.5e-12


@pytest.fixture(scope="module")
def image():
    print("building the model image")
    return model_run.build()


def with_delays(folder, delays, name="dither.params"):
    path = folder / name
    path.write_text(NOMINAL.read_text() + "dither_delays " + " ".join(f"{delay:.4e}" for delay in delays) + "\n")
    return path


def phase_step(image, folder, params, tag, **plusargs):
    return model_run.run(params, "phase_step", 1, folder / f"{tag}.txt", image=image, n31=1, phase_ps=55.0,
                         cycles=24, **plusargs)


def first_word(trace):
    return int(trace.e[np.nonzero(np.isfinite(trace.phase))[0][0]])


def test_zero_delays_give_the_undithered_run(image, tmp_path):
    print("checking that eight zero delays run the same words as +dither_fixed=1")
    dithered = phase_step(image, tmp_path, with_delays(tmp_path, [0.0] * 8), "zero")
    fixed = phase_step(image, tmp_path, NOMINAL, "fixed", dither_fixed=1)
    assert np.array_equal(dithered.e, fixed.e) and np.array_equal(dithered.fine, fixed.fine)


def test_a_step_late_ref_reads_one_code_earlier(image, tmp_path):
    print("checking the sign: REF a TDC step later at every code raises the first word by one code")
    fixed = phase_step(image, tmp_path, NOMINAL, "fixed", dither_fixed=1)
    late = phase_step(image, tmp_path, with_delays(tmp_path, [STEP] * 8), "late")
    early = phase_step(image, tmp_path, with_delays(tmp_path, [-STEP] * 8, "early.params"), "early")
    assert first_word(fixed) == -5
    assert first_word(late) == first_word(fixed) + 1
    assert first_word(early) == first_word(fixed) - 1


def test_fitted_delays_move_the_words(image, tmp_path):
    delays = [(code - 3.5) / 8 * 2 * STEP for code in range(8)]
    dithered = phase_step(image, tmp_path, with_delays(tmp_path, delays), "spread")
    fixed = phase_step(image, tmp_path, NOMINAL, "fixed", dither_fixed=1)
    assert not np.array_equal(dithered.e, fixed.e)


def test_a_file_without_delays_logs_the_stand_in(image, tmp_path):
    phase_step(image, tmp_path, NOMINAL, "stand_in")
    assert "gives no dither_delays" in (tmp_path / "stand_in.log").read_text()
    phase_step(image, tmp_path, with_delays(tmp_path, [0.0] * 8), "fitted")
    assert "gives no dither_delays" not in (tmp_path / "fitted.log").read_text()


@pytest.mark.parametrize("line, message", [("dither_delays 0 0 0", "takes 8 values"),
                                           ("dither_delays 0 0 0 0 0 0 0 1e-10", "beyond 50 ps"),
                                           ("dither_delays 0 0 0 0 0 0 0 late", "not a number")])
def test_bad_dither_delays_fail(image, tmp_path, line, message):
    path = tmp_path / "bad.params"
    path.write_text(NOMINAL.read_text() + line + "\n")
    with pytest.raises(model_run.ModelError, match=message):
        phase_step(image, tmp_path, path, "bad")
