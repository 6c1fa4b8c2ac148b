"""The loop, one step a reference cycle.

Each reference cycle k, with its rising edge at t_k and falling edge at
t_k + T/2, in this order:

0. The loss timers (model.lor) take the fb_clk and clk_q edges since the
   last rising edge; if the clk_q timer flags a loss there, up and dn fall
   at that clk_q edge plus ctrl_delay (holdover).
1. Rising edge: the logic (sequencer, loop filter, lock detector, band
   search) steps on what its flops hold: e_q, the decision captured at the
   last falling edge, and the fb count taken at the last falling edge
   (damlock_sync2: falling then rising edge). Its outputs reach the analog
   side ctrl_delay later: the DCO's frequency changes at t_k + ctrl_delay.
2. The detector samples fb's level at t_k + offset: early = 1 when fb is
   high there, that is when fb's rising edge at the detector came before
   the reference edge by more than -offset (fb is high for 2 clk_q periods,
   8 DCO cycles, after its rising edge: ip/div456.spice). fb at the
   detector is the DCO's count edge delayed by the dividers' delay. Random
   jitter, when given, moves each cycle's fb edge by a normal sample of
   jitter_rms: it is an input estimate, not simulated device noise.
3. The decision is ready decision_delay after t_k. At the falling edge the
   one flop e_q takes the latest decision that is ready (DR-7): a delay
   under T/2 gives one cycle of latency, a longer one two.
4. Falling edge: the fb edge count (fb edges at the detector so far) is
   sampled for the next rising edge, and the falling-edge stall flop
   (N = 24) takes its value, effective ctrl_delay later.

The DCO's phase is integrated exactly between code changes (dco.PhaseTrack);
fb's rising edges are the DCO phases origin + m * N. While hold = 1 the CML
self-oscillates at f_osc and fb is f_osc / 12 (the CML output through the
TSPC /2 and /6).

REALIGN (ip/div456.spice): stall is retimed by two clk_q flops, so fb can
still rise up to the third clk_q edge after stall rises and not after;
after stall falls, fb rises at the fourth clk_q edge (two retiming flops,
the counter's wrap to 0, the registered fb output).

What the model does not hold: the DCO's start drift and settling
(docs/notes/dco-settling.md), the fine DAC's nonlinearity (the fine gain is
constant in a band), the reference's own noise, supply and temperature
drift, and any analog block's noise other than the jitter input.
"""
import math
from collections import deque
from dataclasses import replace

import numpy as np

from .bandsearch import BandSearch
from .dco import Dco, PhaseTrack, dac_code
from .dlf import GSTEP_RESET, DlfParams, LockState, dlf_next, dlf_rail, dlf_regear, dlf_reset, lock_next
from .lor import Domain, Lorlim

# sequencer states: the RTL's codes (rtl/damlock_seq.sv)
(IDLE, BIAS, SELFOSC, DECIDE, START, TSPC_EN, TSPC_SW, TSPC_PD, REALIGN, ACQUIRE, TRACK, BAND,
 HOLD, QUALIFY) = range(14)
NAMES = ["IDLE", "BIAS", "SELFOSC", "DECIDE", "START", "TSPC_EN", "TSPC_SW", "TSPC_PD",
         "REALIGN", "ACQUIRE", "TRACK", "BAND", "HOLD", "QUALIFY"]
ARMED = (REALIGN, ACQUIRE, TRACK, HOLD, QUALIFY)     # a loss goes to HOLD

N_MSEL = {16: 0, 20: 1, 24: 2}
Q_LIM = {0: 6, 1: 7, 2: 9, 3: 9}     # the clk_q timer's limit by msel: 1.5 M
FB_HIGH_DCO = 8         # fb high for 2 clk_q periods of 4 DCO cycles
SO_DIV = 12             # CML output to fb in SELFOSC: /2 then /6
SO_HIGH = 4             # fb high for 2 clk_q periods of 2 CML output cycles
LAST_EDGE_CLKQ = 3      # after stall rises, fb can still rise at the third clk_q edge
REL_EDGES = 4           # clk_q edges from stall's fall to fb's rise
Q_DIV = 4               # clk_q is the DCO over 4 (CML /2, then /2)


