import math

import pytest

from ustile.sizing import mismatch, spice


# statistics by hand

def test_sigma_by_hand():
    assert mismatch.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))
    assert mismatch.sigma([5, 5, 5]) == 0


def test_sigma_needs_two_values():
    assert mismatch.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError, match="at least 2"):
        mismatch.sigma([1.0])
    with pytest.raises(ValueError, match="at least 2"):
        mismatch.sigma([])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_sigma_rejects_non_finite(bad):
    with pytest.raises(ValueError, match="finite"):
        mismatch.sigma([1.0, bad, 2.0])


def test_relative_sigma_by_hand():
    assert mismatch.relative_sigma([9, 11]) == pytest.approx(math.sqrt(2) / 10)
    assert mismatch.relative_sigma([11, 9]) == pytest.approx(math.sqrt(2) / 10)


@pytest.mark.parametrize("values", [[1, -1], [-9, -11]])
def test_relative_sigma_needs_positive_mean(values):
    with pytest.raises(ValueError, match="positive mean"):
        mismatch.relative_sigma(values)


def test_coefficient_by_hand():
    assert mismatch.coefficient(2e-3, 10, 10) == pytest.approx(20e-3)
    assert mismatch.coefficient(1.0, 2, 8) == pytest.approx(4.0)
    assert mismatch.coefficient(1.0, 8, 2) == pytest.approx(4.0)
    assert mismatch.coefficient(0.0, 1, 1) == 0
    assert mismatch.coefficient(1.0, 1e-9, 1) == pytest.approx(math.sqrt(1e-9))


@pytest.mark.parametrize("sigma_value, width, length", [
    (1.0, 0, 10), (1.0, 10, 0), (1.0, -1, 10), (1.0, 10, -1),
    (1.0, math.nan, 10), (1.0, 10, math.inf), (-1e-9, 10, 10), (math.nan, 10, 10)])
def test_coefficient_rejects_bad_input(sigma_value, width, length):
    with pytest.raises(ValueError):
        mismatch.coefficient(sigma_value, width, length)


def test_relative_error_by_hand():
    assert mismatch.relative_error(200) == pytest.approx(1 / math.sqrt(398))
    assert mismatch.relative_error(51) == pytest.approx(0.1)


# input checks, before any run

@pytest.mark.parametrize("samples", [29, 0, -200, 200.0, True, "200"])
def test_measure_rejects_sample_count(tmp_path, samples):
    with pytest.raises(ValueError, match="samples"):
        mismatch.measure(tmp_path / "run", samples=samples)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("seed", [0, -1, 1.5, None])
def test_measure_rejects_seed(tmp_path, seed):
    with pytest.raises(ValueError, match="seed"):
        mismatch.measure(tmp_path / "run", seed=seed)
    assert not (tmp_path / "run").exists()


# output files

def test_reader_takes_named_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" scale  v(a)  v(b)\n 0.5  0.5  -1.25e-3\n")
    assert mismatch.read_samples(path, ["v(b)", "v(a)"]) == [-1.25e-3, 0.5]


@pytest.mark.parametrize("text", [
    " scale  v(a)  v(b)\n 0.5  0.5  abc\n",
    " scale  v(a)\n 0.5  0.5\n",
    " scale  v(a)  v(b)\n 0.5  0.5  nan\n",
    " scale  v(a)  v(b)\n 0.5  0.5  1.0\n 0.5  0.5  1.0\n",
    " scale  v(a)  v(b)\n 0.5  0.5\n",
    " scale  v(a)  v(b)\n",
    ""])
def test_reader_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        mismatch.read_samples(path, ["v(a)", "v(b)"])


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        mismatch.read_samples(tmp_path / "absent.dat", ["v(a)"])


# one run against the cards

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return mismatch.measure(tmp_path_factory.mktemp("mismatch") / "new" / "run")


# nfet_01v8 carries its geometry factors at W = L = 10 um (0.9875)
CARD = {
    "nfet_01v8_mv_um": 3.356 * (0.008 * 8 / 10 + 0.992) * (0.035 * 7 / 10 + 0.965)
    * (0.001 * 56 / 100 + 0.999),
    "nfet_g5v0d10v5_mv_um": 8.2,
    "pfet_g5v0d10v5_mv_um": 12.0,
    "body_long_pct_um": 4.64,
    "body_short_pct_um": 4.64,
    "head_pct_sqrt_um": 6.3,
}


def _pnp_hand_mv():
    # Is term, with the temperature exponent XTI = 5 (1 + mm_is) from tref = 30 C to 27 C
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    saturation = 0.13 * 1.662e-2 * (1 + 5 * math.log(300.15 / 303.15))

    # beta term, weighted by the base current share of the emitter current at 1 uA (tt)
    base_share = 6.565e-8 / 1.0e-6
    beta = 0.45 * 5.537e-2 * base_share
    return 1e3 * thermal * math.hypot(saturation, beta)


@pytest.mark.parametrize("name", sorted(CARD))
def test_coefficient_matches_card(measured, name):
    tolerance = 3 * measured.relative_error
    assert getattr(measured, name) == pytest.approx(CARD[name], rel=tolerance)


def test_pnp_matches_hand_calculation(measured):
    assert _pnp_hand_mv() == pytest.approx(0.068, rel=0.01)
    assert measured.pnp_mv == pytest.approx(_pnp_hand_mv(), rel=3 * measured.relative_error)


def test_result_names_its_run(measured):
    assert measured.samples == mismatch.SAMPLES == 200
    assert measured.seed == mismatch.SEED
    assert measured.relative_error == pytest.approx(0.0501, rel=1e-3)
    assert measured.standard_error("pfet_g5v0d10v5_mv_um") == pytest.approx(
        measured.pfet_g5v0d10v5_mv_um * measured.relative_error)
    assert measured.passive_samples == 3 * measured.samples
    assert measured.standard_error("body_long_pct_um") == pytest.approx(
        measured.body_long_pct_um * mismatch.relative_error(measured.passive_samples))
    assert measured.threshold("nfet_g5v0d10v5") == measured.nfet_g5v0d10v5_mv_um
    assert (measured.mos_width_um, measured.mos_length_um) == (10, 10)
    assert (measured.resistor_width_um, measured.resistor_long_um,
            measured.resistor_short_um) == (1.41, 100, 10)
    with pytest.raises(ValueError, match="pfet_01v8"):
        measured.threshold("pfet_01v8")


def test_seed_repeats_and_differs(tmp_path):
    first = mismatch.measure(tmp_path / "first", samples=30)
    again = mismatch.measure(tmp_path / "again", samples=30)
    other = mismatch.measure(tmp_path / "other", samples=30, seed=1)
    assert first == again
    assert other.seed == 1
    assert other.nfet_01v8_mv_um != first.nfet_01v8_mv_um


def test_stale_output_is_not_read(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    for group in mismatch.GROUPS:
        names = mismatch.vectors(group, mismatch.group_samples(group, 30))
        mismatch.run_folder(folder, group).mkdir(parents=True, exist_ok=True)
        (mismatch.run_folder(folder, group) / f"{group}.dat").write_text(
            "scale " + " ".join(names) + "\n0 " + " ".join("1.0" for _ in names) + "\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder: "")
    with pytest.raises(spice.SimulationError, match="not written"):
        mismatch.measure(folder, samples=30)
