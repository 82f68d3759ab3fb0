# ------------------------------------------------------------------------------
# test_route.py : matched stubs and tracks of a channel
# ------------------------------------------------------------------------------
import pytest

from drecl.canvas import DRAWING, Canvas
from drecl.route import STUB_UM, TRACK_PITCH_UM, Channel

BOTTOM = 10.0
NETS   = ["A", "B", "C", "A_N"]


def channel() -> Channel:
    return Channel(Canvas("drecl_case_x1", 60.0, 42.0), BOTTOM, list(NETS))


def metal(canvas: Canvas, layer: str) -> list:
    return [box for drawn, box in canvas.shapes if drawn == DRAWING.get(layer, layer)]


def run_at(canvas: Canvas, x: float) -> tuple:
    """Lowest and highest end of the Metal2 stubs centred on x."""
    found = [box for box in metal(canvas, "Metal2") if abs(box.cx - x) < 1e-6 and abs(box.width - STUB_UM) < 1e-6]
    return min(box.y0 for box in found), max(box.y1 for box in found)


# ------------------------------------------------------------------------------
# stub pairs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_the_stub_to_the_nearer_track_runs_on_to_the_farther(order):
    # both stubs rise from y = 8; A's track is the lowest, A_N's the highest
    ends = [("A", 20.0, 8.0), ("A_N", 30.0, 8.0)]
    route = channel()
    route.stub_pair(*(ends if order == 0 else ends[::-1]))
    far = route.track_y("A_N")
    assert far == pytest.approx(BOTTOM + 3.5 * TRACK_PITCH_UM)
    assert run_at(route.canvas, 20.0)[1] == pytest.approx(far + STUB_UM / 2)
    assert run_at(route.canvas, 30.0)[1] == pytest.approx(far + STUB_UM / 2)


def test_stubs_from_above_run_on_downwards():
    route = channel()
    route.stub_pair(("A", 20.0, 20.0), ("A_N", 30.0, 20.0))
    assert run_at(route.canvas, 30.0)[0] == pytest.approx(route.track_y("A") - STUB_UM / 2)


def test_a_stub_pair_on_a_net_with_no_track_is_refused():
    with pytest.raises(KeyError):
        channel().stub_pair(("A", 20.0, 8.0), ("nokit", 30.0, 8.0))


def test_the_run_on_is_checked_against_other_stubs():
    # B's stub at x = 20.3 lies beside the run-on of A from its track up to A_N's
    route = channel()
    route.stub_pair(("A", 20.0, 8.0), ("A_N", 30.0, 8.0))
    route.stub("B", 20.3, 14.0)
    with pytest.raises(ValueError, match="meet"):
        route.finish()


# ------------------------------------------------------------------------------
# matched tracks
# ------------------------------------------------------------------------------
def track_span(canvas: Canvas, y: float) -> tuple:
    boxes = [box for box in metal(canvas, "Metal3") if abs(box.cy - y) < 1e-6 and box.width > 1.0]
    assert len(boxes) == 1
    return boxes[0].x0, boxes[0].x1


def finished(matched: list) -> Channel:
    """A's stubs span 5 um to 25 um and A_N's 15 um to 40 um; B and C lie clear to the right."""
    route = channel()
    route.matched.extend(matched)
    route.stub("A", 5.0, 8.0)
    route.stub("A", 25.0, 8.0)
    route.stub("A_N", 15.0, 8.0)
    route.stub("A_N", 40.0, 8.0)
    for net in ("B", "C"):
        route.stub(net, 50.0 + NETS.index(net) * 2, 20.0)
        route.stub(net, 56.0 + NETS.index(net) * 2, 20.0)
    route.finish()
    return route


@pytest.mark.parametrize("pair", [("A", "A_N"), ("A_N", "A")])
def test_matched_tracks_span_the_same_length(pair):
    route = finished([pair])
    assert track_span(route.canvas, route.track_y("A")) == track_span(route.canvas, route.track_y("A_N"))
    assert track_span(route.canvas, route.track_y("A")) == pytest.approx((4.75, 40.25))


def test_an_unmatched_track_keeps_its_own_length():
    route = finished([])
    assert track_span(route.canvas, route.track_y("A")) == pytest.approx((4.75, 25.25))