class SeqParams:
    """The sequencer's timers and the loss timers' fixed limits (the RTL's
    parameter defaults, rtl/damlock_logic.sv), the lock detector's counts."""

    def __init__(self, **kw):
        self.BIAS_WAIT = 50
        self.SO_SETTLE = 8
        self.SO_WIN = 64
        self.SO_STEP_MAX = 5
        self.SO_VOID_MAX = 4
        self.START_WAIT = 16
        self.TSPC_WAIT = 8
        self.QUALIFY = 8            # QUAL_CYC
        self.LOR_FB_LIM = 4
        self.LOR_FB_LIM_RUN = 2
        self.RUN_MAX = 8
        self.LOCK_CYC = 64
        for k, v in kw.items():
            if not hasattr(self, k):
                raise ValueError(f"no sequencer parameter {k}")
            setattr(self, k, v)


class Logic:
    """The logic, rtl/damlock_logic.sv, bit-true: registers' presets,
    sequencer (damlock_seq), band search (damlock_bsearch), loop filter
    (damlock_dlf), lock detector, fb count synchroniser, and the loss of
    reference (timers on fb_clk and gated clk_q, lost_s, lost_y, lor).

    rise(e_q) is one rising edge of ref_clk; sample(count) the falling
    edge's sample of the fb count; interval(n_fb, n_q) the fb_clk and
    clk_q rising edges that come before the next rising edge (it returns
    the clk_q edge, 1-based, at which the loss flag rose, or 0)."""

    def __init__(self, n, k_q26, mode_ovr=0, start_trk=0, start_dco=0, start_acq=0, pband=32,
                 pfine=512, gsteps=GSTEP_RESET, seqp=None, dlfp=None, bsearch=None,
                 band_search=True):
        if n not in N_MSEL:
            raise ValueError(f"N = {n}: the logic divides by 16, 20 or 24")
        self.n, self.k, self.mode_ovr = n, int(k_q26), mode_ovr
        self.start_trk, self.start_dco = start_trk, start_dco
        # band_search=False stands for START register bit 2 (no band search)
        self.start_acq = int(start_acq or not band_search)
        self.pband, self.pfine, self.gsteps = pband, pfine, tuple(gsteps)
        self.sp = seqp or SeqParams()
        self.dp = dlfp or DlfParams()
        self.bs = bsearch or BandSearch()
        self.bs_log = []
        self.force_gear = None              # a measurement aid, not in the RTL: hold this gear
        self.run = 1
        # sequencer registers
        self.state, self.tmr, self.win, self.cacc = IDLE, 0, 0, 0
        self.c_count, self.voids, self.mode_tspc, self.so_fail = 0, 0, 0, 0
        self.cnt_prev = 0
        self.acq_seen = self.rlk = self.lor2 = 0
        # sequencer outputs
        self.bias_en = self.mux_rst_n = self.hold = self.dco_en = 0
        self.tspc_en = self.sel_tspc = self.cml_pd = 0
        self.stall_r = self.stall_f = 0
        self.f_arm = self.q_arm = 0
        self.msel = 2
        # loop filter, lock detector, fb count synchroniser
        self.dlf = dlf_reset(self.dp, pband, pfine)
        self.lk = LockState()
        self.q1 = 0
        self.q = 0
        # loss of reference
        self.lorlim = Lorlim(self.sp.LOR_FB_LIM, self.sp.LOR_FB_LIM_RUN)
        self.f_lim_r = self.sp.LOR_FB_LIM
        self.fdom = Domain(1, lim_sync=True, lim_rst=self.sp.LOR_FB_LIM)
        self.qdom = Domain(2)
        self.ref_g = 0          # reference edges, mod 4 (the Gray code's order)
        self.ls1 = self.ls2 = self.lor_r = 0
        self.fb_step = 1
        self.delta = 0

    # ------------------------------------------------------------ outputs
    @property
    def lost_a(self):
        return int((self.fdom.lost and self.f_arm) or (self.qdom.lost and self.q_arm))

    @property
    def lost_s(self):
        return int(self.lost_a or self.ls1 or self.ls2)

    @property
    def lor(self):
        return int(self.lor_r or self.lost_s)

    @property
    def cal_fail(self):
        return int(self.so_fail or self.dlf.cal_fail or self.bs.fail)

    @property
    def lock(self):
        return int(self.lk.lock and not self.lor and not self.cal_fail)

    @property
    def stall(self):
        """The rising-edge flop for M = 4 and 5 (N = 16, 20), the
        falling-edge one for M = 6 (N = 24)."""
        return self.stall_f if self.msel == 2 else self.stall_r

    @property
    def up(self):
        return int(self.dlf.up and not self.lost_s)

    @property
    def dn(self):
        return int(self.dlf.dn and not self.lost_s)

    def dco_codes(self):
        """(band, fine, gear, up, dn) on the DCO; fine as the DAC adds up the
        logic's outputs fine[5:0] and the thermometer selects."""
        d = self.dlf
        return d.band, dac_code(d.fine & 63, d.seg), d.gear, self.up, self.dn

    # ------------------------------------------------------------ edges
    def sample(self, count):
        """Falling edge: the first flop takes the fb count (its Gray code
        carries the same number); stall's flop takes REALIGN's first two
        cycles."""
        self.q1 = count & 0xFF
        self.stall_f = int(self.state == REALIGN and self.tmr < 2)

    def interval(self, n_fb, n_q):
        """The fb_clk and clk_q rising edges between this rising edge and
        the next. Returns the clk_q edge at which the flag rose, or 0."""
        if self.f_arm:
            self.fdom.edges(n_fb, self.ref_g, self.f_lim_r)
        if self.q_arm:
            return self.qdom.edges(n_q, self.ref_g, Q_LIM[self.msel]) if n_q else 0
        return 0

    def rise(self, e_q):
        sp = self.sp
        cnt_bin = self.q
        delta = (cnt_bin - self.cnt_prev) & 0xFF
        fb_step = 7 if delta > 7 else delta
        self.delta, self.fb_step = delta, fb_step
        lost_a = self.lost_a
        lost = int(lost_a or self.ls1 or self.ls2)
        lost_y = self.ls2
        n_val = self.n
        msel_n = N_MSEL[n_val]

        # mode rule: CML iff k * C >= 256 * N
        tspc_auto = (self.k * self.c_count) < (n_val << 8)
        mode_dec = {1: 0, 2: 1}.get(self.mode_ovr, int(tspc_auto))
        st_after = TRACK if self.start_trk else (REALIGN if self.start_acq else BAND)

        state, tmr = self.state, self.tmr
        st_nxt = state
        tmr_nxt = tmr if tmr == 0xFF else tmr + 1
        win_nxt, cacc_nxt, c_nxt = self.win, self.cacc, self.c_count
        voids_nxt, mode_nxt, fail_nxt = self.voids, self.mode_tspc, self.so_fail
        acq_nxt, rlk_nxt, lor2_nxt = self.acq_seen, self.rlk, self.lor2

        if not self.run:
            st_nxt, tmr_nxt = IDLE, 0
        elif lost and state in ARMED:
            st_nxt, tmr_nxt = HOLD, 0
            if state != HOLD:
                rlk_nxt = 1
                if self.rlk:
                    lor2_nxt = 1
        elif state == IDLE:
            st_nxt = START if self.start_dco else BIAS
            tmr_nxt, fail_nxt, acq_nxt, rlk_nxt, lor2_nxt = 0, 0, 0, 0, 0
            if self.start_dco:
                mode_nxt = int(self.mode_ovr == 2)
        elif state == BIAS:
            if tmr >= sp.BIAS_WAIT - 1:
                st_nxt, tmr_nxt, win_nxt, cacc_nxt, voids_nxt = SELFOSC, 0, 0, 0, 0
        elif state == SELFOSC:
            if tmr < sp.SO_SETTLE:
                win_nxt, cacc_nxt = 0, 0
            else:
                tmr_nxt = tmr
                if delta > sp.SO_STEP_MAX:
                    win_nxt, cacc_nxt = 0, 0
                    if self.voids >= sp.SO_VOID_MAX - 1:
                        fail_nxt, c_nxt, st_nxt, tmr_nxt = 1, 0x3FF, DECIDE, 0
                    else:
                        voids_nxt = self.voids + 1
                else:
                    cacc_nxt = min(self.cacc + delta, 0x3FF)
                    win_nxt = self.win + 1
                    if self.win >= sp.SO_WIN - 1:
                        c_nxt, st_nxt, tmr_nxt = cacc_nxt, DECIDE, 0
        elif state == DECIDE:
            mode_nxt, st_nxt, tmr_nxt = mode_dec, START, 0
        elif state == START:
            if tmr >= sp.START_WAIT - 1:
                st_nxt, tmr_nxt = (TSPC_EN if self.mode_tspc else st_after), 0
        elif state in (TSPC_EN, TSPC_SW, TSPC_PD):
            if tmr >= sp.TSPC_WAIT - 1:
                st_nxt = {TSPC_EN: TSPC_SW, TSPC_SW: TSPC_PD, TSPC_PD: st_after}[state]
                tmr_nxt = 0
        elif state == REALIGN:
            if tmr >= 3:
                st_nxt, tmr_nxt = ACQUIRE, 0
        elif state == BAND:
            if self.bs.done:
                st_nxt, tmr_nxt = REALIGN, 0
        elif state == ACQUIRE:
            acq_nxt = 1
            if self.dlf.gear == 0:
                st_nxt, tmr_nxt, rlk_nxt = TRACK, 0, 0
        elif state == TRACK:
            acq_nxt = 1
            if self.dlf.gear != 0:
                st_nxt, tmr_nxt = ACQUIRE, 0
        elif state == HOLD:
            st_nxt, tmr_nxt = QUALIFY, 0
        elif state == QUALIFY:
            if tmr >= sp.QUALIFY - 1:
                st_nxt, tmr_nxt = REALIGN, 0
        else:
            st_nxt, tmr_nxt = IDLE, 0

        # decodes of the state register (damlock_seq's assigns)
        bs_en = state == BAND
        dlf_load = state < START or (state == START and tmr == 0) or bs_en
        load_gear = 0 if state < START else (0 if self.start_trk else 3)
        dlf_active = state in (ACQUIRE, TRACK) and not lost
        regear = state in (HOLD, QUALIFY)
        rg_gear = 2 if self.acq_seen else 3
        so_meas = (state == SELFOSC and tmr >= sp.SO_SETTLE and delta <= sp.SO_STEP_MAX
                   and not lost_y)
        lor_clr = state == IDLE or (st_nxt == TRACK and state != TRACK)
        lock_en = state == TRACK and st_nxt == TRACK and self.dlf.gear == 0 and not lost

        # band search (its codes are loaded into the loop filter in BAND)
        pband, pfine = (self.bs.band, self.bs.fine) if bs_en else (self.pband, self.pfine)
        self.bs.step(bs_en, state == IDLE, fb_step, lost_y, self.bs_log)

        dlf_n = dlf_next(self.dlf, dlf_load, load_gear, dlf_active, e_q, fb_step, pband, pfine,
                         self.gsteps, self.dp, regear=regear, rg_gear=rg_gear)
        if self.force_gear is not None and dlf_active:
            if dlf_n.gear != self.force_gear:
                dlf_n = dlf_regear(dlf_n, self.force_gear)
            dlf_n = replace(dlf_n, scnt=0)
        lk_n = lock_next(self.lk, lock_en, dlf_rail(self.dlf, self.dp), e_q, sp.RUN_MAX,
                         sp.LOCK_CYC)

        # the fb timer's limit (ref domain)
        hold_st = state in (SELFOSC, DECIDE)
        self.lorlim.step(hold_st, st_nxt != state, so_meas or self.bs.meas, self.bs.chg, fb_step)

        # loss flag flops and lor
        lor_r = 1 if self.ls2 else (0 if lor_clr else self.lor_r)
        self.ls1, self.ls2, self.lor_r = lost_a, self.ls1, lor_r
        self.ref_g = (self.ref_g + 1) & 3

        # commit
        self.state, self.tmr, self.win, self.cacc = st_nxt, tmr_nxt, win_nxt, cacc_nxt
        self.c_count, self.voids, self.mode_tspc, self.so_fail = c_nxt, voids_nxt, mode_nxt, fail_nxt
        self.acq_seen, self.rlk, self.lor2 = acq_nxt, rlk_nxt, lor2_nxt
        self.cnt_prev = cnt_bin
        self.q = self.q1
        self.dlf, self.lk = dlf_n, lk_n
        after = st_nxt >= START
        self.bias_en = self.mux_rst_n = int(st_nxt != IDLE)
        self.hold = int(st_nxt in (SELFOSC, DECIDE))
        self.dco_en = int(after)
        self.msel = msel_n if after else 2
        self.tspc_en = int(after and mode_nxt and st_nxt >= TSPC_EN)
        self.sel_tspc = int(after and mode_nxt and st_nxt >= TSPC_SW)
        self.cml_pd = int(after and mode_nxt and st_nxt >= TSPC_PD)
        self.stall_r = int(st_nxt == REALIGN and tmr_nxt < 2)
        self.f_arm = int(SELFOSC <= st_nxt <= TSPC_PD or st_nxt == BAND)
        self.q_arm = int(st_nxt >= REALIGN and st_nxt != BAND)
        # the limit after this edge (damlock_lorlim's lim, from the new state)
        late = (self.state == SELFOSC and self.win >= sp.SO_WIN - 8) or self.state == DECIDE
        self.f_lim_r = self.lorlim.lim(self.state in (SELFOSC, DECIDE), late)
        # a disarmed timer's domain is held in reset
        if not self.f_arm:
            self.fdom.reset()
        if not self.q_arm:
            self.qdom.reset()


