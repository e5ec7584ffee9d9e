import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

from pa_out_core import IN_PORT, OUT_PORT, effective_length, feed_lengths, feed_network  # noqa: E402

LENGTH = 48.0


def test_single_tap_at_line_end():
    assert effective_length([(0, 1, LENGTH)], 0, [1]) == pytest.approx(LENGTH, rel=1e-12)


@pytest.mark.parametrize("count", [1, 2, 3, 16, 200])
def test_taps_along_line_fed_at_one_end(count):
    pitch = LENGTH / count
    segments = [(k - 1, k, pitch) for k in range(1, count + 1)]
    expected = sum(((count - k + 1) / count) ** 2 * pitch for k in range(1, count + 1))
    assert effective_length(segments, 0, list(range(1, count + 1))) == pytest.approx(expected, rel=1e-12)


def test_many_taps_approach_a_third():
    count = 2000
    segments = [(k - 1, k, LENGTH / count) for k in range(1, count + 1)]
    assert effective_length(segments, 0, list(range(1, count + 1))) == pytest.approx(LENGTH / 3, rel=1e-3)


def test_two_parallel_paths_halve_the_length():
    assert effective_length([("port", "tap", LENGTH), ("port", "tap", LENGTH)], "port", ["tap"]) == \
        pytest.approx(LENGTH / 2, rel=1e-12)

    # a ring fed and tapped at opposite corners
    ring = [("port", "a", LENGTH / 2), ("a", "tap", LENGTH / 2), ("port", "b", LENGTH / 2), ("b", "tap", LENGTH / 2)]
    assert effective_length(ring, "port", ["tap"]) == pytest.approx(LENGTH / 2, rel=1e-12)


def test_unequal_parallel_paths():
    # 1/3 of the current in the long branch, 2/3 in the short one
    segments = [("port", "tap", 2 * LENGTH), ("port", "tap", LENGTH)]
    assert effective_length(segments, "port", ["tap"]) == pytest.approx(2 * LENGTH / 3, rel=1e-12)


def test_islands_away_from_the_taps_are_ignored():
    segments = [(0, 1, LENGTH), ("x", "y", 1.0)]
    assert effective_length(segments, 0, [1]) == pytest.approx(LENGTH, rel=1e-12)


@pytest.mark.parametrize("segments, port, taps", [
    ([(0, 1, LENGTH), (2, 3, LENGTH)], 0, [1, 3]),
    ([(0, 1, LENGTH)], 0, []),
    ([(0, 1, LENGTH)], 5, [1]),
    ([(0, 1, 0.0)], 0, [1]),
])
def test_garbled_networks_raise(segments, port, taps):
    with pytest.raises(ValueError):
        effective_length(segments, port, taps)


@pytest.mark.parametrize("port, tap_x", [(IN_PORT, 10.0), (OUT_PORT, 12.0)])
def test_drawn_feed_reaches_every_output_unit(port, tap_x):
    segments, node, taps = feed_network(port, tap_x)
    assert len(taps) == 16
    assert any(node in segment[:2] for segment in segments)


def test_drawn_feeds_are_shorter_than_their_mean_paths():
    # sending each tap's share along its shortest path is a valid flow, and the real one
    # dissipates less (Thomson's principle), so the mean path is an upper bound
    for effective, mean in feed_lengths():
        assert 0 < effective < mean


def test_top_netlist_lines_follow_the_drawn_feed():
    with open(os.path.join(HERE, "..", "cells", "elmpa47.sp")) as stream:
        netlist = stream.read()
    lines = {}
    for name in ("in", "out"):
        found = re.search(rf"^Xfeed_{name} .*l={{feed_scale\*0\.55p\*([0-9.]+)}}", netlist, re.MULTILINE)
        assert found, f"no Xfeed_{name} line in cells/elmpa47.sp"
        lines[name] = float(found[1])
    (drawn_in, _), (drawn_out, _) = feed_lengths()
    assert lines["in"] == pytest.approx(drawn_in, abs=0.05)
    assert lines["out"] == pytest.approx(drawn_out, abs=0.05)
