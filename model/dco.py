"""The DCO: its frequency from the codes, and its phase in time.

    f(band, fine, gear, up, dn) = (f0[band] + (f1[band] - f0[band]) * fine / 1023)
                                  * (1 + p[gear] * (up - dn))

f0 and f1 are the band's frequencies at fine 0 and fine 1023 (the dco
bench's table), so the fine gain of a band is (f1 - f0) / 1023 per code,
taken as constant across the DAC. The DAC takes the code as its six
binary LSBs and 15 thermometer selects (dac_code sums them as it does). p[gear] is the proportional step of the
DAC's up/dn segment as a share of f, for the gear the logic drives
(gear 00, 01, 10, 11). up and dn are never both 1 (the RTL drives one, the
other or neither).

The phase is counted in DCO cycles. It is piecewise linear in time: the
frequency holds between code changes, which the logic makes once a
reference cycle, ctrl_delay after the reference edge.
"""
import bisect

import numpy as np

FINE_MAX = 1023


def dac_code(fine_lo, seg):
    """The code the DAC adds up, in fine LSB: 64 units for every one of
    the 15 thermometer selects at 1 (seg, bit k-1 for segment k) and the
    six binary LSBs fine_lo."""
    if not (0 <= fine_lo < 64) or not (0 <= seg < 1 << 15):
        raise ValueError(f"DAC inputs out of range: fine_lo {fine_lo}, seg {seg:#x}")
    return 64 * bin(seg).count("1") + fine_lo


class Dco:
    def __init__(self, f_fine0, f_fine1023, prop_step):
        self.f0 = np.asarray(f_fine0, dtype=float)
        self.f1 = np.asarray(f_fine1023, dtype=float)
        self.p = np.asarray(prop_step, dtype=float)
        if len(self.f0) != len(self.f1) or len(self.p) != 4:
            raise ValueError("band table lengths differ, or prop_step is not four gears")

    @classmethod
    def from_figures(cls, fig):
        return cls(fig.f_fine0, fig.f_fine1023, fig.prop_step)

    def freq(self, band, fine, gear=0, up=0, dn=0):
        if up and dn:
            raise ValueError("up and dn together: the logic never drives both")
        if not (0 <= band < len(self.f0)) or not (0 <= fine <= FINE_MAX) or not (0 <= gear <= 3):
            raise ValueError(f"code out of range: band {band}, fine {fine}, gear {gear}")
        f = self.f0[band] + (self.f1[band] - self.f0[band]) * fine / FINE_MAX
        return float(f * (1.0 + self.p[gear] * (int(up) - int(dn))))

    def centre(self, band):
        return float((self.f0[band] + self.f1[band]) / 2)

    def fine_for(self, band, f):
        """The (real) fine code that gives f in band at rest (no up/dn)."""
        return float((f - self.f0[band]) / (self.f1[band] - self.f0[band]) * FINE_MAX)


class PhaseTrack:
    """Phase (cycles) of an oscillator whose frequency changes at given
    times and holds between them: theta(t) = th_i + f_i (t - t_i) on
    [t_i, t_i+1). Changes must come in time order. Before the first change
    the first segment's frequency is extended backwards."""

    KEEP = 64

    def __init__(self, t0, theta0, f):
        if not f > 0:
            raise ValueError(f"frequency {f!r} is not positive")
        self.t = [float(t0)]
        self.th = [float(theta0)]
        self.f = [float(f)]

    def set_freq(self, t, f):
        if not f > 0:
            raise ValueError(f"frequency {f!r} is not positive")
        if t < self.t[-1]:
            raise ValueError(f"change at {t!r} s is before the last one at {self.t[-1]!r} s")
        if f == self.f[-1]:
            return
        th = self.theta(t)
        if t == self.t[-1]:
            self.f[-1] = float(f)
            return
        self.t.append(float(t))
        self.th.append(th)
        self.f.append(float(f))
        if len(self.t) > 2 * self.KEEP:
            del self.t[:self.KEEP], self.th[:self.KEEP], self.f[:self.KEEP]

    def freq_at(self, t):
        i = max(0, bisect.bisect_right(self.t, t) - 1)
        return self.f[i]

    def theta(self, t):
        i = max(0, bisect.bisect_right(self.t, t) - 1)
        return self.th[i] + self.f[i] * (t - self.t[i])

    def time_at(self, theta):
        """The time at which the phase reaches theta (the phase only rises)."""
        i = max(0, bisect.bisect_right(self.th, theta) - 1)
        return self.t[i] + (theta - self.th[i]) / self.f[i]
