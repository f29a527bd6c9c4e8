import numpy as np
import pytest

from boaquell import model


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


FREQ = np.logspace(1, 7, 61)


def test_one_pole_fit_finds_gain_and_pole():
    gain, pole = model.one_pole_fit(FREQ, one_pole(FREQ, 185.0, 2.8e3), 20e3)
    assert gain == pytest.approx(185.0, rel=0.01)
    assert pole == pytest.approx(2.8e3, rel=0.01)


def test_one_pole_fit_tells_a_pole_twice_as_high():
    gain, pole = model.one_pole_fit(FREQ, one_pole(FREQ, 185.0, 5.6e3), 20e3)
    assert pole == pytest.approx(5.6e3, rel=0.01)
    assert abs(pole - 2.8e3) > 0.5 * 2.8e3


def test_one_pole_fit_refuses_two_poles_in_its_band():
    response = one_pole(FREQ, 100.0, 1e3) / (1 + 1j * FREQ / 5e3)
    with pytest.raises(model.ModelError):
        model.one_pole_fit(FREQ, response, 20e3)


def test_one_pole_fit_refuses_a_rising_response():
    with pytest.raises(model.ModelError):
        model.one_pole_fit(FREQ, -one_pole(FREQ, 185.0, 2.8e3), 20e3)


def test_one_pole_fit_refuses_nan():
    response = one_pole(FREQ, 185.0, 2.8e3)
    response[3] = np.nan
    with pytest.raises(model.ModelError):
        model.one_pole_fit(FREQ, response, 20e3)


def test_high_pass_through_one_point():
    omega = 2 * np.pi * 1e6
    corner = 1.4e6
    admittance = 17e-6 * 1j * omega / (1j * omega + 2 * np.pi * corner)
    gain, found = model.high_pass_at(admittance, 1e6)
    assert gain == pytest.approx(17e-6, rel=1e-6)
    assert found == pytest.approx(corner, rel=1e-6)


def test_high_pass_refuses_a_lagging_point():
    with pytest.raises(model.ModelError):
        model.high_pass_at(1e-5 * np.exp(-0.3j), 1e6)


def test_garbled_value_fails():
    with pytest.raises(model.ModelError):
        model.parse_values("inn = 0.6009\nvb_op = 0.9o3\n")


def test_values_are_read():
    assert model.parse_values("noise\ninn = 0.6009\nvb_op = 9.03E-01\n") == {"inn": 0.6009, "vb_op": 0.903}


def test_missing_block_result_fails(tmp_path):
    deck = "* no result\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"inn = 0.6\"\n.endc\n.end\n"
    with pytest.raises(model.ModelError, match="vb_op"):
        model.run_ngspice(tmp_path, "short", deck, ("inn", "vb_op"))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(model.raw.RawError):
        model.open_loop_responses(tmp_path, "fast")


def test_every_model_parameter_is_asked_for(tmp_path):
    names = model.va_parameters()
    parameters = {name: 1.0 for name in names[1:]}
    with pytest.raises(model.ModelError, match=names[0]):
        model.model_psr(tmp_path, parameters)


def test_design_constants_come_from_the_netlists():
    # The nodes go and the kit model with its sizes stays, whatever Cc's size is
    line = model.instance_line(model.DESIGN / "ea.spice", "xcc")
    assert line.split()[:3] == ["xcc", "VOUT", "X"]
    assert model.device_model(line) == " ".join(line.split()[3:])
    assert model.device_model(line).startswith("sky130_fd_pr__cap_mim_m3_1 w=")
    with pytest.raises(model.ModelError):
        model.instance_line(model.DESIGN / "ea.spice", "xnothing")
