"""The crossings script's reading of its configuration, without running a bench."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

DECK_BENCHES = "".join(f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n\n' for name in crossings.BENCHES)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_the_committed_configuration_gives_every_deck():
    # the model's command bench joined the configuration and once stopped the script with a KeyError
    specs, benches, corners, drawn = crossings.load(crossings.CONFIG)
    decks = crossings.decks_of(benches)
    assert set(crossings.BENCHES) <= set(decks)
    assert any("command" in bench for bench in benches)
    assert corners and specs


def test_command_bench_is_left_out(tmp_path):
    main = write(tmp_path, "main.toml", DECK_BENCHES + '[[bench]]\nname = "model"\ncommand = "python3 benches/model.py"\n')
    top = write(tmp_path, "top.toml", f'include = "{main}"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    _, benches, corners, _ = crossings.load(top)
    decks = crossings.decks_of(benches)
    assert "model" not in decks
    assert decks["trim"] == "benches/trim.sp"
    assert [corner["name"] for corner in corners] == ["x"]


def test_missing_deck_stops(tmp_path):
    text = DECK_BENCHES.replace('deck = "benches/trim_step.sp"\n', 'command = "true"\n')
    _, benches, _, _ = crossings.load(write(tmp_path, "main.toml", text))
    with pytest.raises(SystemExit, match="trim_step"):
        crossings.decks_of(benches)


def test_drawn_cells_come_from_every_level(tmp_path):
    main = write(tmp_path, "main.toml", '[[cell]]\nname = "bandgap_core"\nlayout = "build/gds/{cell}.gds"\n'
                                        '[[cell]]\nname = "startup"\nlayout = ""\n')
    top = write(tmp_path, "top.toml", f'include = "{main}"\n[[cell]]\nname = "converter"\nlayout = "build/gds/{{cell}}.gds"\n')
    assert crossings.load(top)[3] == ["bandgap_core", "converter"]


@pytest.mark.parametrize("drawn, text", [
    (["bandgap_core", "converter"], "with every block (bandgap core and converter) extracted from its layout"),
    ([], "with every block as its schematic"),
    (["converter"], "with the converter extracted from their layout and the bandgap core as schematics"),
])
def test_header_names_the_blocks(drawn, text):
    assert crossings.blocks(drawn, ["bandgap_core", "converter"]) == text


def test_wrapped_keeps_every_word():
    text = " ".join(f"word{k}" for k in range(60))
    lines = crossings.wrapped(text, width=40)
    assert all(len(line) <= 40 for line in lines)
    assert " ".join(lines) == text
