# ==============================================================================
# test_ota_report.py    swing search of the OTA1 report
# ==============================================================================

import pytest

from avel.sizing import ota_report as report


@pytest.mark.parametrize("edge", [0.1, 0.4125, 0.7, 0.94])
def test_search_finds_the_edge_from_below(edge):
    found = report.largest_passing(lambda share: share <= edge)
    assert found <= edge
    assert edge - found <= (report.SWING_HIGH - report.SWING_LOW) / 2 ** report.SWING_STEPS


def test_whole_range_passing_returns_the_top():
    assert report.largest_passing(lambda share: True) == report.SWING_HIGH


def test_nothing_passing_fails():
    with pytest.raises(report.ReportError, match="no swing passes"):
        report.largest_passing(lambda share: False)


def test_a_failed_run_is_no_pass():
    def broken(share):
        raise report.CheckError("ngspice exited with 1")

    with pytest.raises(report.CheckError):
        report.largest_passing(broken)


def test_clipped_loop_clips_only_past_its_swing():
    # Y2 peaks near 0.43 FS at -6 dBFS and 0.54 FS at -3 dBFS in the ideal loop
    assert report.clipped_loop(1.62, 0.46, -6.0).clips == 0
    assert report.clipped_loop(1.62, 0.46, -3.0).clips > 0
    assert report.clipped_loop(1.62, 0.60, -3.0).clips == 0
