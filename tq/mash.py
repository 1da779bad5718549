from dataclasses import dataclass

import numpy as np

FRAC_BITS = 20
ACC_BITS = FRAC_BITS + 1  # the input carries one more LSB that is always 1
MODULUS = 1 << ACC_BITS
P_RESET = 23


@dataclass(frozen=True)
class State:
    """Everything tq_mash holds apart from p, as the co-simulation wrapper presets it."""
    acc1: int = 0
    acc2: int = 0
    acc3: int = 0
    carry2_d: int = 0
    carry3_d: int = 0
    carry3_dd: int = 0

    @property
    def carry_word(self):
        """The wrapper's +carry plusarg: {carry3_dd, carry3_d, carry2_d}."""
        return (self.carry3_dd << 2) | (self.carry3_d << 1) | self.carry2_d


def frac_word(fraction):
    """The 20-bit channel fraction nearest to a fraction in [0, 1)."""
    word = int(round(fraction * (1 << FRAC_BITS)))
    if not 0 <= word < (1 << FRAC_BITS):
        raise ValueError(f"fraction {fraction} is outside [0, 1)")
    return word


def modulator_input(frac):
    """Accumulator input: the fraction word with its extra LSB set."""
    if not 0 <= frac < (1 << FRAC_BITS):
        raise ValueError(f"frac word {frac} is not a {FRAC_BITS}-bit value")
    return 2 * frac + 1


def ratio(frac, nint=P_RESET):
    """Mean division ratio N that the modulator produces."""
    return nint + modulator_input(frac) / MODULUS


def step(frac, state, nint=P_RESET):
    """One div edge, written as the RTL does it; returns (p, next state)."""
    x = modulator_input(frac)
    sum1 = state.acc1 + x
    carry1, sum1 = sum1 >> ACC_BITS, sum1 & (MODULUS - 1)
    sum2 = state.acc2 + sum1
    carry2, sum2 = sum2 >> ACC_BITS, sum2 & (MODULUS - 1)
    sum3 = state.acc3 + sum2
    carry3, sum3 = sum3 >> ACC_BITS, sum3 & (MODULUS - 1)
    out = carry1 + carry2 - state.carry2_d + carry3 - 2 * state.carry3_d + state.carry3_dd
    return nint + out, State(sum1, sum2, sum3, carry2, carry3, state.carry3_d)


def run(frac, count, nint=P_RESET, state=State()):
    """p after each of count div edges from state, and the state after the last.

    Closed form of step(): each accumulator is a running sum taken modulo 2^21,
    and its carries are the steps of the running sum's quotient.
    """
    x = modulator_input(frac)
    if count <= 0:
        return np.zeros(0, dtype=np.int64), state
    if count > 1 << 40:
        raise ValueError("count too large for 64-bit running sums")
    n = np.arange(1, count + 1, dtype=np.int64)

    total1 = state.acc1 + n * x
    sum1 = total1 & (MODULUS - 1)
    carry1 = np.diff(total1 >> ACC_BITS, prepend=state.acc1 >> ACC_BITS)

    total2 = state.acc2 + np.cumsum(sum1)
    sum2 = total2 & (MODULUS - 1)
    carry2 = np.diff(total2 >> ACC_BITS, prepend=0)

    total3 = state.acc3 + np.cumsum(sum2)
    sum3 = total3 & (MODULUS - 1)
    carry3 = np.diff(total3 >> ACC_BITS, prepend=0)

    carry2_hist = np.concatenate(([state.carry2_d], carry2[:-1]))
    carry3_hist = np.concatenate(([state.carry3_dd, state.carry3_d], carry3))
    out = (carry1 + carry2 - carry2_hist
           + carry3 - 2 * carry3_hist[1:-1] + carry3_hist[:-2])

    last = State(int(sum1[-1]), int(sum2[-1]), int(sum3[-1]),
                 int(carry2[-1]), int(carry3[-1]), int(carry3_hist[-2]))
    return nint + out, last


def sequence(frac, count, nint=P_RESET, state=State()):
    """p after each of count div edges from state (zero state by default)."""
    return run(frac, count, nint, state)[0]


def state_after(frac, cycles, nint=P_RESET):
    """State after a number of div edges from reset, to preset a later run."""
    return run(frac, cycles, nint)[1]


def cumulative_phase(p, n_ratio):
    """Excess of the divided edges over the mean ratio, in periods of I.

    Element k is sum(p[:k] - N), so it has one more element than p and starts
    at zero. Edge k of a run that started on an ideal edge then lies this many
    periods of I late against an ideal divide-by-N clock.
    """
    p = np.asarray(p, dtype=float)
    return np.concatenate(([0.0], np.cumsum(p - n_ratio)))


def plusargs(frac, nint=P_RESET, start=0):
    """Plusargs for tq_mash_cosim that continue the reference from edge start.

    The first div edge after reset then gives sequence(frac, ...)[start], and
    p holds the modulus of edge start - 1 (or nint) until that edge.
    """
    state = state_after(frac, start, nint)
    p_start = int(sequence(frac, start, nint)[-1]) if start else nint
    return [f"+nint={nint}", f"+frac={frac}",
            f"+acc1={state.acc1}", f"+acc2={state.acc2}", f"+acc3={state.acc3}",
            f"+carry={state.carry_word}", f"+p_start={p_start}"]
