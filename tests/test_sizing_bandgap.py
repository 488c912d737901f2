import math
import types

import pytest

from ustile.sizing import bandgap, ldo, mismatch, spice

GROUPS = ("ra_top", "ra_bottom", "rb_top", "rb_bottom", "r1")
OFFSET_V = 1e-3
LENGTH_STEP = 0.01
SAMPLES = 30
SEED = 1234
WINDOW_V = 0.03

# 30 samples give the sample sigma a standard error of about 13 %, so the band
# leaves room for one seed's spread and still fails a prediction twice too high
BAND = (0.65, 1.5)

# the kit's mismatch coefficients of each kind of core device; a later .param overrides the card's
MISMATCH = {
    "resistor": ("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_generic_po_head"),
    "pnp": ("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf", "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"),
}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def core(sizing):
    return sizing["result"]["bandgap"]["core"]


@pytest.fixture(scope="module")
def gains(sizing):
    return sizing["result"]["bandgap_figures"]["gains"][27]


def window_deck(blocks, low, high, seed=None, ideal=()):
    """Core netlists of the mapping prefix -> lines on a VREF sweep from low to high, at tt and 27 C.

    The kinds of device in `ideal` ("resistor", "pnp") lose their mismatch.
    """
    lines = [f"* sized bandgap core, {len(blocks)} copies at tt", spice.header("tt", seed=seed)]
    lines += [f".param {name}=0" for kind in ideal for name in MISMATCH[kind]]
    lines += ["vref vref 0 1.2"]
    for block in blocks.values():
        lines += block
    lines += [".control", "option temp=27", f"dc vref {low:.4f} {high:.4f} {bandgap.VREF_STEP_V}"]
    for prefix in blocks:
        for node in bandgap.CORE_NODES:
            probe = "vref" if node == "vref" else prefix + node
            lines.append(f"meas dc {prefix}{node}_27 find v({probe}) "
                         f"when v({prefix}ta)=v({prefix}tbo)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shifted_q1_lines(core, prefix, volts):
    """A core with `volts` in series with Q1's emitter, as if its Vbe were that much higher."""
    lines = bandgap.core_lines(core, prefix)
    q1 = f"x{prefix}q1 0 0 {prefix}qa {bandgap.PNP}"
    assert q1 in lines
    lines[lines.index(q1)] = f"x{prefix}q1 0 0 {prefix}qe {bandgap.PNP}"
    return lines + [f"v{prefix}pnp {prefix}qa {prefix}qe {volts:.9g}"]


def relative_change(core, scale):
    """Unit resistance at the scaled length, as the deck writes it, over the nominal."""
    length = float(f"{core.length_um * scale:.6g}")
    return bandgap.resistance(core.width_um, length) / core.unit_ohm - 1


# offset and resistor runs, one deck

@pytest.fixture(scope="module")
def balanced(core, tmp_path_factory):
    cores = {"nom": (core, 0.0, None), "pos": (core, OFFSET_V, None), "neg": (core, -OFFSET_V, None)}
    for group in GROUPS:
        cores[f"{group}_up"] = (core, 0.0, {group: 1 + LENGTH_STEP})
        cores[f"{group}_down"] = (core, 0.0, {group: 1 - LENGTH_STEP})
    output = spice.run(bandgap.core_deck(cores, "tt", (27,)), tmp_path_factory.mktemp("bandgap_gains"))
    return {prefix: bandgap.read_core(output, prefix, (27,))[27] for prefix in cores}


def test_nominal_core_repeats_the_sizing(balanced, sizing):
    figures = sizing["result"]["bandgap_figures"]
    assert balanced["nom"]["vref"] == pytest.approx(figures["vref_v"], abs=1e-5)
    delta_vbe = balanced["nom"]["qa"] - balanced["nom"]["qb"]
    assert delta_vbe == pytest.approx(figures["delta_vbe_v"], abs=1e-5)


def test_offset_gain_against_linear_model(balanced, gains):
    measured = (balanced["pos"]["vref"] - balanced["neg"]["vref"]) / (2 * OFFSET_V)
    assert measured == pytest.approx(gains["offset"], rel=0.03)


def test_offset_gain_by_hand(balanced, core):
    measured = (balanced["pos"]["vref"] - balanced["neg"]["vref"]) / (2 * OFFSET_V)
    r1 = core.unit_ohm * core.series / core.parallel
    r2 = core.units * core.unit_ohm

    # TA above TB takes Vos / f from Delta Vbe across R1, so VREF falls. The hand
    # figure leaves out the diodes' small-signal resistance, about 9 % here.
    hand = -(1 + r2 / r1) / core.tap_fraction
    assert measured == pytest.approx(hand, rel=0.15)


@pytest.mark.parametrize("group", GROUPS)
def test_resistor_sensitivity_against_linear_model(balanced, core, gains, group):
    up = relative_change(core, 1 + LENGTH_STEP)
    down = relative_change(core, 1 - LENGTH_STEP)
    measured = (balanced[f"{group}_up"]["vref"] - balanced[f"{group}_down"]["vref"]) / (up - down)
    assert measured == pytest.approx(gains[group], rel=0.1)


def test_delta_vbe_by_hand(balanced):
    nominal = balanced["nom"]
    hand = BOLTZMANN * (27 + 273.15) / CHARGE * math.log(8)
    assert nominal["qa"] - nominal["qb"] == pytest.approx(hand, rel=0.02)


# pnp gain, own deck

def test_pnp_gain_against_linear_model(sizing, core, gains, tmp_path_factory):
    centre = sizing["result"]["bandgap_figures"]["vref_v"]
    blocks = {"pos": shifted_q1_lines(core, "pos", OFFSET_V),
              "neg": shifted_q1_lines(core, "neg", -OFFSET_V)}
    output = spice.run(window_deck(blocks, centre - WINDOW_V, centre + WINDOW_V),
                       tmp_path_factory.mktemp("bandgap_pnp"))
    values = {prefix: bandgap.read_core(output, prefix, (27,))[27]["vref"] for prefix in blocks}
    measured = (values["pos"] - values["neg"]) / (2 * OFFSET_V)
    assert measured == pytest.approx(gains["pnp"], rel=0.03)


# resistor and pnp mismatch

@pytest.fixture(scope="module")
def sample_runs(sizing, core, tmp_path_factory):
    """VREF of 30 samples with mismatch on both kinds of device, on one kind alone, and on none."""
    # a window around the sized VREF takes a quarter of the full sweep's time
    centre = sizing["result"]["bandgap_figures"]["vref_v"]
    cores = {f"m{index}": bandgap.core_lines(core, f"m{index}") for index in range(SAMPLES)}
    runs = {"both": (), "resistor": ("pnp",), "pnp": ("resistor",), "none": ("resistor", "pnp")}
    jobs = [(window_deck(cores, centre - WINDOW_V, centre + WINDOW_V, seed=SEED, ideal=ideal),
             tmp_path_factory.mktemp(f"bandgap_mismatch_{kind}")) for kind, ideal in runs.items()]
    outputs = spice.run_all(jobs)
    return {kind: [bandgap.read_core(output, prefix, (27,))[27]["vref"] for prefix in cores]
            for kind, output in zip(runs, outputs)}


@pytest.fixture(scope="module")
def samples(sample_runs):
    return sample_runs["both"]


@pytest.fixture(scope="module")
def predicted(sizing, core, gains):
    coefficients = sizing["coefficients"]
    current = sizing["result"]["bandgap_figures"]["branch_current_a"]
    resistor, _ = ldo.resistor_term(types.SimpleNamespace(coefficients=coefficients), core, current, 27)
    pnp = abs(gains["pnp"]) * coefficients.pnp_mv * 1e-3 * math.sqrt(1 + 1 / 8)
    return {"resistor": resistor, "pnp": pnp}


def test_mismatch_sigma_against_prediction(samples, predicted):
    ratio = mismatch.sigma(samples) / math.hypot(predicted["resistor"], predicted["pnp"])
    assert BAND[0] <= ratio <= BAND[1]


def test_mismatch_mean_stays_at_nominal(samples, balanced):
    spread = mismatch.sigma(samples)
    mean = math.fsum(samples) / len(samples)
    assert abs(mean - balanced["nom"]["vref"]) < 3 * spread / math.sqrt(len(samples))


@pytest.mark.parametrize("term, factor", [
    ("resistor", 2.0),
    pytest.param("pnp", 2.0, marks=pytest.mark.xfail(
        strict=True, reason="the pnp term (about 0.92 mV) is below the resistor term (about 1.07 mV), so "
               "doubling it raises the prediction by only 50 % and leaves the ratio near 0.67")),
    pytest.param("resistor", 0.5, marks=pytest.mark.xfail(
        strict=True, reason="with the two terms close (about 1.07 and 0.92 mV), halving the resistor term "
               "lowers the prediction by only 25 % and leaves the ratio near 1.35")),
    pytest.param("pnp", 0.5, marks=pytest.mark.xfail(
        strict=True, reason="with the two terms close (about 1.07 and 0.92 mV), halving the pnp term "
               "lowers the prediction by only 17 % and leaves the ratio near 1.23")),
])
def test_mismatch_band_fails_a_term_off_by_two(samples, predicted, term, factor):
    wrong = dict(predicted, **{term: predicted[term] * factor})
    ratio = mismatch.sigma(samples) / math.hypot(wrong["resistor"], wrong["pnp"])
    assert not BAND[0] <= ratio <= BAND[1]


def test_no_mismatch_leaves_no_spread(sample_runs):
    # the runs of one kind alone rest on the kit's coefficients being overridden
    assert mismatch.sigma(sample_runs["none"]) < 1e-9
    assert mismatch.sigma(sample_runs["resistor"]) > 1e-4
    assert mismatch.sigma(sample_runs["pnp"]) > 1e-4


@pytest.mark.parametrize("term", ["resistor", "pnp"])
def test_each_term_against_its_own_samples(sample_runs, predicted, term):
    ratio = mismatch.sigma(sample_runs[term]) / predicted[term]
    assert BAND[0] <= ratio <= BAND[1]


@pytest.mark.parametrize("term", ["resistor", "pnp"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_own_samples_fail_a_term_off_by_two(sample_runs, predicted, term, factor):
    ratio = mismatch.sigma(sample_runs[term]) / (predicted[term] * factor)
    assert not BAND[0] <= ratio <= BAND[1]


# reading the runs

def test_balance_outside_the_sweep_fails(tmp_path):
    core = bandgap.Core(5.73, 121.44, 17, 16, 5, 3)
    with pytest.raises(spice.SimulationError):
        output = spice.run(window_deck({"c": bandgap.core_lines(core, "c")}, 1.3, 1.4), tmp_path)
        bandgap.read_core(output, "c", (27,))


def test_missing_core_figures_fail():
    with pytest.raises(spice.SimulationError, match="cvref_27"):
        bandgap.read_core("cta_27 = 0.8\n", "c", (27,))
