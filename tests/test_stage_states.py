# --------------------------------------------------------------------------
# test_stage_states.py    stage chain state after a zero-load start
# --------------------------------------------------------------------------

import dataclasses
import re

from cacboost import netlists

# --------------------------------------------------------------------------
# Bench point
# --------------------------------------------------------------------------

VDD       = 3.3
STAGES    = 3
FREQUENCY = 8e6
EDGE      = 5e-9
STOP      = 16e-6
WINDOW    = (14e-6, 16e-6)

# The generator's start near regulation at zero load is (k + 1) VDD less a
# droop of 37 mV per stage (1.47 uA of divider current at 8 MHz on 2.495 pF).
# The levels are written out so that the case stays the same if the
# generator's estimate changes.
START_OUTPUTS = (6.563, 9.827, 13.090)

# --------------------------------------------------------------------------
# Normal operation
# --------------------------------------------------------------------------

# Stage output levels of the same chain started from rest and run for 80 us
# at tt, 3.3 V, zero load, the means over its last 2 us, with the stage at
# the committed sizing (8 um and 16 um switches, 59.63 um plates); a 16 us
# run gives the same to 1 mV. test_normal_operation_from_rest holds them.
LEVELS = (6.09, 8.94, 11.64)

# From rest each stage output stays within 0.18 V of its level, and each A
# and B node falls at most 0.33 V below its stage input and swings 3.41 V to
# 3.45 V. On the stage as first drawn, in the locked state out1 spread over
# 1.9 V to 2.9 V and A of stage 2 fell 1.2 V to 1.7 V below its input.
OUTPUT_BAND = 0.4
UNDERSHOOT  = 0.5
SWING_BAND  = 0.3


# --------------------------------------------------------------------------
# Chain runs
# --------------------------------------------------------------------------

def _name(node, statistic):
    return f"{node.replace('.', '_')}_{statistic}"


def run_chain(folder, **start):
    bench = netlists.StageBench(stages=STAGES, corner=netlists.Corner("tt", VDD, 27),
                                frequency=FREQUENCY, edge=EDGE, load=0.0,
                                output_capacitance=40e-12, divider=4.5e6,
                                bleeder=50e6, wells="fixed", stop=STOP, **start)
    deck = netlists.stage_bench(bench)

    # Extremes and means over the last window
    begin, end = WINDOW
    lines, names = [], []
    for nodes in deck.stages:
        for node in (nodes["A"], nodes["B"], nodes["OUT"]):
            for statistic in ("min", "max", "avg"):
                lines.append(f".meas tran {_name(node, statistic)} {statistic} v({node}) "
                             f"from={begin:.6g} to={end:.6g}")
                names.append(_name(node, statistic))

    # A missing .tran line is a broken deck, not a miss of this case, so it
    # raises something other than AssertionError
    text, count = re.subn(r"^(?=\.tran\b)", "\n".join(lines) + "\n", deck.text,
                          count=1, flags=re.M)
    if count != 1:
        raise ValueError("stage bench deck has no .tran line")
    deck = dataclasses.replace(deck, text=text, measures=deck.measures + tuple(names))
    return deck, netlists.run_deck(deck, folder)


def check_normal_operation(deck, figures):
    misses = []
    for k, nodes in enumerate(deck.stages, start=1):
        level = LEVELS[k - 1]
        low   = figures[_name(nodes["OUT"], "min")]
        high  = figures[_name(nodes["OUT"], "max")]
        if low < level - OUTPUT_BAND or high > level + OUTPUT_BAND:
            misses.append(f"stage {k} output {low:.2f} to {high:.2f} V, level {level:.2f} V")

        stage_input = VDD if k == 1 else figures[_name(nodes["IN"], "avg")]
        for branch in "AB":
            node   = nodes[branch]
            bottom = figures[_name(node, "min")]
            swing  = figures[_name(node, "max")] - bottom
            if not stage_input - UNDERSHOOT <= bottom <= stage_input:
                misses.append(f"{node} low {bottom:.2f} V, stage input {stage_input:.2f} V")
            if abs(swing - VDD) > SWING_BAND:
                misses.append(f"{node} swing {swing:.2f} V")
    assert not misses, "abnormal state: " + "; ".join(misses)


# --------------------------------------------------------------------------
# Start from rest and start near regulation
# --------------------------------------------------------------------------

def test_normal_operation_from_rest(tmp_path):
    check_normal_operation(*run_chain(tmp_path, start="rest"))


# The chain as first drawn, with 8 um and 16 um switches, locked from this
# start with A and B of every stage offset from each other for at least
# 80 us. At the committed sizing it runs as it does from rest.
def test_normal_operation_after_zero_load_start_near_regulation(tmp_path):
    check_normal_operation(*run_chain(tmp_path, start="regulation",
                                      start_outputs=START_OUTPUTS))
