"""The threshold bench's judgement: a correct binary transfer passes, swapped or
mis-weighted low bits fail."""

import pytest

from grulatch.measure import MeasurementError
from grulatch.post import THRESHOLD_CODES, THRESHOLD_TOLERANCE_LSB, threshold_errors, trip_or_bound


def transfer(weights, lsb=1.0, offset=0.0):
    """Trip points of a DAC whose bits 0..3 weigh `weights` (in LSB)."""
    trips = {}
    for code in THRESHOLD_CODES:
        mag = abs(code)
        units = sum(w for bit, w in enumerate(weights) if mag >> bit & 1)
        trips[code] = offset + (units if code >= 0 else -units) * lsb
    return trips


def worst(errors):
    return max(abs(e) for e in errors.values())


def test_binary_transfer_passes_with_any_lsb_and_offset():
    lsb, errors = threshold_errors(transfer((1, 2, 4, 8), lsb=1.21, offset=0.3))
    assert lsb == pytest.approx(1.21)
    assert worst(errors) < 1e-9


def test_swapped_bits_2_and_0_are_caught():
    # TH2 and TH0 swapped: code 1 carries 4 units, code 4 carries 1; 0, 8, 15 unchanged.
    _, errors = threshold_errors(transfer((4, 2, 1, 8)))
    assert errors[1] == pytest.approx(3.0)
    assert errors[4] == pytest.approx(-3.0)
    assert worst(errors) > THRESHOLD_TOLERANCE_LSB


def test_weights_that_still_add_to_15_are_caught():
    _, errors = threshold_errors(transfer((1, 1, 5, 8)))
    assert errors[2] == pytest.approx(-1.0)
    assert errors[4] == pytest.approx(1.0)
    assert worst(errors) > THRESHOLD_TOLERANCE_LSB


def test_a_reversed_sign_is_refused():
    trips = {c: -t for c, t in transfer((1, 2, 4, 8)).items()}
    with pytest.raises(MeasurementError, match="not above"):
        threshold_errors(trips)


def test_a_search_that_never_flipped_gives_its_outermost_trial():
    assert trip_or_bound([(1.0, 1), (0.6, 1), (0.4, 1)]) == (0.4, False)
    assert trip_or_bound([(-1.0, 0), (-0.6, 0)]) == (-0.6, False)
    trip, found = trip_or_bound([(0.0, 1), (-0.4, 0), (-0.2, 0), (-0.1, 1), (-0.15, 0)])
    assert found and trip == pytest.approx(-0.125)
