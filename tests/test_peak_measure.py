# --------------------------------------------------------------------------
# test_peak_measure.py    50 ns moving-average peak inside ngspice
# --------------------------------------------------------------------------

import pytest

from cacboost import netlists

STEP = 0.2e-9

# A 10 mA pulse of 5 ns carries 50 pC, which is 1.00 mA over 50 ns
PULSE = "{start}n 0 {start}.001n {level}m {end}n {level}m {end}.001n 0"


def pulses(*starts, level=10):
    points = ["0 0"] + [PULSE.format(start=start, end=start + 5, level=level)
                        for start in starts]
    return " ".join(points)


def deck(current, stop=400e-9, vector="v(a)", record=None, tail=None):
    lines = ["* peak measure case",
             f"I1 0 a PWL({current})",
             "R1 a 0 1",
             ".control",
             "set num_threads=1",
             f"tran {STEP:g} {stop:.6g} 0 1n"]
    lines += netlists.peak_lines(vector, STEP, record or stop, tail=tail)
    lines += [".endc", ".end"]
    names = ("idd_peak",) if tail is None else ("idd_peak", "idd_peak_tail")
    return netlists.Deck("\n".join(lines) + "\n", names)


def peak(tmp_path, current, **options):
    return netlists.run_deck(deck(current, **options), tmp_path / "run")["idd_peak"]


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

def test_one_pulse(tmp_path):
    assert peak(tmp_path, pulses(100)) == pytest.approx(1.00e-3, rel=1e-3)


def test_two_pulses_inside_one_window(tmp_path):
    assert peak(tmp_path, pulses(100, 140)) == pytest.approx(2.00e-3, rel=1e-3)


def test_two_pulses_a_window_apart(tmp_path):
    assert peak(tmp_path, pulses(100, 160)) == pytest.approx(1.00e-3, rel=1e-3)


def test_unequal_pulses_in_either_order(tmp_path):
    # 10 mA then 20 mA and the reverse, 60 ns apart: the 20 mA pulse is the
    # peak whichever comes first
    first = peak(tmp_path, " ".join(["0 0", PULSE.format(start=100, end=105, level=10),
                                     PULSE.format(start=160, end=165, level=20)]))
    second = peak(tmp_path, " ".join(["0 0", PULSE.format(start=100, end=105, level=20),
                                      PULSE.format(start=160, end=165, level=10)]))
    assert first == pytest.approx(2.00e-3, rel=1e-3)
    assert second == pytest.approx(2.00e-3, rel=1e-3)


def test_returned_charge_counts_against_the_supply(tmp_path):
    # Current into the supply is negative: alone it gives no peak, and
    # within one window it cancels a pulse drawn from the supply
    assert peak(tmp_path, pulses(100, level=-10)) == pytest.approx(0.0, abs=1e-9)
    both = " ".join(["0 0", PULSE.format(start=100, end=105, level=10),
                     PULSE.format(start=120, end=125, level=-10)])
    assert peak(tmp_path, both) == pytest.approx(1.00e-3, rel=1e-3)
    assert peak(tmp_path, both) < peak(tmp_path, pulses(100, 120))


def test_tail_holds_only_the_later_windows(tmp_path):
    # 20 mA at 100 ns, then 10 mA at 200 ns; the tail from 150 ns sees only
    # the second pulse
    current = " ".join(["0 0", PULSE.format(start=100, end=105, level=20),
                        PULSE.format(start=200, end=205, level=10)])
    figures = netlists.run_deck(deck(current, tail=150e-9), tmp_path / "run")
    assert figures["idd_peak"] == pytest.approx(2.00e-3, rel=1e-3)
    assert figures["idd_peak_tail"] == pytest.approx(1.00e-3, rel=1e-3)


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("tail", [-1e-9, 360e-9])
def test_tail_outside_the_record_is_refused(tail):
    with pytest.raises(netlists.NetlistError, match="tail"):
        netlists.peak_lines("v(a)", STEP, 400e-9, tail=tail)


def test_record_shorter_than_the_window_is_refused():
    with pytest.raises(netlists.NetlistError, match="shorter"):
        deck(pulses(10), stop=40e-9)


def test_record_that_ends_early_fails(tmp_path):
    # The measure is told of 400 ns but ngspice runs 40 ns, so the shifted
    # copy runs past the end of the vector
    with pytest.raises(netlists.SimulationError, match="limit"):
        peak(tmp_path, pulses(10), stop=40e-9, record=400e-9)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(netlists.SimulationError, match="no such vector"):
        peak(tmp_path, pulses(100), vector="v(b)")


@pytest.mark.parametrize("vector", ["v(a", "1v", "v(a) + v(b)", ""])
def test_garbled_vector_name_is_refused(vector):
    with pytest.raises(netlists.NetlistError, match="vector name"):
        netlists.peak_lines(vector, STEP, 400e-9)


@pytest.mark.parametrize("step", [0.0, -1e-9, 6e-9])
def test_step_outside_a_tenth_of_the_window_is_refused(step):
    with pytest.raises(netlists.NetlistError, match="step"):
        netlists.peak_lines("v(a)", step, 400e-9)


def test_garbled_printed_figure_fails(tmp_path):
    # The control block prints the figure under another name
    text = deck(pulses(100)).text.replace("print idd_peak", "print peak_mean[0]")
    with pytest.raises(netlists.SimulationError, match="not printed"):
        netlists.run_deck(netlists.Deck(text, ("idd_peak",)), tmp_path / "run")
