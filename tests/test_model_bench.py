import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)


def test_deck_inputs_are_the_sixteen_levels_in_order():
    levels = model_bench.deck_inputs(ROOT / "benches" / "conversion.sp")
    assert len(levels) == model_bench.INPUTS
    assert levels[:3] == [0.4733, 0.9, 0.1]
    assert levels[-1] == 0.5267


def test_deck_inputs_refuse_a_deck_with_another_count(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("vvin a 0 pwl(0 {0.4733+shift} 1300u {0.4733+shift} 1301u {0.9+shift})\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_inputs(deck)


def test_watch_reads_codes_and_ignores_other_lines():
    watch = model_bench.CodeWatch([121, 230, 25])
    assert not watch("Circuit: pitch-lift conversion\n")
    assert not watch("sar_ctrl dout 121\n")
    assert not watch("sar_ctrl dout 230 extra\n")
    assert watch.codes == [121]


def test_watch_stops_only_beyond_its_limit():
    limit = model_bench.STOP_LSB
    watch = model_bench.CodeWatch([121, 230, 25])
    assert not watch(f"sar_ctrl dout {121 + limit}\n")
    assert not watch(f"sar_ctrl dout {230 - limit}\n")
    assert watch(f"sar_ctrl dout {25 + limit + 1}\n")
    assert "conversion 3" in watch.reason()


def test_watch_stops_at_a_swapped_group():
    # the dac fault's code for the deck's first input against a model with binary weights
    watch = model_bench.CodeWatch([121, 230])
    assert watch("sar_ctrl dout 185\n")
    assert watch.codes == [185]


def test_offset_inside_the_search_range_is_taken():
    model_bench.check_offset(1.9)
    model_bench.check_offset(-0.0625)
    model_bench.check_offset(-14.9)


@pytest.mark.parametrize("vos_mv", [14.99, -14.99, 15.0, float("nan")])
def test_offset_at_the_edge_of_the_search_fails(vos_mv):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_offset(vos_mv)


def test_slower_sign_is_picked_in_either_order():
    assert model_bench.slower_sign({1: 15.96, -1: 15.79}) == 1
    assert model_bench.slower_sign({1: 15.79, -1: 15.96}) == -1


def test_decision_law_gives_tau_over_the_decade():
    assert model_bench.decision_law(15.96, 16.75) == pytest.approx(0.79 / math.log(10))
    assert model_bench.decision_law(20.0, 20.0 + 2 * math.log(10)) == pytest.approx(2.0)


@pytest.mark.parametrize("t0, small", [
    (16.0, 16.0),
    (16.0, 15.5),
    (16.0, 1000.0),
    (31.25, 31.3),
    (0.0, 16.0),
    (16.0, float("nan")),
])
def test_decision_law_refuses_unusable_times(t0, small):
    with pytest.raises(model_bench.BenchError):
        model_bench.decision_law(t0, small)


def test_v_min_follows_the_half_period():
    assert model_bench.v_min_v(20.0, 11.25 / math.log(2)) == pytest.approx(1e-3)
    assert model_bench.v_min_v(31.25, 0.3) == pytest.approx(2e-3)
    assert model_bench.v_min_v(16.0, 0.35) == pytest.approx(2e-3 * math.exp(-15.25 / 0.35))


IDEAL_WEIGHTS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 1.0]


def test_weights_are_taken_in_order():
    swapped = IDEAL_WEIGHTS[:6] + [128.0, 64.0, 1.0]
    weights, gain = model_bench.check_weights({"weights": swapped, "plate_gain": 0.98})
    assert weights == swapped
    assert gain == 0.98


@pytest.mark.parametrize("result", [
    {"weights": IDEAL_WEIGHTS[:8], "plate_gain": 0.98},
    {"weights": IDEAL_WEIGHTS[:8] + [float("nan")], "plate_gain": 0.98},
    {"weights": IDEAL_WEIGHTS, "plate_gain": 0.0},
    {"weights": IDEAL_WEIGHTS, "plate_gain": -0.98},
    {"weights": IDEAL_WEIGHTS},
    {"weights": None, "plate_gain": 0.98},
])
def test_unusable_weights_fail(result):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_weights(result)
