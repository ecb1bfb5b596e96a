# ==============================================================================
# test_records.py  Tests of the calibration records
# ==============================================================================

import math
from pathlib import Path

import pytest

from cuetau import records

CASES = Path(__file__).resolve().parent / "cases" / "records"


def test_sample_figures_read():
    figures, reason = records.sample_figures(CASES / "figures.log")
    assert figures == {"ugf_khz": 100.426, "word": 654.0, "ugf_self_khz": 100.777}
    assert reason == ""


def test_sample_figures_keep_the_reason_of_a_failed_run():
    figures, reason = records.sample_figures(CASES / "failed.log")
    assert figures == {}
    assert reason.startswith("above 2.5e-08 already")


def test_sample_figures_without_frequency_or_reason():
    figures, reason = records.sample_figures(CASES / "no_reason.log")
    assert figures == {}
    assert reason == "no figure and no reason in the log"


def test_model_frequency_known():
    settings = {"k_tau": 2e-13, "i_lsb": 200e-9 / 1024, "i_zero": 5e-9,
                **{f"bit_error{k}": 0.0 for k in range(10)}, "bit_error9": 0.01}
    current = 5e-9 + 512 * 200e-9 / 1024 * 1.01 + 2 * 200e-9 / 1024
    expected = current / 2e-13 / (2 * math.pi) * 1e-3
    assert records.model_ugf_khz(settings, 514) == pytest.approx(expected)
    assert records.model_ugf_khz(settings, 2) < records.model_ugf_khz(settings, 514)


def test_missing_settings_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.corner_settings(tmp_path, "tt")
