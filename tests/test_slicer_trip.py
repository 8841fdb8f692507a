# ============================================================================
# test_slicer_trip.py  parsing and decks of the threshold inverter study
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("slicer_trip", HERE.parent / "benches" / "slicer_trip.py")
trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip)

LOG = """
trip                =  8.880000e-01
peak                =  6.280000e-07 at=  9.000000e-01
rise_in             =  2.250000e-07
rise_out            =  2.370000e-07
fall_in             =  7.250000e-07
fall_out            =  7.437000e-07
"""


def test_figures_and_both_delays():
    level, peak, rise, fall = trip.parse(LOG)
    assert (level, peak) == (0.888, 6.28e-7)
    assert rise == pytest.approx(12.0e-9)
    assert fall == pytest.approx(18.7e-9)


def test_delays_keep_their_sense():
    swapped = LOG.replace("2.370000e-07", "7.437000e-07").replace("fall_out            =  7.437000e-07",
                                                                   "fall_out            =  2.370000e-07")
    _, _, rise, fall = trip.parse(swapped)
    assert rise > 0 > fall


@pytest.mark.parametrize("text", ["", LOG.replace("trip ", "tripx"), LOG.replace("8.880000e-01", "failed")],
                         ids=["empty", "renamed", "garbled"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(trip.TripError):
        trip.parse(text)


def test_every_form_and_corner_makes_a_deck():
    for form in trip.FORMS:
        for corner in trip.CORNERS:
            text = trip.deck(form, corner, 27)
            assert f"parameters_fet_{trip.CORNERS[corner][0]}.spice" in text
            assert "meas tran fall_out" in text and ".end" in text
    assert "pfet_01v8_lvt" in trip.FORMS["lvt"]
