# -----------------------------------------------------------------------------
# test_model.py  Volterra model and its block readers
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas.rawio import MeasurementError
from model import blocks, volterra

G1 = 3.5e-3


def quiet_network(value=0.0):
    return volterra.Network(*([complex(value)] * 8))


TILTED = {"low": 1000.0, "tone1": 900.0 - 100j, "tone2": 800.0 - 200j, "high": 700.0 - 300j}


def chain(pair, network, coupling=0.0, gate_gain=1.0, core=0.0, tia=0.0, flat=True):
    transimpedance = dict.fromkeys(("low", "tone1", "tone2", "high"), 1000.0) if flat else TILTED
    return volterra.Chain(p_tone_dbm=-27, gate_gain=gate_gain, coupling=coupling, pair=pair,
                          network=network, core_ratio={"low": core, "high": core},
                          tia_ratio={"low": tia, "high": tia}, transimpedance=transimpedance,
                          block_dbm=-27)


# ============================================================================
# Closed forms
# ============================================================================
def test_pure_cubic_pair_meets_closed_form():
    g3 = -5.8e-3
    pair = volterra.Pair(g1=G1, g2=0.0, g3=g3, y_gs=0.0, y_gt=0.0, a2=0.0)
    # i1 - i2 = g1 vd + (g3/4) vd^3, so A^2 = (4/3) g1 / (g3/4) at the gates
    amplitude_squared = 16 / 3 * abs(G1 / g3)
    expected = 10 * math.log10(amplitude_squared / (8 * 100) / 1e-3)
    assert chain(pair, quiet_network(), core=1e-3).iip3()["gm"] == pytest.approx(expected, abs=0.1)


def test_gate_gain_of_two_lowers_iip3_by_6db():
    pair = volterra.Pair(g1=G1, g2=0.0, g3=-5.8e-3, y_gs=0.0, y_gt=0.0, a2=0.0)
    unity = chain(pair, quiet_network(), core=1e-3).iip3()["gm"]
    doubled = chain(pair, quiet_network(), gate_gain=2.0, core=1e-3).iip3()["gm"]
    assert unity - doubled == pytest.approx(20 * math.log10(2), abs=0.01)


def test_interaction_term_by_hand():
    pair = volterra.Pair(g1=G1, g2=2.4e-3, g3=-5.8e-3, y_gs=-5.7e-3, y_gt=1.7e-4, a2=1.07e-2)
    network = volterra.Network(z_ch_low=100 + 5j, z_ch_high=7 - 7j, z_dr_low=-103 + 8j,
                               z_dr_high=-0.6 + 7.5j, t_ch_low=-20 + 7j, t_ch_high=-0.7 + 7.6j,
                               t_dr_low=-97 + 86j, t_dr_high=0.46 - 0.07j)
    c = 0.9 - 0.05j
    source_low = (100 + 5j) * 2.4e-3 / 2 + (-103 + 8j) * 1.07e-2 * abs(c) ** 2 / 2
    source_high = (7 - 7j) * 2.4e-3 / 2 + (-0.6 + 7.5j) * 1.07e-2 * c ** 2 / 2
    drain_low = (-20 + 7j) * 2.4e-3 / 2 + (-97 + 86j) * 1.07e-2 * abs(c) ** 2 / 2
    drain_high = (-0.7 + 7.6j) * 2.4e-3 / 2 + (0.46 - 0.07j) * 1.07e-2 * c ** 2 / 2
    # 2 f1 - f2 takes the beat at f1 - f2, the conjugate of the +5 MHz run
    low = (3 * -5.8e-3 / 16 - 5.7e-3 * (source_low.conjugate() / 2 + source_high / 4)
           + 1.7e-4 * (drain_low.conjugate() / 2 + drain_high / 4))
    high = (3 * -5.8e-3 / 16 - 5.7e-3 * (source_low / 2 + source_high / 4)
            + 1.7e-4 * (drain_low / 2 + drain_high / 4))
    assert volterra.third_order(pair, network, c, "low") == pytest.approx(low, rel=1e-12)
    assert volterra.third_order(pair, network, c, "high") == pytest.approx(high, rel=1e-12)


