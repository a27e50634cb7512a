import importlib.util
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
    # the first input of the deck with the 64-unit and 128-unit groups swapped, as the dac fault gives
    watch = model_bench.CodeWatch([121, 230])
    assert watch("sar_ctrl dout 185\n")
    assert watch.codes == [185]
