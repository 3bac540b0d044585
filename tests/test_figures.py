import pytest

from plumwell import figures

LOG = """Circuit: * Plumwell row controller wake-up
t_rs_rise           =   2.20753e-09
wake_pwd_ns         =  8.48466e-01
pwa_end             =  -2.299996e-01 from=  2.500000e-06 to=  3.000000e-06
resolve_q1_ns = 0.470835
Note: Simulation executed from .control section
"""


def test_reads_wanted_figures():
    found = figures.read(LOG, ["wake_pwd_ns", "pwa_end", "resolve_q1_ns"])
    assert found == {"wake_pwd_ns": pytest.approx(0.848466), "pwa_end": pytest.approx(-0.2299996),
                     "resolve_q1_ns": pytest.approx(0.470835)}


def test_same_value_twice_is_one_figure():
    assert figures.read(LOG + "wake_pwd_ns = 0.848466\n", ["wake_pwd_ns"]) == {"wake_pwd_ns": pytest.approx(0.848466)}


@pytest.mark.parametrize("text, reason", [
    (LOG, "not printed"),
    (LOG + "delay_ns = \n", "no number"),
    (LOG + "delay_ns = x1\n", "no number"),
    (LOG + "delay_ns = nan\n", "not finite"),
    (LOG + "delay_ns = 1.2\ndelay_ns = 1.3\n", "twice"),
    (LOG + "delay_ns = 4.7e-10\n", "seconds"),
    (LOG + "delay_ns = 1.2\nError: measure  t_q1  when(WHEN) : out of interval\n", "failure"),
    (LOG + "delay_ns = 1.2\n meas tran t_q1 when v(q)=0.81 rise=1 failed!\n", "failure"),
    (LOG + "delay_ns = 1.2\nError: &delay: no such variable.\n", "failure"),
])
def test_missing_or_failed_figure_fails(text, reason):
    with pytest.raises(figures.FigureError, match=reason):
        figures.read(text, ["wake_pwd_ns", "delay_ns"])


def test_empty_log_fails():
    with pytest.raises(figures.FigureError, match="not printed"):
        figures.read("", ["wake_pwd_ns"])
