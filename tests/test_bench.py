import pytest

from overtime.bench import analysis_seconds
from overtime.spice import SpiceError


def test_analysis_seconds_takes_the_running_total():
    # running totals: the last figure is the sum
    text = ("Transient analysis time = 0.9\nTotal analysis time (seconds) = 0.25\nNo. of Data Rows : 10\n"
            "Total analysis time (seconds) = 4e-1\n")
    assert analysis_seconds(text, expected=2) == pytest.approx(0.4)
    with pytest.raises(SpiceError):
        analysis_seconds(text, expected=3)
    with pytest.raises(SpiceError):
        analysis_seconds(text.replace("4e-1", "1e-1"))


def test_analysis_seconds_without_the_figure_raises():
    with pytest.raises(SpiceError):
        analysis_seconds("Transient analysis time = 0.9\nTotal elapsed time (seconds) = 1.2\n")