class Era:
    """A run of fb rising edges from one oscillator: at phases origin + m*n
    of its track, m from `first` to `last` (inclusive)."""

    def __init__(self, track, origin, n, high, lo):
        self.track, self.origin, self.n, self.high = track, float(origin), n, high
        self.first = -math.inf if lo == -math.inf else math.ceil((lo - origin) / n - 1e-12)
        self.last = math.inf

    def close_from(self, theta):
        """No edge at or after phase theta."""
        self.last = math.ceil((theta - self.origin) / self.n - 1e-12) - 1

    def edges_upto(self, th):
        m = math.floor((th - self.origin) / self.n)
        m = min(m, self.last)
        return max(0, m - self.first + 1)

    def high_at(self, th):
        m = min(math.floor((th - self.origin) / self.n), self.last)
        if m < self.first:
            return False
        return th - (self.origin + m * self.n) < self.high

    def total(self):
        return self.last - self.first + 1


class Analog:
    """DCO, CML self-oscillation, dividers with stall, fb at the detector."""

    def __init__(self, fig, n, rng):
        self.fig, self.n, self.rng = fig, n, rng
        self.dco = Dco.from_figures(fig)
        self.tdiv = fig.div_delay
        self.track = None
        self.so = None
        self.eras = []
        self.closed = 0
        self.hold = self.dco_en = self.stall = 0
        self.codes = None
        self.dco_origin = None      # fb's first DCO phase; None: drawn at random
        self.dco_lo = 0.0           # no fb edge below this DCO phase

    def _era(self, e):
        self.eras.append(e)
        while len(self.eras) > 3:
            old = self.eras.pop(0)
            self.closed += old.total()

    def freq_now(self, codes):
        if isinstance(codes, float):
            return codes            # a stand-in logic that sets f itself
        band, fine, gear, up, dn = codes
        return self.dco.freq(band, fine, gear, up, dn)

    def apply(self, t, lg, stall_lead=0.0):
        """The logic's outputs after an edge, effective at time t; stall's
        fall takes effect stall_lead earlier (0: as the RTL drives it)."""
        if lg.hold and not self.hold:
            self.so = PhaseTrack(t, 0.0, self.fig.f_osc)
            self._era(Era(self.so, self.rng.uniform(0, SO_DIV), SO_DIV, SO_HIGH, 0.0))
        if not lg.hold and self.hold and self.eras and self.eras[-1].track is self.so:
            self.eras[-1].close_from(self.so.theta(t))
        codes = lg.dco_codes()
        if lg.dco_en and not self.dco_en:
            self.track = PhaseTrack(t, 0.0, self.freq_now(codes))
            org = self.rng.uniform(0, self.n) if self.dco_origin is None else self.dco_origin
            self._era(Era(self.track, org, self.n, FB_HIGH_DCO, self.dco_lo))
        elif self.dco_en and codes != self.codes:
            self.track.set_freq(t, self.freq_now(codes))
        if self.track is not None:
            era = self.eras[-1]
            if lg.stall and not self.stall:
                # div456 wraps at edge e2 still (its retimed stall is old
                # there), so the last fb rise can be e3; none after it
                q0 = era.origin % 4
                e1 = q0 + 4 * math.ceil((self.track.theta(t) - q0) / 4 + 1e-12)
                era.close_from(e1 + 4 * (LAST_EDGE_CLKQ - 1) + 0.5)
            if not lg.stall and self.stall:
                q0 = era.origin % 4
                th = self.track.theta(t - stall_lead)
                e1 = q0 + 4 * math.ceil((th - q0) / 4 + 1e-12)
                org = e1 + 4 * (REL_EDGES - 1)
                self._era(Era(self.track, org, self.n, FB_HIGH_DCO, org))
        self.hold, self.dco_en, self.stall, self.codes = lg.hold, lg.dco_en, lg.stall, codes

    def count(self, t):
        """fb rising edges at the detector up to time t."""
        c = self.closed
        for e in self.eras:
            c += e.edges_upto(e.track.theta(t - self.tdiv))
        return c

    def fb_high(self, t):
        for e in self.eras:
            if e.high_at(e.track.theta(t - self.tdiv)):
                return 1
        return 0

    def phase_error(self, t):
        """fb's nearest rising edge at the detector minus t (s), DCO era only."""
        if self.track is None or self.eras[-1].track is not self.track:
            return math.nan
        e = self.eras[-1]
        th = self.track.theta(t - self.tdiv)
        m = max(round((th - e.origin) / self.n), e.first)
        return self.track.time_at(e.origin + m * self.n) + self.tdiv - t

    def clkq_edges(self, t0, t1):
        """clk_q rising edges (the DCO over 4, on the grid of fb's edges,
        delayed as fb is) in (t0, t1]; 0 while the DCO is off."""
        if self.track is None or not self.dco_en:
            return 0
        q0 = self.eras[-1].origin % Q_DIV
        a = math.floor((self.track.theta(t0 - self.tdiv) - q0) / Q_DIV)
        b = math.floor((self.track.theta(t1 - self.tdiv) - q0) / Q_DIV)
        return max(0, b - a)

    def clkq_time(self, t0, j):
        """The time of the j-th clk_q rising edge after t0."""
        q0 = self.eras[-1].origin % Q_DIV
        a = math.floor((self.track.theta(t0 - self.tdiv) - q0) / Q_DIV)
        return self.track.time_at(q0 + Q_DIV * (a + j)) + self.tdiv

    def freq_error(self, t, f_target):
        if self.track is None:
            return math.nan
        return self.track.freq_at(t) / f_target - 1.0