def test_beat_kernel_against_a_simulated_product():
    # v*s with s a filtered v**2, computed on a grid: the product at
    # 2 f1 - f2 must match the bracket's beat and sum terms with y_gs = 1.
    samples, cycles = 4096, np.arange(4096) / 4096
    first, second = 0.7 * np.exp(0.3j), 0.5 * np.exp(-0.8j)

    def transfer(frequency):
        return 1 / (1 + 1j * frequency / 3.0)

    drive = (np.real(first * np.exp(2j * np.pi * 10 * cycles))
             + np.real(second * np.exp(2j * np.pi * 15 * cycles)))
    filtered = np.real(np.fft.ifft(np.fft.fft(drive ** 2) * transfer(np.fft.fftfreq(samples, 1 / samples))))

    def phasor(bin_):
        return 2 * np.mean(drive * filtered * np.exp(-2j * np.pi * bin_ * cycles))

    # the network as the AC runs give it: the beat at +5 and the sum at 2 f1
    for product, bin_, sum_bin in (("low", 5, 20), ("high", 20, 30)):
        network = volterra.Network(transfer(5.0), transfer(sum_bin), 0, 0, 0, 0, 0, 0)
        pair = volterra.Pair(g1=1.0, g2=2.0, g3=0.0, y_gs=1.0, y_gt=0.0, a2=0.0)
        bracket = volterra.third_order(pair, network, 0.0, product)
        tones = first ** 2 * second.conjugate() if product == "low" else second ** 2 * first.conjugate()
        # i1 - i2 = y_gs vd vs with vs = (g2/2) H(v**2), which is drive*filtered
        assert bracket * tones == pytest.approx(phasor(bin_), rel=1e-9)


def test_drawn_current_opposes_channel_current():
    # Equal and opposite transimpedances and a2 |c|^2 = g2 cancel the beat.
    pair = volterra.Pair(g1=G1, g2=2.4e-3, g3=0.0, y_gs=-5.0e-3, y_gt=0.0, a2=2.4e-3)
    network = volterra.Network(100, 0, -100, 0, 0, 0, 0, 0)
    assert abs(volterra.third_order(pair, network, 1.0)) < 1e-15
    assert abs(volterra.third_order(pair, network, 0.0)) > 1e-4


# ============================================================================
# Injection null
# ============================================================================
def test_injection_at_the_null_cancels_the_third_order_term():
    pair = volterra.Pair(g1=G1, g2=2.4e-3, g3=-5.8e-3, y_gs=-5.7e-3, y_gt=0.0, a2=1.0e-2)
    network = volterra.Network(100, 0, -100, 0, 0, 0, 0, 0)
    # B(c) = 3 g3/16 + y_gs (100 g2/2 - 100 a2 c^2/2)/2 = 0
    bare = 3 * pair.g3 / 16 + pair.y_gs * 100 * pair.g2 / 4
    c = math.sqrt(bare / (pair.y_gs * 100 * pair.a2 / 4))
    assert abs(volterra.third_order(pair, network, c)) < 1e-15
    assert volterra.injection_ratio(pair, network, c) == pytest.approx(1.0, rel=1e-9)
    assert volterra.injection_ratio(pair, network, c / math.sqrt(2)) == pytest.approx(0.5, rel=1e-9)


def test_injection_that_cannot_reach_fails():
    pair = volterra.Pair(g1=G1, g2=2.4e-3, g3=-5.8e-3, y_gs=-5.7e-3, y_gt=0.0, a2=0.0)
    with pytest.raises(ValueError):
        volterra.injection_ratio(pair, quiet_network(), 0.9)


