"""Model start from a preset gain scale"""

import numpy as np
import pytest

from hatlo import model_run

ROOT = model_run.ROOT
NOMINAL = ROOT / "tests" / "cases" / "nominal.params"


@pytest.fixture(scope="module")
def image():
    print("building the model image")
    return model_run.build()


def phase_step(image, folder, tag, **plusargs):
    return model_run.run(NOMINAL, "phase_step", 1, folder / f"{tag}.txt", image=image, n31=1, phase_ps=55.0,
                         cycles=12, dither_fixed=1, **plusargs)


def first_move(trace):
    """Fine code change at the first update that sees a DIV edge."""
    landed = np.nonzero(np.isfinite(trace.phase))[0][0]
    return int(trace.fine[landed + 1]) - int(trace.fine[landed])


def test_scale_multiplies_the_first_correction(image, tmp_path):
    print("checking that a preset scale of 2 doubles the first proportional step")
    unity = phase_step(image, tmp_path, "unity")
    double = phase_step(image, tmp_path, "double", scale=512)
    assert first_move(unity) < 0
    assert first_move(double) == pytest.approx(2 * first_move(unity), abs=1)


@pytest.mark.parametrize("scale", [127, 513])
def test_scale_outside_the_logic_range_fails(image, tmp_path, scale):
    with pytest.raises(model_run.ModelError, match="scale takes 128 to 512"):
        phase_step(image, tmp_path, f"scale_{scale}", scale=scale)
