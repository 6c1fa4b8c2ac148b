"""The analog side that the logic bench closes its loops around.

Event-driven at the level of the DCO's edges, in seconds, with no simulator
in it: the cocotb harness (harness.py) feeds it the logic's outputs and
writes the clocks it makes into the logic.

- DCO: f(band, fine, gear, up, dn) from the figures file's band table and
  (fine: the code the DAC adds up from the logic's thermometer selects seg
  and binary LSBs fine_lo, unpack_ctl)
  proportional steps (model.dco.Dco); its phase is integrated exactly
  between code changes (model.dco.PhaseTrack). It runs while dco_en and
  bias_en are 1 and starts at a random fraction of a cycle (fixed seed).
- CML /2: while hold = 1 (and bias_en) the latch pair self-oscillates at
  the figures' f_osc (its output frequency); otherwise it toggles on each
  DCO rising edge unless cml_pd = 1.
- TSPC /2: toggles on each DCO rising edge while tspc_en = 1.
- clkmux (ip/clkmux.spice): a = CML path, b = TSPC path, sel = sel_tspc,
  rst_n = mux_rst_n. Each side: a rising-edge flop takes its request, a
  falling-edge flop on the same clock makes the enable; req_a = not sel_e
  and not en_b, req_b = sel_e and not en_a, sel_e = sel and rst_n;
  rst_n = 0 sets en_a and clears en_b at once. y = a.en_a + b.en_b.
- /2 to clk_q on y's rising edges.
- div456 (ip/div456.spice) on clk_q's rising edges: msel and stall each
  through two flops; the state s counts 0 .. M-1 and wraps when
  s >= M-1; a retimed stall holds s at the wrap; fb = [s in {0, 1}] one
  clock later. It starts in a random state (fixed seed) unless a case
  sets it; a case may also set the DCO's starting phase (dco_start), to
  line a run up with the model's (model/loop.py).
- The dividers' delay (figures) is added to clk_q and fb alike: fb here is
  fb at the detector and at the logic.
- Detector: at a reference rising edge t, early = fb's level at
  t + offset - j, j a normal sample of the jitter figure (fixed seed), as
  model/loop.py reads it; the decision reaches the logic decision_delay
  after t.

Control changes take effect at the time given to set_controls (the
harness passes the reference edge plus the logic's ctrl_delay). Internal
events are processed in time order by advance(); each clk_q or fb change
goes to an output queue with its time.
"""
import math
from collections import deque

from model.dco import Dco, PhaseTrack, dac_code

# the logic's outputs that the analog side takes: seg is the DAC's 15
# thermometer selects (segment k as bit k-1), fine_lo its six binary LSBs
CTL_FIELDS = ("band", "seg", "fine_lo", "up", "dn", "gear", "dco_en", "hold", "tspc_en",
              "sel_tspc", "cml_pd", "mux_rst_n", "msel", "stall", "bias_en")
# widths, MSB first, as tb_logic.sv packs ctl
CTL_WIDTHS = (6, 15, 6, 1, 1, 2, 1, 1, 1, 1, 1, 1, 2, 1, 1)


def unpack_ctl(word):
    """The ctl bus of tb_logic.sv as a dict, with fine: the code the DAC
    adds up from the selects and the binary LSBs (model.dco.dac_code)."""
    out = {}
    shift = sum(CTL_WIDTHS)
    for name, w in zip(CTL_FIELDS, CTL_WIDTHS):
        shift -= w
        out[name] = (word >> shift) & ((1 << w) - 1)
    out["fine"] = dac_code(out["fine_lo"], out["seg"])
    return out


def is_therm(seg):
    """seg (15 selects, segment k as bit k-1) is a thermometer pattern:
    segments 1 to n on and the rest off, for some n from 0 to 15."""
    return seg & (seg + 1) == 0


class Div456:
    """ip/div456.spice on clk_q's rising edges."""

    def __init__(self, s=0):
        self.s = s & 7
        self.fb = 0
        self.m_r = [2, 2]       # msel through two flops (first, second)
        self.st_r = [0, 0]      # stall through two flops

    def clock(self, msel, stall):
        m1, m0 = (self.m_r[1] >> 1) & 1, self.m_r[1] & 1
        st = self.st_r[1]
        s = self.s
        s2, s1, s0 = (s >> 2) & 1, (s >> 1) & 1, s & 1
        wrap = (s2 and (s1 or s0 or not m1)) or (s1 and s0 and not (m1 or m0))
        self.fb = 1 if s in (0, 1) else 0
        self.s = (s if st else 0) if wrap else (s + 1) & 7
        self.m_r = [msel & 3, self.m_r[0]]
        self.st_r = [stall & 1, self.st_r[0]]
        return self.fb


