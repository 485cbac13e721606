# ============================================================================
# sar.py                  error and noise model of the offset trim
# ============================================================================

from dataclasses import dataclass

import numpy as np

BITS = 6
FULL_MAGNITUDE = 2**BITS - 1
LSB = 0.25e-6
MIXER_RESISTANCE = 5e3


@dataclass
class Parameters:
    """Block figures at one corner, in SI units."""

    zt: float                     # transimpedance, V/A
    bit_current: np.ndarray       # I_k, bits 0 to 5, A (or parts x 6)
    ota_offset: float = 0.0       # Vos,ota at the OTA input, V
    cmp_offset: float = 0.0       # Vos,cmp, V
    output_noise: float = 0.0     # output noise density, V/rtHz
    noise_bandwidth: float = 0.0  # noise bandwidth seen by the comparator, Hz

    @property
    def offset_gain(self):
        """1 + Rf/Rs, with Rf = Zt and the mixer's Rs."""
        return 1.0 + self.zt / MIXER_RESISTANCE

    @property
    def comparator_noise(self):
        """rms of vn, the output noise that one decision sees."""
        return self.output_noise * np.sqrt(self.noise_bandwidth)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def dac_current(parameters, sign, magnitude):
    """(2s - 1) x sum of b_k x I_k."""
    bits = (np.asarray(magnitude)[..., None] >> np.arange(BITS)) & 1
    total = np.sum(bits * parameters.bit_current, axis=-1)
    return (2 * np.asarray(sign) - 1) * total


def output_voltage(parameters, iin, sign, magnitude):
    """Vout(code) = Zt x (iin - DAC) + (1 + Rf/Rs) x Vos,ota."""
    idac = dac_current(parameters, sign, magnitude)
    return parameters.zt * (iin - idac) + parameters.offset_gain * parameters.ota_offset


def decide(parameters, vout, vn):
    """cmp = [Vout - Vos,cmp + vn > 0]."""
    return (vout - parameters.cmp_offset + vn > 0).astype(int)


# ----------------------------------------------------------------------------
# Search as thule_null_cal runs it
# ----------------------------------------------------------------------------

def search(parameters, iin, rng=None):
    """Final sign and magnitude for each input current.

    The sign is taken at code 0. Each magnitude bit from 5 down to 0 is set
    and kept while the comparator still agrees with the sign. With rng None
    the noise term is zero; otherwise each decision takes its own draw.
    """
    iin = np.atleast_1d(np.asarray(iin, dtype=float))
    sigma = parameters.comparator_noise if rng is not None else 0.0

    def noise():
        return rng.normal(0.0, sigma, iin.shape) if rng is not None else 0.0

    zero = np.zeros(iin.shape, dtype=int)
    sign = decide(parameters, output_voltage(parameters, iin, zero, zero), noise())
    magnitude = zero.copy()

    for bit in range(BITS - 1, -1, -1):
        trial = magnitude | (1 << bit)
        cmp = decide(parameters, output_voltage(parameters, iin, sign, trial), noise())
        magnitude = np.where(cmp == sign, trial, magnitude)

    return sign, magnitude


def signed_code(sign, magnitude):
    """(2s - 1) x magnitude, so that a zero magnitude of either sign is equal."""
    return (2 * np.asarray(sign) - 1) * np.asarray(magnitude)


def residual(parameters, iin, sign, magnitude):
    """Differential output after trim, V."""
    return output_voltage(parameters, iin, sign, magnitude)


# ----------------------------------------------------------------------------
# Forecasts
# ----------------------------------------------------------------------------

def sensitivity(input_noise, bandwidth, snr_db):
    """Smallest rms input current whose SNR in the band reaches snr_db."""
    return input_noise * np.sqrt(bandwidth) * 10 ** (snr_db / 20)


def draw_parts(spreads, count, rng):
    """Parameter sets of count parts drawn from the mismatch samples.

    spreads holds the mismatch samples of the block benches: ota_offset and
    cmp_offset (V), and bit_current (samples x 6, A). Offsets are drawn as
    independent normals, the bit currents from their joint normal, so that a
    shared bias error moves every bit together.
    """
    ota = np.asarray(spreads["ota_offset"])
    cmp = np.asarray(spreads["cmp_offset"])
    bits = np.asarray(spreads["bit_current"])

    return {
        "ota_offset": rng.normal(ota.mean(), ota.std(ddof=1), count),
        "cmp_offset": rng.normal(cmp.mean(), cmp.std(ddof=1), count),
        "bit_current": rng.multivariate_normal(bits.mean(axis=0), np.cov(bits, rowvar=False), count),
    }


