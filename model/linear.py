"""A linearised loop on the model's own phase engine.

The bang-bang detector is replaced by fb's phase error itself (s) and the
loop filter by a proportional path: at each rising edge the DCO is set to

    f = N f_ref (1 + g * e_q / T)

where e_q is the error the falling-edge flop holds (the detector's, one
cycle old when its delay is under T/2). Everything else is the model's:
the DCO's phase integrated between changes, the change ctrl_delay after the
edge, fb's edges every N DCO cycles, the decision delay and capture. With
ctrl_delay = a T and a phase step e_0 at k = 0 (the loop at rest before),
to first order in g e / T

    e[k+1] = e[k] - g (1 - a) e[k-L] - g a e[k-L-1]

with L = 1 for a decision delay under T/2 and 2 up to 3T/2; the tests
compare the engine with this recursion's closed form.
"""
import math

from .loop import Loop


class ProportionalLogic:
    """A stand-in for the logic: sets the DCO's frequency itself."""

    def __init__(self, f0, g, t_ref):
        self.f0, self.g, self.T = f0, g, t_ref
        self.f = float(f0)
        self.hold, self.dco_en, self.stall, self.lock, self.state = 0, 1, 0, 0, -1

    def rise(self, e_q):
        self.f = float(self.f0 * (1.0 + self.g * float(e_q) / self.T))

    def sample(self, count):
        pass

    def dco_codes(self):
        return self.f


def step_response(fig, n, g, e0, cycles):
    """Phase error (s) at each of `cycles` reference edges after a phase
    step e0 at edge 0, the DCO at N f_ref until the first update. Uses the
    figures' ctrl_delay, decision_delay, div_delay and det_offset (the
    offset subtracts from the error the logic sees); jitter off."""
    T = 1.0 / fig.f_ref
    f0 = n * fig.f_ref
    lg = ProportionalLogic(f0, g, T)
    L = Loop(fig, n, seed=1, jitter_rms=0.0, logic=lg, detector="linear")
    # fb's edges at the detector e0 after each reference edge, as if the
    # DCO had run at N f_ref before edge 0 (it starts at ctrl_delay with
    # the phase 0; earlier edges are its phase extended backwards)
    L.an.dco_origin = (e0 - fig.div_delay - fig.ctrl_delay) * f0
    L.an.dco_lo = -math.inf
    errs = []
    for _ in range(cycles):
        t = L.t_next
        L.edge(t)
        errs.append(L.an.phase_error(t))
    return errs
