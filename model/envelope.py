"""Complex-envelope model of one Libpa mode: AM-AM, AM-PM and drain current.

The drive is x = sqrt(P_avail / 1 mW) and the output y = sqrt(P_out / 1 mW),
so x and y are amplitudes whose squares read in mW.

    AM-AM   u(x) = G x (1 + e x^2)
            y(x) = u / (1 + (u / y_sat)^(2 p))^(1 / (2 p))
    AM-PM   phi(x) = phi_0 + S(x; alpha_1, beta_1) + S(x; alpha_2, beta_2)
            S(x; alpha, beta) = alpha x^2 / (1 + beta x^2)
    current i(x) = c_0 + c_1 y(x) + c_2 y(x)^2 + c_3 y(x)^3 + c_4 y(x)^4

The first line is a Rapp limiter behind a gain-expansion term: a class AB
stage gains as its conduction angle grows (e > 0) before it runs out of
swing at y_sat. S is Saleh's phase term, and two of them let the phase
rise while the gain expands and fall back as the stage compresses. The
drain current is a polynomial in the drive taken through the AM-AM curve,
because a class AB or B stage draws in step with its output swing and
saturates with it, which a polynomial in x itself cannot follow. Compression is read against the
gain at the lowest drive of the sweep that the model was fitted to, as the
transistor sweeps read it.
"""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class ModeModel:
    name: str
    gain: float
    expansion: float
    y_sat: float
    smoothness: float
    phase_0: float = 0.0
    phase_alpha_1: float = 0.0
    phase_beta_1: float = 0.0
    phase_alpha_2: float = 0.0
    phase_beta_2: float = 0.0
    current: list = field(default_factory=list)
    supply_v: float = 1.5
    drive_min_dbm: float = -21.0
    drive_max_dbm: float = 12.0
    reference: str = "lowest"

    # AM-AM

    def amplitude(self, x):
        x = np.asarray(x, dtype=float)
        u = self.gain * x * (1.0 + self.expansion * x**2)
        p2 = 2.0 * self.smoothness
        return u / (1.0 + np.abs(u / self.y_sat) ** p2) ** (1.0 / p2)

    def pout_dbm(self, pavail_dbm):
        return 20.0 * np.log10(self.amplitude(drive(pavail_dbm)))

    def gain_db(self, pavail_dbm):
        return self.pout_dbm(pavail_dbm) - np.asarray(pavail_dbm, dtype=float)

    # AM-PM

    def phase_deg(self, pavail_dbm):
        x2 = drive(pavail_dbm) ** 2
        return (self.phase_0 + saleh(x2, self.phase_alpha_1, self.phase_beta_1)
                + saleh(x2, self.phase_alpha_2, self.phase_beta_2))

    # drain current and efficiency

    def current_ma(self, pavail_dbm):
        return np.polyval(self.current[::-1], self.amplitude(drive(pavail_dbm)))

    def de_pct(self, pavail_dbm):
        pout_mw = 10.0 ** (self.pout_dbm(pavail_dbm) / 10.0)
        return 100.0 * pout_mw / (self.supply_v * self.current_ma(pavail_dbm))

    # compression

    def p1db(self, step_db=0.01):
        """Returns (P_avail, P_out) in dBm where the gain first falls 1 dB
        below the reference gain, after the reference."""
        pavail = np.arange(self.drive_min_dbm, self.drive_max_dbm + step_db / 2, step_db)
        gains = self.gain_db(pavail)
        start = int(np.argmax(gains)) if self.reference == "peak" else 0
        target = gains[start] - 1.0
        below = np.nonzero(gains[start:] < target)[0]
        if below.size == 0:
            raise ValueError(
                f"{self.name}: the model never compresses by 1 dB below its {self.reference} gain "
                f"({gains[start]:.2f} dB) between {self.drive_min_dbm:g} and {self.drive_max_dbm:g} dBm available")
        i = start + below[0]
        pin = bisect(pavail[i - 1], pavail[i], lambda middle: self.gain_db(middle) < target)
        return pin, float(self.pout_dbm(pin))

    def ampm_at_p1db(self):
        """Phase at P1dB against the phase at the lowest drive, in degrees."""
        pin, _ = self.p1db()
        return float(self.phase_deg(pin) - self.phase_deg(self.drive_min_dbm))

    # drive for an output power

    def drive_for(self, pout_dbm, step_db=0.01):
        """Available power in dBm that gives pout_dbm on the rising part of
        the fitted drive range, or None when the mode does not reach it."""
        pavail = np.arange(self.drive_min_dbm, self.drive_max_dbm + step_db / 2, step_db)
        pouts = self.pout_dbm(pavail)
        rising = np.maximum.accumulate(pouts)
        above = np.nonzero(rising >= pout_dbm)[0]
        if above.size == 0:
            return None
        i = above[0]
        if i == 0:
            return float(pavail[0]) if pouts[0] == pout_dbm else None
        return bisect(pavail[i - 1], pavail[i], lambda middle: self.pout_dbm(middle) >= pout_dbm)


def bisect(low, high, past):
    """Narrows [low, high] to where past(x) turns true, past(high) being true."""
    for _ in range(40):
        middle = 0.5 * (low + high)
        if past(middle):
            high = middle
        else:
            low = middle
    return float(0.5 * (low + high))


def saleh(x2, alpha, beta):
    return alpha * x2 / (1.0 + beta * x2)


def drive(pavail_dbm):
    return np.sqrt(10.0 ** (np.asarray(pavail_dbm, dtype=float) / 10.0))


def best_mode(models, pout_dbm):
    """Returns (name, DE %) of the mode that reaches pout_dbm with the higher
    drain efficiency, or (None, None) when no mode reaches it."""
    best = (None, None)
    for model in models:
        pin = model.drive_for(pout_dbm)
        if pin is None:
            continue
        de = float(model.de_pct(pin))
        if best[1] is None or de > best[1]:
            best = (model.name, de)
    return best


def average_de(models, low_dbm=-6.0, high_dbm=10.0, step_db=1.0):
    """Mean drain efficiency over the output powers from low to high, each
    taken in the better mode. Returns (mean, [(pout, mode, de), ...])."""
    points = []
    for pout in np.arange(low_dbm, high_dbm + step_db / 2, step_db):
        name, de = best_mode(models, pout)
        if name is None:
            raise ValueError(f"{pout:g} dBm output is reached by neither mode")
        points.append((float(pout), name, de))
    return float(np.mean([de for _, _, de in points])), points
