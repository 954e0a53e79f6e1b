import numpy as np
import pytest

from dewtap.prbs import bits_from_words16, prbs7, prbs15, words16


def window_states(bits, length):
    windows = np.lib.stride_tricks.sliding_window_view(bits, length)
    return windows.astype(np.int64) @ (1 << np.arange(length, dtype=np.int64))


@pytest.mark.parametrize("generator, length", [(prbs7, 7), (prbs15, 15)])
def test_period_visits_every_state_once(generator, length):
    period = (1 << length) - 1
    bits = generator(2 * period + length)

    assert np.array_equal(bits[:period], bits[period:2 * period])
    states = window_states(bits[:period + length - 1], length)
    assert len(states) == period
    assert len(np.unique(states)) == period
    assert states.min() > 0


def test_prbs7_opening_run():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs7(21).tolist() == expected


def test_prbs7_state_resumes_stream():
    bits = prbs7(40)
    state = sum(int(bits[19 - k]) << k for k in range(7))
    assert np.array_equal(prbs7(20, state), bits[20:])


def test_prbs_rejects_bad_state():
    with pytest.raises(ValueError):
        prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs7(10, 0x80)
    with pytest.raises(ValueError):
        prbs15(10, 0)


def test_words_round_trip():
    bits = prbs15(16 * 40)
    words = words16(bits)
    assert words.dtype == np.uint16
    assert len(words) == 40
    assert np.array_equal(bits_from_words16(words), bits)


def test_words_bit0_first():
    bits = np.zeros(48, dtype=np.uint8)
    bits[0] = 1
    bits[16 + 15] = 1
    bits[32 + 1] = 1
    assert words16(bits).tolist() == [0x0001, 0x8000, 0x0002]
    assert bits_from_words16([0x0001])[0] == 1
    assert bits_from_words16([0x8000])[15] == 1


def test_words_rejects_partial_word():
    with pytest.raises(ValueError):
        words16(np.ones(17, dtype=np.uint8))
