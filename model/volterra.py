# -----------------------------------------------------------------------------
# volterra.py  REAM mixer kernels, IIP3, gain and offset
# -----------------------------------------------------------------------------
"""Weakly nonlinear model of the REAM mixer.

The RF pair M1/M2 is taken per device as

    i1 = g1*vg + g2*vg**2 + g3*vg**3 + y_gs*vg*vs + y_gt*vg*vt

with vg its gate, vs the common source node CS and vt the drain side (the
TIA input, through the held switch), all as small signals. The injection
pair M7/M8 draws a2*(vj1**2 + vj2**2) out of CS, with vj = +-c*vd/2 and c the
coupling ratio from the RF gates to the injection gates (small in test mode).

For a differential gate drive vd the pair's own even-order current is
g2*vd**2/2 made in the channels, and the injection draws a2*c**2*vd**2/2 out
of CS. The two reach CS through different transimpedances (z_ch for current
made in the channels, z_dr for current drawn at CS), because the channel
current also returns through the drains. CS and the drains then carry the
second-order kernels

    Ks(w) = z_ch(w)*g2/2 + z_dr(w)*a2*cc/2
    Kt(w) = t_ch(w)*g2/2 + t_dr(w)*a2*cc/2

with cc = |c|**2 at f2 - f1 and c**2 at 2 f_RF. The third-order differential
current at 2 f1 - f2 is V1**2*conj(V2)*B with

    B = 3*g3/16 + y_gs*(Ks(f1 - f2)/2 + Ks(2 f1)/4) + y_gt*(Kt(f1 - f2)/2 + Kt(2 f1)/4)

(A High IIP2 and IIP3 CMOS Down-Conversion Active Mixer, Section II, for
the injected interaction term). The beat enters 2 f1 - f2 at f1 - f2, a
negative frequency, so its kernel there is the conjugate of the AC run's at
+5 MHz; 2 f2 - f1 takes it as it is.

Each block's third-order term is carried as r = P*F2/F1**2, its IM3 phasor
P against its fundamentals F1 and F2, which is phase-free for a memoryless
block and adds over a cascade of weak nonlinearities. The core's own r
comes from a two-tone run of the core netlist under sign-off, because the
quad mixes the pair's even-order common-mode current into IM3 as well as
making its own; the quad's term is that run less the transconductor's r.
IIP3 is read as the twotone bench reads it, from each product against its
neighbouring tone at the output.

The injection ratio k_act/k_need is taken on the chain. With s the injection
strength over the present one (a2 scaled by s), only the transconductor's r
moves, so each product's r at the output is

    r(s) = r(1) + (s - 1)*(r_gm(1) - r_gm(0))*F

with r(1) the chain's present r and F the follower factor of that product.
The quad's term and the TIA's stay as they are. s_need is the s at which the
larger of w*|r(s)| over both products is least, w being the bench's factor
that reads each product against its near tone, so s_need is also where the
model's IIP3 is highest, and k_act/k_need = 1/s_need.
"""
import math
from dataclasses import dataclass

# ============================================================================
# Units and the bench's source
# ============================================================================
SOURCE_OHM = 100.0


