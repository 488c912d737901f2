"""The mirror testbenches measured on stand-ins of known ratio."""

import re

import pytest

import standin
from standin import simulate

BENCHES = {"mirror_n5v": "n", "mirror_n1v8": "n", "mirror_p5v": "p"}


def figure(output):
    return standin.figure(output, "ratio_error_pct")


def deck_with(bench, name, gain, folder):
    return standin.deck_with(bench, name, folder, gain=gain)


@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("gain, expected", [(2.0, 0.0), (2.0202, 1.01), (1.9798, -1.01), (4.0, 100.0)])
def test_ratio_error_of_a_known_copy(bench, gain, expected, tmp_path):
    deck = deck_with(bench, f"mirror_standin_{BENCHES[bench]}.spice", gain, tmp_path)
    assert figure(simulate(deck)) == pytest.approx(expected, abs=1e-4)


def test_open_output_reads_far_outside_the_limit(tmp_path):
    deck = deck_with("mirror_n5v", "mirror_standin_open.spice", 2.0, tmp_path)
    assert figure(simulate(deck)) == pytest.approx(-100.0)


def test_missing_cell_prints_no_figure(tmp_path):
    deck = deck_with("mirror_n5v", "mirror_standin_n.spice", 2.0, tmp_path)
    deck.write_text(re.sub(r"(?ms)^\.subckt mirror_n5v.*?^\.ends\n", "", deck.read_text()))
    with pytest.raises(ValueError, match="found 0"):
        figure(simulate(deck))


def test_two_figures_are_refused():
    with pytest.raises(ValueError, match="found 2"):
        figure("ratio_error_pct = 1\nratio_error_pct = 2\n")


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError):
        figure("ratio_error_pct = 1.2.3\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_with("mirror_nokit", "mirror_standin_n.spice", 2.0, tmp_path)