# ============================================================================
# Chain null
# ============================================================================
NULL_PAIR    = volterra.Pair(g1=G1, g2=2.4e-3, g3=-5.8e-3, y_gs=-5.7e-3, y_gt=0.0, a2=1.0e-2)
NULL_NETWORK = volterra.Network(100, 0, -100, 0, 0, 0, 0, 0)


def pair_null_chain(quad=(0.0, 0.0), tia=(0.0, 0.0), flat=True):
    """A chain whose pair alone nulls both products at the present injection,
    with quad and TIA terms given as multiples of the bare pair's r at the
    output, by product."""
    bare = 3 * NULL_PAIR.g3 / 16 + NULL_PAIR.y_gs * 100 * NULL_PAIR.g2 / 4
    coupling = math.sqrt(bare / (NULL_PAIR.y_gs * 100 * NULL_PAIR.a2 / 4))
    model = chain(NULL_PAIR, NULL_NETWORK, coupling, flat=flat)
    follower = {product: volterra.follower_factor(model.transimpedance, product) for product in ("low", "high")}
    reference = {product: bare * model.gate_amplitude() ** 2 / G1 for product in ("low", "high")}
    for index, product in enumerate(("low", "high")):
        model.core_ratio[product] = quad[index] * reference[product]
        model.tia_ratio[product] = tia[index] * reference[product] * follower[product]
    return model


def test_pair_at_its_null_leaves_the_chain_at_its_null():
    model = pair_null_chain()
    assert model.injection_ratio() == pytest.approx(1.0, rel=1e-9)
    assert volterra.injection_ratio(model.pair, model.network, model.coupling) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("flat", [True, False])
def test_quad_term_moves_the_chain_null(flat):
    # r(s) = r0 (1 - s) + 0.25 r0 is zero at s = 1.25, while the pair alone
    # nulls at s = 1
    model = pair_null_chain(quad=(0.25, 0.25), flat=flat)
    assert model.injection_ratio() == pytest.approx(0.8, rel=1e-9)
    assert volterra.injection_ratio(model.pair, model.network, model.coupling) == pytest.approx(1.0, rel=1e-9)
    lines = model.injection_lines()
    for present, step in lines.values():
        assert abs(present + 0.25 * step) < 1e-12 * abs(step)


def test_turned_quad_term_moves_the_null_the_other_way():
    assert pair_null_chain(quad=(-0.25, -0.25)).injection_ratio() == pytest.approx(1 / 0.75, rel=1e-9)
    assert pair_null_chain(quad=(-0.25, -0.25)).injection_ratio() != pytest.approx(0.8, rel=0.1)


def test_tia_term_moves_the_chain_null():
    assert pair_null_chain(tia=(0.25, 0.25)).injection_ratio() == pytest.approx(0.8, rel=1e-9)
    assert pair_null_chain(quad=(0.5, 0.5), tia=(-0.25, -0.25)).injection_ratio() == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("quad", [(0.0, 0.5), (0.5, 0.0)])
def test_null_weighs_both_products_in_either_order(quad):
    # own nulls at s = 1 and s = 1.5, equal and least between them
    assert pair_null_chain(quad=quad).injection_ratio() == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_null_holds_down_the_larger_term(order):
    # |1 - u| and |3u| cross at u = 0.25, where the larger is least; least
    # squares would give u = 0.1
    lines = [(1.0, -1.0), (0.0, -3.0)][::order]
    assert volterra.null_strength(lines) == pytest.approx(1.25, rel=1e-12)
    # 2 |1 - u| and |u| cross at u = 2/3
    lines, weights = [(1.0, -1.0), (0.0, -1.0)][::order], [2.0, 1.0][::order]
    assert volterra.null_strength(lines, weights) == pytest.approx(5 / 3, rel=1e-12)