class Analog:
    def __init__(self, fig, rng, jitter_rms=None):
        self.fig = fig
        self.rng = rng
        self.dco = Dco.from_figures(fig)
        self.dd = fig.div_delay
        self.jit = fig.jitter_rms if jitter_rms is None else jitter_rms
        self.c = {"band": 32, "fine": 512, "up": 0, "dn": 0, "gear": 0, "dco_en": 0, "hold": 0,
                  "tspc_en": 0, "sel_tspc": 0, "cml_pd": 0, "mux_rst_n": 0, "msel": 2,
                  "stall": 0, "bias_en": 0}
        self.t = 0.0                 # time of the last event processed
        self.track = None            # DCO phase (cycles)
        self.dco_k = 0               # next DCO rising edge: phase dco_k
        self.dco_edges = 0           # DCO rising edges so far
        self.so = None               # CML self-oscillation phase (cycles)
        self.so_k = 0                # next half-edge: phase so_k / 2
        self.a = 0                   # CML path level
        self.b = 0                   # TSPC /2 level
        self.fa1, self.en_a, self.fb1, self.en_b = 1, 1, 0, 0
        self.y = 0
        self.clk_q = 0
        self.div = Div456(int(rng.integers(0, 6)))
        self.out = deque()           # (t, "q" | "f", level)
        self.fb_hist = deque(maxlen=32)   # (t, level) of fb at the detector
        self.fb_level0 = 0
        self.both = 0                # control sets with up and dn both 1
        self.f_osc = fig.f_osc
        self.dco_start = None        # DCO phase at its start (cycles); None: drawn

    # ----------------------------------------------------------- controls
    def _dco_freq(self):
        c = self.c
        up, dn = c["up"], c["dn"]
        if up and dn:
            up = dn = 0
        return self.dco.freq(c["band"], c["fine"], c["gear"], up, dn)

    def set_controls(self, t, new):
        """The logic's outputs from time t on."""
        if t < self.t - 1e-18:
            raise RuntimeError(f"control change at {t!r} s before the last event at {self.t!r} s")
        self.t = max(self.t, t)
        old = self.c
        c = dict(old)
        c.update(new)
        self.c = c
        if c["up"] and c["dn"]:
            self.both += 1
        so_on = c["hold"] and c["bias_en"]
        so_was = old["hold"] and old["bias_en"]
        if so_on and not so_was:
            self.so = PhaseTrack(t, -float(self.rng.uniform(0.0, 0.5)), self.f_osc)
            self.so_k = 0
        elif so_was and not so_on:
            self.so = None
        run = c["dco_en"] and c["bias_en"]
        ran = old["dco_en"] and old["bias_en"]
        if run and not ran:
            th0 = -float(self.rng.uniform(0.0, 1.0))
            if self.dco_start is not None:
                th0 = self.dco_start
            self.track = PhaseTrack(t, th0, self._dco_freq())
            self.dco_k = 0
        elif ran and not run:
            self.track = None
        elif run:
            self.track.set_freq(t, self._dco_freq())
        if not c["mux_rst_n"]:
            self.fa1, self.en_a, self.fb1, self.en_b = 1, 1, 0, 0
        self._mux_out(t)

    # ----------------------------------------------------------- edges
    def _cml_divides(self):
        c = self.c
        return c["bias_en"] and not c["hold"] and not c["cml_pd"]

    def _sides(self, t, da, db):
        """a and/or b toggle at t (da, db: 0 or 1)."""
        sel_e = self.c["sel_tspc"] and self.c["mux_rst_n"]
        req_a = int(not sel_e and not self.en_b)
        req_b = int(sel_e and not self.en_a)
        if da:
            self.a ^= 1
            if self.c["mux_rst_n"]:
                if self.a:
                    self.fa1 = req_a
                else:
                    self.en_a = self.fa1
        if db:
            self.b ^= 1
            if self.c["mux_rst_n"]:
                if self.b:
                    self.fb1 = req_b
                else:
                    self.en_b = self.fb1
        self._mux_out(t)

    def _mux_out(self, t):
        y = (self.a & self.en_a) | (self.b & self.en_b)
        if y and not self.y:
            self._clkq_toggle(t)
        self.y = y

    def _clkq_toggle(self, t):
        self.clk_q ^= 1
        self.out.append((t + self.dd, "q", self.clk_q))
        if self.clk_q:
            fb_old = self.div.fb
            fb = self.div.clock(self.c["msel"], self.c["stall"])
            if fb != fb_old:
                self.out.append((t + self.dd, "f", fb))
                if len(self.fb_hist) == self.fb_hist.maxlen:
                    self.fb_level0 = self.fb_hist[0][1]
                self.fb_hist.append((t + self.dd, fb))

    def next_time(self):
        """Time of the next internal event, or inf."""
        tn = math.inf
        if self.track is not None:
            tn = self.track.time_at(float(self.dco_k))
        if self.so is not None:
            tn = min(tn, self.so.time_at(self.so_k * 0.5))
        return tn

    def step(self):
        """Process the next internal event."""
        td = self.track.time_at(float(self.dco_k)) if self.track is not None else math.inf
        ts = self.so.time_at(self.so_k * 0.5) if self.so is not None else math.inf
        if td <= ts:
            self.t = td
            self.dco_k += 1
            self.dco_edges += 1
            self._sides(td, 1 if self._cml_divides() else 0, 1 if self.c["tspc_en"] else 0)
        else:
            self.t = ts
            self.so_k += 1
            self._sides(ts, 1, 0)

    def advance(self, limit):
        """Process internal events before limit until an output is queued."""
        while not self.out:
            if self.next_time() >= limit:
                return
            self.step()

    # ----------------------------------------------------------- detector
    def fb_level_at(self, x):
        lvl = self.fb_level0
        for t, v in self.fb_hist:
            if t <= x:
                lvl = v
            else:
                break
        return lvl

    def decide(self, t_ref):
        """The detector's decision for the reference edge at t_ref."""
        j = float(self.rng.normal()) * self.jit if self.jit > 0 else 0.0
        return self.fb_level_at(t_ref + self.fig.det_offset - j)

    def dco_freq_now(self, t):
        return self.track.freq_at(t) if self.track is not None else 0.0

    def dco_phase(self, t):
        """DCO phase in cycles at t (continuous while it runs), or None."""
        return self.track.theta(t) if self.track is not None else None