def trim_parts(nominal, parts, iin, rng, noisy=True):
    """Residual, sign and magnitude of each drawn part at its own iin.

    Every field of the drawn parameters holds one value a part, so the
    equations above take all parts at once.
    """
    drawn = drawn_parameters(nominal, parts)
    sign, magnitude = search(drawn, iin, rng if noisy else None)
    return residual(drawn, iin, sign, magnitude), sign, magnitude


def drawn_parameters(nominal, parts):
    """Parameters of the drawn parts, with the nominal gain and noise."""
    return Parameters(
        zt=nominal.zt,
        bit_current=parts["bit_current"],
        ota_offset=parts["ota_offset"],
        cmp_offset=parts["cmp_offset"],
        output_noise=nominal.output_noise,
        noise_bandwidth=nominal.noise_bandwidth,
    )


# ----------------------------------------------------------------------------
# Tracking as thule_null_cal runs it after done
# ----------------------------------------------------------------------------

CLOCK_PERIOD = 250e-9
TRACK_PERIOD = 8     # clocks a decision
LAUNCH_PHASE = 0     # cmp_en rises on the falling edge in this phase
READ_PHASE = 1       # the decision is read on the edge that ends this phase


def step_code(sign, magnitude, step):
    """The signed code moved by step (-1, 0 or +1), held at -63 and +63. A
    code that reaches zero keeps its sign; one that leaves zero takes the
    step's."""
    code = np.clip(signed_code(sign, magnitude) + step, -FULL_MAGNITUDE, FULL_MAGNITUDE)
    sign = np.where(code > 0, 1, np.where(code < 0, 0, sign))
    return sign, np.abs(code)


def ramp(iin, slope):
    """Leakage at rising edge k after done: iin + slope x k x T (A, A/s)."""
    return lambda edge: iin + slope * edge * CLOCK_PERIOD


def track(parameters, sign, magnitude, iin, track_level, track_before=1, rng=None):
    """Sign and magnitude after each rising edge of clk from done on.

    Edge 0 is the edge on which done rises. iin(edge) gives the leakage when
    the comparator is clocked on that edge; track_level[edge] is the level of
    track that the edge samples, and track_before the level the edges before
    done sampled. The loop runs register by register:

      tracking  = done and the second synchronizer flop
      phase     counts 0 to 7 while tracking and is 0 otherwise
      cmp_en    rises on the falling edge while tracking in phase 0
      cmp       is latched on the edge that cmp_en opens
      vote      is read on the edge that ends phase 1: a second vote the same
                way steps the code by one, and any second vote clears it

    With rng None the comparator is noiseless; otherwise each decision takes
    its own draw of the output noise that one decision sees.
    """
    sign = np.array(sign, dtype=int, ndmin=1)
    magnitude = np.array(magnitude, dtype=int, ndmin=1)
    sigma = parameters.comparator_noise if rng is not None else 0.0

    sync = [track_before, track_before]
    done = False
    phase = 0
    cmp_en = False
    cmp = np.zeros(sign.shape, dtype=int)
    vote = np.zeros(sign.shape, dtype=int)
    signs, magnitudes = [], []

    for edge, level in enumerate(track_level):
        tracking = done and bool(sync[1])

        # The comparator, clocked on this edge, answers after it.
        latched = cmp
        if cmp_en:
            vn = rng.normal(0.0, sigma, sign.shape) if rng is not None else 0.0
            latched = decide(parameters, output_voltage(parameters, iin(edge), sign, magnitude), vn)

        # Registers take the values from before the edge.
        if tracking and phase == READ_PHASE:
            ballot = 2 * cmp - 1
            step = np.where(vote == ballot, ballot, 0)
            vote = np.where(vote == 0, ballot, 0)
            sign, magnitude = step_code(sign, magnitude, step)
        elif not tracking:
            vote = np.zeros_like(vote)
        phase = (phase + 1) % TRACK_PERIOD if tracking else 0
        sync = [level, sync[0]]
        done = True
        cmp = latched

        # Falling edge
        cmp_en = bool(sync[1]) and phase == LAUNCH_PHASE

        signs.append(sign)
        magnitudes.append(magnitude)

    return np.array(signs), np.array(magnitudes)


def edge_outputs(parameters, iin, signs, magnitudes, block=256):
    """Output at every edge of a track run, V, a row an edge. iin holds the
    leakage at each edge.

    The bit sums take six values a part and edge, so they are formed a block
    of edges at a time to keep long runs of many parts in memory.
    """
    iin = np.asarray(iin, dtype=float)
    outputs = np.empty(np.shape(signs))
    for first in range(0, len(outputs), block):
        rows = slice(first, first + block)
        outputs[rows] = output_voltage(parameters, iin[rows, None], signs[rows], magnitudes[rows])
    return outputs