def test_null_of_known_complex_lines():
    # |1 + 1j - 2u| and |1 - 1j + 2j u| are equal at every u, least at u = 0.5
    assert volterra.null_strength([(1 + 1j, -2), (1 - 1j, 2j)]) == pytest.approx(1.5, rel=1e-12)
    assert volterra.null_strength([(1 - 1j, 2j), (1 + 1j, -2)]) == pytest.approx(1.5, rel=1e-12)
    # a quadrature residue cannot be reached by a real step, and is left
    assert volterra.null_strength([(0.5j, -1)]) == pytest.approx(1.0, rel=1e-12)
    # the larger line's own least, where the other stays under it
    assert volterra.null_strength([(2 + 1j, -1), (0.1, -0.1)]) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("quad", [(0.3 + 0.2j, -0.1j), (-0.1j, 0.3 + 0.2j)])
def test_chain_iip3_is_highest_at_the_null(quad):
    # behind a tilted TIA with quadrature terms, the bench-read IIP3 of the
    # chain at s_need stands above its neighbours
    model = pair_null_chain(quad=quad, flat=False)
    lines = model.injection_lines()
    weights = {product: volterra.bench_factor(model.transimpedance, product) for product in lines}

    def iip3(strength):
        return min(volterra.intercept_dbm(-27, (present + (strength - 1) * step) * weights[product])
                   for product, (present, step) in lines.items())

    need = 1 / model.injection_ratio()
    assert iip3(1.0) == pytest.approx(model.iip3()["chain"], abs=1e-9)
    assert iip3(need) > iip3(need - 1e-3) and iip3(need) > iip3(need + 1e-3)


@pytest.mark.parametrize("lines", [[], [(1e-3, 0.0), (2e-3, 0.0)], [(math.nan, 1.0)],
                                   [(1e-3, complex(math.inf, 0))], [(1.0, 1.0)]])
def test_degenerate_null_fails(lines):
    # the last needs no injection at all, so k_act/k_need has no value
    with pytest.raises(ValueError):
        volterra.null_strength(lines)


def test_chain_without_injection_fails():
    model = pair_null_chain(quad=(0.25, 0.25))
    model.pair = volterra.Pair(g1=G1, g2=2.4e-3, g3=-5.8e-3, y_gs=-5.7e-3, y_gt=0.0, a2=0.0)
    with pytest.raises(ValueError):
        model.injection_ratio()
    model = pair_null_chain()
    model.core_ratio["high"] = math.nan
    with pytest.raises(ValueError):
        model.injection_ratio()


# ============================================================================
# Cascade
# ============================================================================
@pytest.mark.parametrize("turn", [1j, -1j, -0.5, 0.5])
def test_quad_term_is_the_core_run_less_the_transconductor(turn):
    # The core run holds the transconductor's term and the quad's; the quad
    # comes out as exactly the phasor put in, whichever way it stands.
    pair = volterra.Pair(g1=G1, g2=0.0, g3=-5.8e-3, y_gs=0.0, y_gt=0.0, a2=0.0)
    gm = chain(pair, quiet_network(), core=1.0).ratios("low")["gm"]
    quad = turn * gm
    parts = chain(pair, quiet_network(), core=gm + quad).ratios("low")
    assert parts["quad"] == pytest.approx(quad, rel=1e-12)
    assert parts["chain"] == pytest.approx(gm + quad, rel=1e-12)