def emf_per_tone(p_tone_dbm):
    """Differential EMF amplitude of one tone, for its available power into
    the 100 ohm differential source."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (p_tone_dbm / 10))


def intercept_dbm(p_tone_dbm, ratio):
    if not ratio or not math.isfinite(abs(ratio)):
        raise ValueError(f"third-order ratio {ratio} has no intercept")
    return p_tone_dbm - 10 * math.log10(abs(ratio))


# ============================================================================
# Transconductor with injection
# ============================================================================
@dataclass
class Pair:
    """M1/M2 per device and M7/M8 per device, from DC sweeps in place."""
    g1:   float
    g2:   float
    g3:   float
    y_gs: float
    y_gt: float
    a2:   float


@dataclass
class Network:
    """Transimpedances to CS (z) and to the drain common mode (t), for current
    made in the pair's channels (ch) and drawn at CS (dr), at f2 - f1 (low)
    and 2 f_RF (high), as volts per ampere of total current. Current drawn
    at CS pulls it down, so z_dr is near -z_ch at the beat."""
    z_ch_low:  complex
    z_ch_high: complex
    z_dr_low:  complex
    z_dr_high: complex
    t_ch_low:  complex
    t_ch_high: complex
    t_dr_low:  complex
    t_dr_high: complex


def second_order(pair, z_ch, z_dr, cc):
    return z_ch * pair.g2 / 2 + z_dr * pair.a2 * cc / 2


def kernels(pair, network, coupling):
    """CS and drain kernels at f2 - f1 and 2 f_RF."""
    beat, double = abs(coupling) ** 2, coupling ** 2
    return {"source_low":  second_order(pair, network.z_ch_low, network.z_dr_low, beat),
            "source_high": second_order(pair, network.z_ch_high, network.z_dr_high, double),
            "drain_low":   second_order(pair, network.t_ch_low, network.t_dr_low, beat),
            "drain_high":  second_order(pair, network.t_ch_high, network.t_dr_high, double)}


def third_order(pair, network, coupling, product="low"):
    """The bracket B of the differential third-order current. The lower
    product (2 f1 - f2) sees the beat at f1 - f2, turned over."""
    k = kernels(pair, network, coupling)
    source, drain = k["source_low"], k["drain_low"]
    if product == "low":
        source, drain = source.conjugate(), drain.conjugate()
    elif product != "high":
        raise ValueError(f"unknown product {product}")
    return (3 * pair.g3 / 16
            + pair.y_gs * (source / 2 + k["source_high"] / 4)
            + pair.y_gt * (drain / 2 + k["drain_high"] / 4))


def gm_ratio(pair, network, coupling, gate_amplitude, product="low"):
    """r of the transconductor for a differential gate amplitude per tone."""
    if pair.g1 <= 0:
        raise ValueError("transconductance must be positive")
    return third_order(pair, network, coupling, product) * gate_amplitude ** 2 / pair.g1


def injection_ratio(pair, network, coupling):
    """k_act/k_need of the pair alone: the injection present over the
    injection that brings B of the lower product nearest zero. B is linear in
    the injection strength s (a2*|c|**2 scaled), B(s) = B(0) + s*(B(1) - B(0)),
    and the best real s is the one of least |B|."""
    bare = third_order(pair, network, 0.0)
    step = third_order(pair, network, coupling) - bare
    return 1 / null_strength([(bare + step, step)])


def null_strength(lines, weights=None):
    """The real injection strength s that brings the largest of the weighted
    |r(s)| = w*|r(1) + (s - 1)*step| lowest, over every line (r(1), step).

    Each |r| is convex in s, so the least of their largest lies at one line's
    own least or where two lines cross, and every such point is tried."""
    weights = [1.0] * len(lines) if weights is None else list(weights)
    if not lines or len(weights) != len(lines):
        raise ValueError("the third-order terms of the null are missing")
    lines = [(complex(present), complex(step)) for present, step in lines]
    values = [value for line in lines for value in line] + [complex(weight) for weight in weights]
    if not all(math.isfinite(abs(value)) for value in values):
        raise ValueError("the third-order terms of the null are not finite")
    if any(step == 0 for _, step in lines) or any(weight <= 0 for weight in weights):
        raise ValueError("the injection does not reach every third-order term")

    def largest(offset):
        return max(weight * abs(present + offset * step) for (present, step), weight in zip(lines, weights))

    # Each line's own least
    offsets = [-(present * step.conjugate()).real / abs(step) ** 2 for present, step in lines]

    # Crossings of two lines, w1**2 |a1 + u b1|**2 = w2**2 |a2 + u b2|**2
    for index, ((first, first_step), first_weight) in enumerate(zip(lines, weights)):
        for (second, second_step), second_weight in list(zip(lines, weights))[index + 1:]:
            square = first_weight ** 2 * abs(first_step) ** 2 - second_weight ** 2 * abs(second_step) ** 2
            linear = 2 * (first_weight ** 2 * (first * first_step.conjugate()).real
                          - second_weight ** 2 * (second * second_step.conjugate()).real)
            constant = first_weight ** 2 * abs(first) ** 2 - second_weight ** 2 * abs(second) ** 2
            if square != 0:
                discriminant = linear ** 2 - 4 * square * constant
                if discriminant >= 0:
                    offsets += [(-linear + sign * math.sqrt(discriminant)) / (2 * square) for sign in (1, -1)]
            elif linear != 0:
                offsets.append(-constant / linear)

    strength = 1 + min(offsets, key=largest)
    if strength == 0:
        raise ValueError("no injection is needed, so the ratio is undefined")
    return strength


# ============================================================================
# Cascade
# ============================================================================
def follower_factor(transimpedance, product="low"):
    """What a block's r becomes behind the TIA, T(product) T(far tone) / T(near tone)**2,
    with T by role: the products low and high and the tones tone1 and tone2."""
    if product == "low":
        return transimpedance["low"] * transimpedance["tone2"] / transimpedance["tone1"] ** 2
    if product == "high":
        return transimpedance["high"] * transimpedance["tone1"] / transimpedance["tone2"] ** 2
    raise ValueError(f"unknown product {product}")


def chain_ratio(core, tia, follower):
    """r of the chain: the core's behind the TIA, and the TIA's own."""
    return core * follower + tia


def bench_factor(transimpedance, product="low"):
    """The twotone bench reads each product against its neighbouring tone,
    |P|/|F_near| = |r|*|F_near/F_far|, and behind the TIA the tones stand as
    its transimpedances."""
    if product == "low":
        return abs(transimpedance["tone1"] / transimpedance["tone2"])
    if product == "high":
        return abs(transimpedance["tone2"] / transimpedance["tone1"])
    raise ValueError(f"unknown product {product}")


@dataclass
class Chain:
    """Everything that IIP3 at one tone level needs."""
    p_tone_dbm:  float
    gate_gain:   complex       # differential gate per differential EMF at f_RF
    coupling:    complex       # injection gate drive per gate drive at f_RF
    pair:        Pair
    network:     Network
    core_ratio:  dict          # r of the core run (pair and quad), by product, at block_dbm
    tia_ratio:   dict          # r of the TIA alone, by product, at block_dbm
    transimpedance: dict       # TIA transimpedance at the products and tones
    block_dbm:   float         # tone level of the core and TIA block runs

    def scaled(self, ratio):
        """Block ratios grow as the tone power."""
        return ratio * 10 ** ((self.p_tone_dbm - self.block_dbm) / 10)

    def gate_amplitude(self):
        return abs(self.gate_gain) * emf_per_tone(self.p_tone_dbm)

    def ratios(self, product):
        """r of each part at the output: the transconductor from the kernels,
        the core from its run, the quad as the core less the transconductor,
        the TIA from its run, and the chain."""
        gm = gm_ratio(self.pair, self.network, self.coupling, self.gate_amplitude(), product)
        core = self.scaled(self.core_ratio[product])
        follower = follower_factor(self.transimpedance, product)
        tia = self.scaled(self.tia_ratio[product])
        return {"gm":    gm * follower,
                "quad":  (core - gm) * follower,
                "core":  core * follower,
                "tia":   tia,
                "chain": chain_ratio(core, tia, follower)}

    def injection_lines(self):
        """The chain's r at the present injection and its change per unit of
        injection strength, by product. Only the transconductor's term moves
        with the injection, so the quad's and the TIA's stay as they are."""
        amplitude = self.gate_amplitude()
        lines = {}
        for product in ("low", "high"):
            step = (gm_ratio(self.pair, self.network, self.coupling, amplitude, product)
                    - gm_ratio(self.pair, self.network, 0.0, amplitude, product))
            lines[product] = (self.ratios(product)["chain"],
                              step * follower_factor(self.transimpedance, product))
        return lines

    def injection_ratio(self):
        """k_act/k_need of the chain: the injection present over the injection
        at which the chain's IIP3, read as the bench reads it, is highest."""
        lines = self.injection_lines()
        weights = [bench_factor(self.transimpedance, product) for product in lines]
        return 1 / null_strength(list(lines.values()), weights)

    def iip3(self):
        """IIP3 of the chain and of each part alone, the lower product, in dBm."""
        low, high = self.ratios("low"), self.ratios("high")
        factors = {"low": bench_factor(self.transimpedance, "low"),
                   "high": bench_factor(self.transimpedance, "high")}
        parts = {}
        for name in low:
            # A part with no third-order term at all has no intercept.
            if name != "chain" and low[name] == 0 and high[name] == 0:
                parts[name] = math.inf
                continue
            parts[name] = min(intercept_dbm(self.p_tone_dbm, low[name] * factors["low"]),
                              intercept_dbm(self.p_tone_dbm, high[name] * factors["high"]))
        return parts


# ============================================================================
# Gain and offset
# ============================================================================
def conversion_gain_db(rf_current_per_pin, quad_conversion, transimpedance_if):
    """IF differential voltage over RF differential pin voltage."""
    return 20 * math.log10(abs(rf_current_per_pin) * quad_conversion * abs(transimpedance_if))


def offset_sigma(contributions):
    """Output offset sigma from independent (sigma, gain) pairs."""
    return math.sqrt(sum((sigma * gain) ** 2 for sigma, gain in contributions))
