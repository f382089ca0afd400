#==============================================================================
# test_sequence.py -- input PWL of the stage benches
#==============================================================================

import pytest

from seclift import sequence


def test_first_level_change_lies_in_slot_three():
    text = sequence.pwl([0.0, 0.2, 0.2, -0.2])
    fields = text.split()
    assert fields[:2] == ["0.0000n", "{vdd/2+0.000000}"]
    assert fields[2] == "206.2500n" and fields[3] == "{vdd/2+0.000000}"
    assert fields[4] == "207.2500n" and fields[5] == "{vdd/2+0.200000}"
    assert fields[6] == "406.2500n" and fields[9] == "{vdd/2-0.200000}"


def test_change_is_outside_the_sample_phase():
    for index in range(1, 6):
        change = sequence.conversion_start(index - 1) + sequence.LEVEL_CHANGE
        next_start = sequence.conversion_start(index)
        assert next_start - change == pytest.approx(5 * sequence.SLOT)