@pytest.mark.parametrize("core, tia", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_opposed_core_and_tia_cancel_in_either_order(core, tia):
    # 2e-3 against -1e-3 leaves 1e-3, 3 dB of intercept above the larger alone
    pair = volterra.Pair(g1=G1, g2=0.0, g3=-5.8e-3, y_gs=0.0, y_gt=0.0, a2=0.0)
    parts = chain(pair, quiet_network(), core=core, tia=tia).iip3()
    assert parts["chain"] - min(parts["core"], parts["tia"]) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert parts["chain"] == pytest.approx(-27 - 10 * math.log10(1e-3), abs=1e-9)


def test_bench_reads_each_product_against_its_near_tone():
    # Core tones of unit phasor and IM3 of r behind a tilted TIA: F1 = T1,
    # F2 = T2, P_low = r T_low. The bench's IIP3 is P + (dB|F1| - dB|P_low|)/2.
    pair = volterra.Pair(g1=G1, g2=0.0, g3=-5.8e-3, y_gs=0.0, y_gt=0.0, a2=0.0)
    model = chain(pair, quiet_network(), core=1e-3, flat=False)
    low, high = 1e-3 * TILTED["low"], 1e-3 * TILTED["high"]
    expected = min(-27 + (20 * math.log10(abs(TILTED["tone1"])) - 20 * math.log10(abs(low))) / 2,
                   -27 + (20 * math.log10(abs(TILTED["tone2"])) - 20 * math.log10(abs(high))) / 2)
    assert model.iip3()["chain"] == pytest.approx(expected, abs=1e-9)


def test_block_ratios_scale_with_tone_power():
    pair = volterra.Pair(g1=G1, g2=0.0, g3=-5.8e-3, y_gs=0.0, y_gt=0.0, a2=0.0)
    model = chain(pair, quiet_network(), core=1e-3, tia=2e-3)
    reference = model.iip3()
    model.p_tone_dbm = -37
    assert model.iip3()["core"] == pytest.approx(reference["core"], abs=1e-9)
    assert model.iip3()["chain"] == pytest.approx(reference["chain"], abs=1e-9)


def test_follower_factor_of_a_flat_tia_is_one():
    flat = dict.fromkeys(("low", "tone1", "tone2", "high"), 1000.0 + 200j)
    assert volterra.follower_factor(flat, "low") == pytest.approx(1.0)
    assert volterra.follower_factor(flat, "high") == pytest.approx(1.0)


def test_follower_factor_of_a_tilted_tia():
    tilted = {"low": 1000.0, "tone1": 900.0 - 100j, "tone2": 800.0 - 200j, "high": 700.0 - 300j}
    expected = 1000.0 * (800.0 - 200j) / (900.0 - 100j) ** 2
    assert volterra.follower_factor(tilted, "low") == pytest.approx(expected)
    with pytest.raises(ValueError):
        volterra.follower_factor(tilted, "middle")


def test_zero_ratio_has_no_intercept():
    with pytest.raises(ValueError):
        volterra.intercept_dbm(-27, 0.0)


# ============================================================================
# Block results
# ============================================================================
def cubic_tones(a1, a3, amplitude, f_if=10e6):
    time = np.linspace(0, 300e-9, 60001)
    x = amplitude * (np.cos(2 * np.pi * f_if * time) + np.cos(2 * np.pi * (f_if + 5e6) * time))
    return time, a1 * x + a3 * x ** 3


def test_tone_ratio_of_a_cubic():
    a1, a3, amplitude = 2.0, -0.5, 0.1
    ratios = blocks.tone_ratios(*cubic_tones(a1, a3, amplitude))
    # the fundamental carries the cubic's own 9/4 a3 A^3
    expected = 3 / 4 * a3 * amplitude ** 3 / (a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    assert ratios["low"] == pytest.approx(expected, rel=1e-4)
    assert ratios["high"] == pytest.approx(expected, rel=1e-4)
    turned = blocks.tone_ratios(*cubic_tones(a1, -a3, amplitude))
    assert turned["low"].real > 0 > ratios["low"].real
    moved = blocks.tone_ratios(*cubic_tones(a1, a3, amplitude, 30e6), 30e6)
    assert moved["low"] == pytest.approx(expected, rel=1e-4)


def test_taylor_of_a_known_polynomial():
    step = np.linspace(-60e-3, 60e-3, 61)
    current = 6.7e-4 + 3.5e-3 * step + 2.4e-3 * step ** 2 - 5.8e-3 * step ** 3
    g1, g2, g3 = blocks.taylor(step, current)
    assert (g1, g2, g3) == pytest.approx((3.5e-3, 2.4e-3, -5.8e-3), rel=1e-6)


def test_sweep_off_the_operating_point_fails():
    step = np.linspace(0, 60e-3, 61)
    with pytest.raises(MeasurementError):
        blocks.taylor(step, step)


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.pair_from_sweeps(tmp_path, 10e-3)
    with pytest.raises(MeasurementError):
        blocks.network(tmp_path, "normal")


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "model_op.txt").write_text(" vdd quad_p vdd quad_n\n 1.8 6.7e-4 1.8 oops\n")
    with pytest.raises(MeasurementError):
        blocks.operating_point(tmp_path)
    (tmp_path / "model_m1.txt").write_text("-0.06 1e-4\n-0.05\n")
    with pytest.raises(MeasurementError):
        blocks.read_sweep(tmp_path / "model_m1.txt")


def test_named_complex_and_real_columns(tmp_path):
    path = tmp_path / "model_tia_ac.txt"
    path.write_text(" frequency zt zt frequency zin zin\n"
                    " 5e6 -4.7e3 9.6e2 5e6 50 2.4\n"
                    " 1e7 -4.2e3 1.7e3 1e7 51 4.4\n")
    scale, vectors = blocks.read_named(path)
    assert scale[1] == 1e7
    assert vectors["zt"][1] == complex(-4.2e3, 1.7e3)
    assert vectors["zin"][0] == complex(50, 2.4)
    path.write_text(" vdd quad_p vdd quad_n\n 1.8 6.7e-4 1.8 6.6e-4\n")
    _, vectors = blocks.read_named(path)
    assert vectors["quad_n"][0] == 6.6e-4


# ============================================================================
# Core run
# ============================================================================
def write_core(folder, mode, phases, ratio, beat=0.0, drop=None):
    """Core output current of a cubic-free block whose IM3 is a given r,
    with a beat that turns over with tone 1."""
    time = np.linspace(0, 400e-9, 160001)
    tone1, tone2 = 1e-4 * np.exp(0.4j), 1e-4 * np.exp(-1.1j)
    for phase in phases:
        first = tone1 * (1 if phase == 0 else -1)
        low = ratio * first ** 2 / tone2
        high = ratio * tone2 ** 2 / first
        current = sum(np.real(value * np.exp(2j * np.pi * frequency * time))
                      for value, frequency in ((first, 10e6), (tone2, 15e6), (low, 5e6), (high, 20e6),
                                               (beat * tone2 * np.conj(first) / abs(first), 5e6)))
        if phase != drop:
            np.savetxt(folder / f"model_core_{mode}_{phase}.txt", np.column_stack((time, current)))


@pytest.mark.parametrize("ratio", [2e-3 * np.exp(1.2j), -3e-3 + 1e-3j])
def test_core_ratio_from_the_pair_and_the_single_run(tmp_path, ratio):
    write_core(tmp_path, "normal", (0, 180), ratio, beat=5e-3)
    write_core(tmp_path, "test", (0,), ratio)
    assert blocks.core_ratios(tmp_path, "normal")["low"] == pytest.approx(ratio, rel=1e-4)
    assert blocks.core_ratios(tmp_path, "normal")["high"] == pytest.approx(ratio, rel=1e-4)
    assert blocks.core_ratios(tmp_path, "test")["low"] == pytest.approx(ratio, rel=1e-4)


def test_beat_needs_the_pair(tmp_path):
    # one run alone would read the beat into 2 f1 - f2
    write_core(tmp_path, "test", (0,), 2e-3, beat=5e-3)
    assert abs(blocks.core_ratios(tmp_path, "test")["low"] - 2e-3) > 1e-3


def test_missing_core_run_fails(tmp_path):
    write_core(tmp_path, "normal", (0, 180), 2e-3, drop=180)
    with pytest.raises(MeasurementError):
        blocks.core_ratios(tmp_path, "normal")
    with pytest.raises(MeasurementError):
        blocks.core_ratios(tmp_path, "middle")


def write_impedance(folder, value):
    (folder / "model_tia_rf.txt").write_text(f" frequency zin zin\n 2.41e9 {value.real:.9e} {value.imag:.9e}\n")


def test_tia_input_capacitance(tmp_path):
    capacitance = 3e-12
    admittance = 1 / 51 + 2j * np.pi * 2.41e9 * capacitance
    write_impedance(tmp_path, 1 / admittance)
    assert blocks.tia_input_capacitance(tmp_path, 2.41e9) == pytest.approx(capacitance, rel=1e-6)
    write_impedance(tmp_path, 10 + 30j)
    with pytest.raises(MeasurementError):
        blocks.tia_input_capacitance(tmp_path, 2.41e9)
    (tmp_path / "model_tia_rf.txt").unlink()
    with pytest.raises(MeasurementError):
        blocks.tia_input_capacitance(tmp_path, 2.41e9)


# ============================================================================
# Core of the netlist under sign-off
# ============================================================================
DRAWN = """* extracted
.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
X0 OP QP dp VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=5 l=0.15
X1 dp QP OP VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=7 as=10 ps=20 w=5 l=0.15
X2 OP QP dp VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=5 l=0.3
X3 CS xgm_d78 sky130_fd_pr__res_generic_po w=1 l=4
Cw0 QP dp 9.7e-15
.ends
"""


def test_fingers_join_either_way_round(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(DRAWN)
    lines = blocks.core_block(cells)
    assert lines[0] == ".subckt ream_core_block op on gp gn jp jn qp qn vbg vbj cs igt vss"
    assert lines[-1] == ".ends ream_core_block"
    # X1 is X0 turned round, and both are written with dp, the first name,
    # as drain: X0's areas swap sides and add to X1's
    assert "x0 dp qp op vss sky130_fd_pr__nfet_01v8_lvt w=10 nf=2 ad=5 as=11 pd=13 ps=25 l=0.15" in lines
    # a finger of another length stays apart
    assert "x2 dp qp op vss sky130_fd_pr__nfet_01v8_lvt w=5 nf=1 ad=2 as=1 pd=6 ps=5 l=0.3" in lines
    assert "cw0 qp dp 9.7e-15" in lines
    assert "x3 cs xgm_d78 sky130_fd_pr__res_generic_po w=1 l=4" in lines


def test_schematic_core_is_kept_as_written(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS\n"
                     "xgm DP DN GP GN JP JN VBG VBJ CS IGT VSS ream_gm\n"
                     "xquad DP DN QP QN OP ON VSS ream_quad\n.ends\n")
    assert blocks.core_block(cells)[1:3] == ["xgm dp dn gp gn jp jn vbg vbj cs igt vss ream_gm",
                                             "xquad dp dn qp qn op on vss ream_quad"]


def test_core_block_needs_the_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ream_tia a b\n.ends\n")
    with pytest.raises(MeasurementError):
        blocks.core_block(cells)
    cells.write_text(DRAWN.replace("ad=1 pd=5", "ad=1 m=2 pd=5", 1))
    with pytest.raises(MeasurementError):
        blocks.core_block(cells)


def test_tia_common_mode_behind_the_input_resistance(tmp_path):
    # R' = 240 ohm in parallel with 160 pF, behind 51 ohm per side
    shared = 1 / (1 / 240 + 2j * np.pi * 5e6 * 160e-12)
    value = 51 + 2 * shared
    (tmp_path / "model_tia_cm.txt").write_text(f" frequency zcm zcm\n 5e6 {value.real:.9e} {value.imag:.9e}\n")
    assert blocks.tia_common_mode(tmp_path, 51) == pytest.approx((240, 160e-12), rel=1e-6)


@pytest.mark.parametrize("value", [40 - 20j, 300 + 50j])
def test_tia_common_mode_that_no_load_gives_fails(tmp_path, value):
    (tmp_path / "model_tia_cm.txt").write_text(f" frequency zcm zcm\n 5e6 {value.real:.9e} {value.imag:.9e}\n")
    with pytest.raises(MeasurementError):
        blocks.tia_common_mode(tmp_path, 51)
