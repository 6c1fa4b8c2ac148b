"""Band search (DR-1), cycle by cycle, as the model reads its description.

The RTL does not hold a band search yet; this is written from the plan
(architecture.md, "Sequence", and DR-1 in design-review.md) so that it can
be matched to the RTL when that lands. Every choice the description leaves
open is a parameter or is named below.

- Binary steps: six, one a band bit from bit 5 down. Each sets the trial
  band (the bits kept so far with this bit set) at fine mid-scale, waits
  SETTLE reference cycles, then sums the per-cycle fb edge counts over a
  window of W1 = 64 cycles. A count below W1 means the DCO is slower than
  the target (N * f_ref): the bit is kept. The result b is the highest band
  whose count came out slow, or 0.
- Neighbour step (one window of W2 = 256): for 0 < b < 63 the band above b
  (b + 1, whose W1 count said fast) is counted again at fine mid-scale, and
  the nearer of b (its W1 count, scaled by W2 / W1) and b + 1 (its W2
  count) is kept; a tie keeps b.
- End bands: b = 63 is counted again at fine 1023 and b = 0 at fine 0 (the
  end facing the target), W2 cycles; cal_fail is set only if the target
  lies beyond that end (count still below, or above, W2). Otherwise the end
  band is kept.
- Void windows: a cycle whose count step exceeds STEP_MAX voids the
  window, which restarts (without a new settling wait); VOID_MAX voids in
  one search set cal_fail.
- The search ends with fine at mid-scale (512) for ACQUIRE.

Cycles with no void: 6 * (SETTLE + W1) + SETTLE + W2 = 696.
"""
from dataclasses import dataclass, field

FINE_MID = 512


@dataclass
class BandSearch:
    SETTLE: int = 8
    W1: int = 64
    W2: int = 256
    STEP_MAX: int = 3
    VOID_MAX: int = 4
    # state
    phase: str = "idle"          # idle, bin, nbr, end_hi, end_lo, done
    bit: int = 5
    b: int = 0
    band: int = 32
    fine: int = FINE_MID
    tmr: int = 0
    win: int = 0
    acc: int = 0
    voids: int = 0
    done: bool = False
    cal_fail: bool = False
    counts: dict = field(default_factory=dict)      # (band, fine, window) -> count
    log: list = field(default_factory=list)

    def start(self):
        """Enter the search: the first trial band (bit 5 set)."""
        self.phase, self.bit, self.b = "bin", 5, 0
        self.done, self.cal_fail, self.voids = False, False, 0
        self.counts, self.log = {}, []
        self._set(1 << 5, FINE_MID)

    def _set(self, band, fine):
        self.band, self.fine = band, fine
        self.tmr, self.win, self.acc = 0, 0, 0

    def _window(self):
        return self.W1 if self.phase == "bin" else self.W2

    def step(self, delta):
        """One reference cycle: delta is the fb count step the sequencer
        sees this cycle (the 8-bit difference, as SELFOSC uses it)."""
        if self.phase in ("idle", "done"):
            return
        if self.tmr < self.SETTLE:
            self.tmr += 1
            return
        if delta > self.STEP_MAX:
            self.win, self.acc = 0, 0
            self.voids += 1
            self.log.append(("void", self.band, delta))
            if self.voids >= self.VOID_MAX:
                self._finish(self.band, fail=True)
            return
        self.acc += delta
        self.win += 1
        if self.win < self._window():
            return
        c = self.acc
        self.counts[(self.band, self.fine, self._window())] = c
        self.log.append((self.phase, self.band, self.fine, c))
        if self.phase == "bin":
            if c < self.W1:
                self.b = self.band
            self.bit -= 1
            if self.bit >= 0:
                self._set(self.b | (1 << self.bit), FINE_MID)
            elif self.b == 63:
                self.phase = "end_hi"
                self._set(63, 1023)
            elif self.b == 0:
                self.phase = "end_lo"
                self._set(0, 0)
            else:
                self.phase = "nbr"
                self._set(self.b + 1, FINE_MID)
        elif self.phase == "nbr":
            cb = self.counts[(self.b, FINE_MID, self.W1)] * self.W2 / self.W1
            if abs(c - self.W2) < abs(cb - self.W2):
                self._finish(self.b + 1)
            else:
                self._finish(self.b)
        elif self.phase == "end_hi":
            self._finish(63, fail=c < self.W2)
        elif self.phase == "end_lo":
            self._finish(0, fail=c > self.W2)

    def _finish(self, band, fail=False):
        self.phase, self.done, self.cal_fail = "done", True, bool(fail)
        self.band, self.fine = band, FINE_MID
