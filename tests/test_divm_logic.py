"""divm's feedback as a truth table, walked from all 16 flop states at every ratio code."""

import pytest

RATIOS = range(3, 8)


def next_out(m, q1, q2, q3, johnson=False):
    """The feedback gate of cells/divm.sp; johnson=True drops the q2 + q1b term, as the cell had it."""
    m2, m1, m0 = (m >> 2) & 1, (m >> 1) & 1, m & 1
    skip = not (m2 and (m1 or m0))
    third = q3 if johnson else q3 and (q2 or not q1)
    product = (q1 or (m2 and m1)) and (q2 or (m1 and m0)) and (third or skip)
    return int(not product)


def walk(m, state, johnson=False):
    """Clocks before the walk from state (out, q1, q2, q3) meets its cycle, and that cycle."""
    seen = {}
    path = []
    while state not in seen:
        seen[state] = len(path)
        path.append(state)
        out, q1, q2, _ = state
        state = (next_out(m, *state[1:], johnson=johnson), out, q1, q2)
    return seen[state], path[seen[state]:]


def rises(cycle):
    return sum(1 for index, state in enumerate(cycle) if state[0] and not cycle[index - 1][0])


def states():
    return [tuple((code >> bit) & 1 for bit in (3, 2, 1, 0)) for code in range(16)]


def off_cycle(m, johnson=False):
    missed = []
    for state in states():
        _, cycle = walk(m, state, johnson)
        if len(cycle) != m + 1 or rises(cycle) != 1:
            missed.append(state)
    return missed


@pytest.mark.parametrize("m", RATIOS)
def test_every_state_ends_in_one_rise_per_ratio(m):
    assert off_cycle(m) == []


def test_settling_fits_the_bench():
    # the divider_states bench counts from its sixth clock on
    assert max(walk(m, state)[0] for m in RATIOS for state in states()) == 5


def test_the_johnson_feedback_has_a_second_cycle_at_m7():
    missed = off_cycle(7, johnson=True)
    assert len(missed) == 8
    _, cycle = walk(7, missed[0], johnson=True)
    assert len(cycle) == 8 and rises(cycle) == 3
    assert all(off_cycle(m, johnson=True) == [] for m in range(3, 7))


def test_the_new_term_leaves_the_ratios_below_7_alone():
    for m in range(3, 7):
        for out, q1, q2, q3 in states():
            assert next_out(m, q1, q2, q3) == next_out(m, q1, q2, q3, johnson=True)


def test_the_counting_cycle_at_m7_holds_four_highs():
    _, cycle = walk(7, (1, 1, 1, 1))
    assert [state[0] for state in cycle].count(1) == 4