class Loop:
    """The closed loop: the logic, the analog side and the reference.

    fig: model.figures.Figures; n: 16, 20 or 24; seed fixes the oscillators'
    starting phases and the jitter samples. jitter_rms defaults to the
    figure's. logic: a stand-in for the logic (model.linear), or None for
    the product's. detector "bb" is the bang-bang detector; "linear"
    passes fb's phase error itself (s) to the logic, for the linearised
    loop."""

    def __init__(self, fig, n, seed=1, jitter_rms=None, record=False, logic=None,
                 detector="bb", **logic_kw):
        self.fig, self.n = fig, n
        self.T = 1.0 / fig.f_ref
        self.f_target = n * fig.f_ref
        self.rng = np.random.default_rng(seed)
        self.jrng = np.random.default_rng(seed + 7919)
        self.jit = fig.jitter_rms if jitter_rms is None else jitter_rms
        self.logic = logic if logic is not None else Logic(n, fig.k_q26, **logic_kw)
        if detector not in ("bb", "linear"):
            raise ValueError(f"detector {detector!r}: bb or linear")
        self.detector = detector
        self.an = Analog(fig, n, self.rng)
        self.e_q = 0
        self.dec = deque()
        self.t_next = 0.0
        self.t_last = 0.0
        self.k = 0
        self.record = record
        self.rec = []
        # stall's fall moved earlier than the RTL drives it (s): 0 as built
        # (a what-if for trying out a change of the logic)
        self.stall_lead = 0.0
        # reference phase modulation: ref_pm(k) (s) moves edge k; None: none
        self.ref_pm = None

    def edge(self, t):
        """One reference cycle whose rising edge is at t."""
        lg, an, fig = self.logic, self.an, self.fig
        if self.k > 0 and hasattr(lg, "interval"):
            # the timers' clock edges since the last rising edge; a loss
            # flag forces up and dn low at once (through ctrl_delay)
            t0 = self.t_last
            j = lg.interval(an.count(t) - an.count(t0), an.clkq_edges(t0, t))
            if j:
                an.apply(max(an.clkq_time(t0, j), t0) + fig.ctrl_delay, lg, self.stall_lead)
        self.t_last = t
        lg.rise(self.e_q)
        an.apply(t + fig.ctrl_delay, lg, self.stall_lead)
        j = self.jrng.normal() * self.jit if self.jit > 0 else 0.0
        if self.detector == "bb":
            bit = an.fb_high(t + fig.det_offset - j)
        else:
            bit = an.phase_error(t) - fig.det_offset + j
        self.dec.append((t + fig.det_delay, bit))
        tf = t + self.T / 2
        while self.dec and self.dec[0][0] <= tf:
            self.e_q = self.dec.popleft()[1]
        stall = lg.stall
        lg.sample(an.count(tf))
        if lg.stall != stall:
            an.apply(tf + fig.ctrl_delay, lg, self.stall_lead)
        if self.record:
            self.rec.append((t, lg.state, lg.dlf.gear, lg.dlf.band, lg.dlf.fine, lg.lock,
                             an.phase_error(t), an.freq_error(t, self.f_target)))
        self.k += 1
        self.t_next = t + self.T

    def run(self, cycles, until=None):
        """Run up to `cycles` reference cycles; stop early when until(self)
        is true after a cycle. Returns the time of that cycle's edge, or
        None."""
        for _ in range(cycles):
            tb = self.t_next
            t = tb + (self.ref_pm(self.k) if self.ref_pm is not None else 0.0)
            self.edge(t)
            self.t_next = tb + self.T
            if until is not None and until(self):
                return t
        return None

    def lose_reference(self, gap, phase_frac):
        """The reference stops after the last edge run; the next edge comes
        `gap` seconds after that edge, plus phase_frac of a period. The
        ref domain stands still meanwhile (holdover: codes and up/dn held);
        the clk_q timer flags the loss within the gap (Logic.interval)."""
        self.t_next = self.t_next - self.T + gap + phase_frac * self.T
