import numpy as np
import pytest

from benches import tran
from pipsa.sndr import MeasurementError

STEP = 5e-9


def values(count=40):
    grid = np.arange(count)
    return {"noisep": 1e-4 * grid, "noisen": -2e-4 * grid, "noiseref": 1e-9 * grid}


def test_model_noise_takes_the_input_sources_against_the_input_and_the_reference_with_it():
    instants = STEP * np.array([3.0, 4.5, 10.0])
    v_noise, n_dac = tran.model_noise(values(), STEP, instants, 10e-6)
    # INP's source subtracts from the input and INN's adds: -(1e-4 + 2e-4) per step
    assert np.allclose(v_noise, -3e-4 * instants / STEP)
    # IREF's current over the period that ends at each instant, relative to 10 uA
    assert np.allclose(n_dac, 1e-9 * (instants / STEP - 0.5) / 10e-6)


@pytest.mark.parametrize("instants", [STEP * np.array([0.5, 2.0]), STEP * np.array([3.0, 45.0])])
def test_model_noise_refuses_instants_outside_the_record(instants):
    with pytest.raises(MeasurementError):
        tran.model_noise(values(), STEP, instants, 10e-6)
