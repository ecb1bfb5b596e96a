# ==============================================================================
# test_data.py  Tests of the wrdata and echo file readers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from cuetau.data import DataError, parse_number, read_parameters, read_waveform

CASES     = Path(__file__).parent / "cases"
REFERENCE = CASES / "ngspice"
GARBLED   = CASES / "garbled"

FUNCTION_KEYS = ("t_step", "x_step", "nphit", "c", "i_tune")


# ------------------------------------------------------------------------------
# Files written by ngspice 45
# ------------------------------------------------------------------------------

def test_transient_file():
    wave = read_waveform(REFERENCE / "function.dat")
    y = wave.real("y")
    assert wave.scale_name == "time"
    assert list(wave.vectors) == ["y"]
    assert len(wave.scale) == len(y) == 225
    assert wave.scale[-1] == pytest.approx(20e-6)
    assert y[-1] == pytest.approx(0.5e-6, rel=1e-4)


def test_complex_file_pairs_columns():
    wave = read_waveform(REFERENCE / "stability_reg1.dat")
    gain = wave.single_complex()
    frequency = wave.scale
    expected = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e6))
    assert wave.scale_name == "frequency"
    assert gain[0] == pytest.approx(990.098020 - 99.0198020j)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_echo_parameters():
    values = read_parameters(REFERENCE / "function.par", FUNCTION_KEYS)
    assert values == pytest.approx({"t_step": 2e-6, "x_step": 0.5e-6, "nphit": 0.0352,
                                    "c": 5e-12, "i_tune": 1.1e-7})


def test_unknown_keys_ignored():
    values = read_parameters(REFERENCE / "function.par", ("c",))
    assert values == {"c": 5e-12}


# ------------------------------------------------------------------------------
# Number formats
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1E-06", 1e-6), ("-2.5e-07", -2.5e-7), ("+3", 3.0), (".5", 0.5),
    ("5.", 5.0), ("0x1p-3", 0.125),
])
def test_c_formats(text, value):
    assert parse_number(text, "test") == value


@pytest.mark.parametrize("text", ["nan", "-inf", "1e999", "1_0", "1.0V", "", "0x"])
def test_rejected_numbers(text):
    with pytest.raises(DataError):
        parse_number(text, "test")


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "empty.dat", "header_only.dat", "no_header.dat", "short_row.dat", "nan_value.dat",
    "text_value.dat", "blank_row.dat", "repeated_scale.dat",
])
def test_garbled_waveform(name):
    with pytest.raises(DataError):
        read_waveform(GARBLED / name)


@pytest.mark.parametrize("name", [
    "empty.par", "short_row.par", "long_row.par", "nan_value.par", "expression.par",
    "underscore.par", "repeated_key.par", "vector_echo.par",
])
def test_garbled_parameters(name):
    with pytest.raises(DataError):
        read_parameters(GARBLED / name, ("c",))


def test_missing_key():
    with pytest.raises(DataError, match="band"):
        read_parameters(REFERENCE / "function.par", ("c", "band"))


def test_missing_file():
    with pytest.raises(OSError):
        read_waveform(CASES / "absent" / "function.dat")


def test_missing_column():
    wave = read_waveform(REFERENCE / "function.dat")
    with pytest.raises(DataError, match="ovf_pos"):
        wave.real("ovf_pos")


def test_complex_is_not_real():
    wave = read_waveform(REFERENCE / "stability_cmfb.dat")
    with pytest.raises(DataError):
        wave.real("t")


def test_real_is_not_complex():
    wave = read_waveform(REFERENCE / "function.dat")
    with pytest.raises(DataError):
        wave.single_complex()
