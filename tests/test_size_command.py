"""Sizing command inputs and layers"""

import ast
from pathlib import Path

import pytest

from wingspan.cli import main
from wingspan.commands.size import parse_value
from wingspan.sizing import SizingError, miller

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ["--cl", "2p", "--gbw", "10meg", "--pm", "60", "--gain", "60", "--cm", "0.6"]


@pytest.fixture
def no_search(monkeypatch):
    """Fail the test if the sizer starts a search."""

    def searched(*arguments, **options):
        raise AssertionError("the sizer searched before the input was refused")

    monkeypatch.setattr(miller, "size", searched)


def refused(capsys, tmp_path, words):
    code = main(["size", "miller", *words, "--out", str(tmp_path / "out")])
    printed = capsys.readouterr().out
    print(f"{' '.join(words)}: {printed.strip()}")
    assert code == 1
    return printed


# Values

def test_spice_values_just_inside_each_limit_read():
    assert parse_value("2p", "cl") == pytest.approx(2e-12)
    assert parse_value("10meg", "gbw") == pytest.approx(1e7)
    assert parse_value("10M", "gbw") == pytest.approx(1e-2)
    assert parse_value("1f", "cl") == pytest.approx(1e-15)
    assert parse_value("2", "cl") == 2.0
    assert parse_value(" 1.5E3 ", "gbw") == 1500.0
    assert parse_value(".5", "cm") == 0.5


@pytest.mark.parametrize("text, words", [("2x", "unknown suffix 'x'"), ("2pf", "unknown suffix 'pf'"),
                                         ("10megs", "unknown suffix 'megs'"), ("5e", "unknown suffix 'e'"),
                                         ("-2p", "not a positive number"), ("0", "not a positive number"),
                                         ("-0", "not a positive number"), ("1e400", "not a positive number"),
                                         ("abc", "not a number"), ("", "not a number"), ("nan", "not a number"),
                                         ("2..5p", "unknown suffix")])
def test_a_garbled_or_non_positive_value_fails_naming_the_option_and_the_value(text, words):
    with pytest.raises(SizingError) as caught:
        parse_value(text, "cl")
    print(caught.value)
    assert f"--cl {text!r}" in str(caught.value) and words in str(caught.value)


# The command refuses before any search

@pytest.mark.parametrize("option, text, words", [("--cl", "2x", "unknown suffix"), ("--cl", "-2p", "not a positive number"),
                                                 ("--gbw", "0", "not a positive number"), ("--pm", "abc", "not a number"),
                                                 ("--gain", "-60", "not a positive number"),
                                                 ("--cm", "1", "between 0 and 1"), ("--cm", "0", "not a positive number")])
def test_the_command_refuses_a_bad_value_before_any_search(capsys, tmp_path, no_search, option, text, words):
    # Join each option to its value, because argparse reads a lone -2p as an option
    values = dict(zip(TARGETS[::2], TARGETS[1::2]))
    values[option] = text
    printed = refused(capsys, tmp_path, ["--kit", "sky130", *(f"{name}={value}" for name, value in values.items())])
    assert f"{option} {text!r}" in printed and words in printed


def test_the_command_refuses_nokit_before_any_search(capsys, tmp_path, no_search):
    printed = refused(capsys, tmp_path, ["--kit", "nokit", *TARGETS])
    assert "--kit 'nokit'" in printed and "sky130" in printed
    printed = refused(capsys, tmp_path, ["--kit", "nokit", "--targets", str(ROOT / "blocks/miller_sky130.toml")])
    assert "--kit 'nokit'" in printed


def test_the_command_refuses_a_corner_the_kit_lacks_before_any_search(capsys, tmp_path, no_search):
    printed = refused(capsys, tmp_path, ["--kit", "sky130", *TARGETS, "--corner", "nocorner"])
    assert "--corner 'nocorner'" in printed and "kit sky130" in printed
    # A corner of the other kit is just as foreign
    printed = refused(capsys, tmp_path, ["--targets", str(ROOT / "blocks/miller_sky130.toml"), "--corner", "slow_1v08"])
    assert "--corner 'slow_1v08'" in printed


def test_the_command_refuses_a_corner_the_block_file_lacks_before_any_search(capsys, tmp_path, no_search):
    text = (ROOT / "blocks/miller_sky130.toml").read_text()
    start = text.index("corners = [")
    end = text.index("]", start) + 1
    path = tmp_path / "miller_two_corners.toml"
    path.write_text(text[:start] + 'corners = ["tt", "ff_hot"]' + text[end:])
    printed = refused(capsys, tmp_path, ["--targets", str(path), "--corner", "ss_hot"])
    assert "--corner 'ss_hot'" in printed and "not in the corner set" in printed


def test_a_good_command_line_reaches_the_search(capsys, tmp_path, monkeypatch):
    reached = []

    def searched(targets, *arguments, **options):
        reached.append(targets)
        raise SizingError("stopped at the search")

    monkeypatch.setattr(miller, "size", searched)
    printed = refused(capsys, tmp_path, ["--kit", "sky130", *TARGETS, "--corner", "ff_hot"])
    assert "stopped at the search" in printed and reached[0].cl == pytest.approx(2e-12)


# Layers

def imported(path):
    tree = ast.parse(path.read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
    return names


def test_the_sizing_package_imports_neither_the_proofs_nor_the_commands():
    for path in sorted((ROOT / "src/wingspan/sizing").glob("*.py")):
        above = [name for name in imported(path) if name.startswith(("wingspan.prove", "wingspan.commands", "wingspan.cli"))
                 or name in ("wingspan.prove", "wingspan.netlist")]
        print(f"{path.name}: {sorted(above) or 'nothing above sizing'}")
        assert not above, path
