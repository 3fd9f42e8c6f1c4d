import pytest

from benches import logic, reset

GOOD = """case static_low_reset checks=6 failed=0 count=193 model=193
case two_pulses checks=11 failed=2 count=194,x model=194,144
case stuck_low checks=5 failed=1 osc=0 count=x model=0
failed_checks = 3
cases = 3
"""


def test_good_output():
    assert logic.parse(GOOD, expected=3) == (3, 3)


@pytest.mark.parametrize("broken", [
    GOOD.replace("failed_checks = 3\n", ""),
    GOOD.replace("cases = 3\n", ""),
    GOOD.replace("checks=11 failed=2", "checks=11 failed=two"),
    GOOD.replace("case stuck_low", "case stuck low"),
    GOOD + "simulation limit reached at 2000000000\n",
    GOOD + "cases = 3\n",
    GOOD.replace("failed_checks = 3", "failed_checks = 2"),
    "",
])
def test_broken_output_fails(broken):
    with pytest.raises(ValueError):
        logic.parse(broken, expected=3)


def test_short_run_fails():
    with pytest.raises(ValueError, match="2 cases ran, 3 expected"):
        logic.parse(GOOD.replace("case stuck_low checks=5 failed=1 osc=0 count=x model=0\n", "")
                    .replace("failed_checks = 3", "failed_checks = 2").replace("cases = 3", "cases = 2"), expected=3)


def test_reset_output():
    assert reset.parse("unknown_outputs = 10\nnonzero_outputs = 0\n") == (10, 0)


@pytest.mark.parametrize("broken", [
    "unknown_outputs = 0\n",
    "unknown_outputs = x\nnonzero_outputs = 0\n",
    "unknown_outputs = 0\nnonzero_outputs = 0\nunknown_outputs = 0\n",
    "unknown_outputs = 0\nnonzero_outputs = 0\nwarning\n",
])
def test_reset_broken_output_fails(broken):
    with pytest.raises(ValueError):
        reset.parse(broken)
