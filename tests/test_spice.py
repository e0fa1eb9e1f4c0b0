import pytest

from fantail.spice import spice_number


def test_spice_numbers():
    assert spice_number("0.13p") == pytest.approx(0.13e-12)
    assert spice_number("8f") == pytest.approx(8e-15)
    assert spice_number("20n") == pytest.approx(20e-9)
    assert spice_number("45") == 45
    assert spice_number("1meg") == 1e6
    assert spice_number("1M") == pytest.approx(1e-3)
    assert spice_number("20ns") == pytest.approx(20e-9)
    assert spice_number("-2.5e-3") == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("text", ["abc", "", "1..2p", "p20"])
def test_what_is_no_spice_number_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)
