"""Harness of the cocotb logic bench: the reference, the scheduler that
closes the logic's loops around the analog side (analog.py), the register
port, waits, checks and the case's results file.

One coroutine (Harness.run) drives every input of tb_logic but the
register port and rst_n. Each round it asks the analog side for its next
clk_q or fb change, takes the earliest of that, the reference's next edge,
the detector's next output and the next read of the logic's outputs
(a "sense"), waits for it and makes it. A sense reads the ctl bus and
hands the changes to the analog side, effective at the sense's time:
ctrl_delay after each reference rising edge and each falling edge (stall
is a falling-edge flop at N = 24), and, while the reference is
overdue (no rising edge for more than 1.05 periods), ctrl_delay after each
clk_q and fb rising edge (a loss timer's flag forces up and dn low
between reference edges). Every reference sense also reads mon and makes
the cycle's record, which the invariants check and the cases wait on.

Times are kept in integer femtoseconds (tb_logic's precision).
"""
import bisect
import json
import math
import os
import time
from collections import deque

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from analog import Analog, is_therm, unpack_ctl

FS = 1e-15
INF = 1 << 62

S_IDLE, S_BIAS, S_SELFOSC, S_DECIDE, S_START, S_TSPC_EN, S_TSPC_SW, S_TSPC_PD, \
    S_REALIGN, S_ACQUIRE, S_TRACK, S_BAND, S_HOLD, S_QUALIFY = range(14)
STATE_NAMES = ["IDLE", "BIAS", "SELFOSC", "DECIDE", "START", "TSPC_EN", "TSPC_SW", "TSPC_PD",
               "REALIGN", "ACQUIRE", "TRACK", "BAND", "HOLD", "QUALIFY"]

OUTPUTS = ["band", "fine", "seg", "up", "dn", "gear", "dco_en", "hold", "tspc_en", "sel_tspc", "cml_pd",
           "mux_rst_n", "msel", "stall", "bias_en", "lock", "cal_fail", "mode_tspc",
           "selfosc_count", "rd_data", "lor"]


def fs(t):
    return int(round(t / FS))


class Record:
    """The logic's outputs and state at one reference sense."""
    __slots__ = ("k", "t", "state", "lor", "mode_tspc", "cal_fail", "lock", "rail", "q_arm",
                 "f_arm", "lost_a", "lor2", "end_cnt", "band", "fine", "seg", "up", "dn", "gear", "stall", "msel", "bias_en",
                 "dco_en", "hold", "tspc_en", "sel_tspc", "cml_pd", "dco_phase")

    def __init__(self, k, t, mon, c, dco_phase):
        self.k, self.t = k, t
        self.state = (mon >> 12) & 15
        self.lor = (mon >> 11) & 1
        self.mode_tspc = (mon >> 10) & 1
        self.cal_fail = (mon >> 9) & 1
        self.lock = (mon >> 8) & 1
        self.rail = (mon >> 7) & 1
        self.q_arm = (mon >> 6) & 1
        self.f_arm = (mon >> 5) & 1
        self.lost_a = (mon >> 4) & 1
        self.lor2 = (mon >> 3) & 1
        self.end_cnt = (mon >> 2) & 1
        for f in ("band", "fine", "seg", "up", "dn", "gear", "stall", "msel", "bias_en", "dco_en", "hold",
                  "tspc_en", "sel_tspc", "cml_pd"):
            setattr(self, f, c[f])
        self.dco_phase = dco_phase


class Harness:
    def __init__(self, dut, fig, case, seed, n_budget_cycles):
        import numpy as np
        self.dut = dut
        self.lg = dut.u_logic
        self.fig = fig
        self.case = case
        self.T = 1.0 / fig.f_ref
        self.Tfs = fs(self.T)
        self.cd = fs(fig.ctrl_delay)
        self.rng = np.random.default_rng(seed)
        self.an = Analog(fig, self.rng)
        self.budget = n_budget_cycles
        # reference: rising edges at base + k T while running
        self.ref_base = fs(5e-9)
        self.ref_k = 0
        self.ref_stopped = False
        self.ref_fall = INF
        self.last_rise = -INF
        self.t_miss = None
        self.early_q = deque()
        self.senses = []              # async sense times (sorted, few)
        self.ref_sense = INF
        self.rec = None
        self.hist = deque(maxlen=8192)
        self.fb_phase = deque(maxlen=4096)   # (t_fs, phase_s) of each fb rising edge
        self.cyc_evt = Event()
        self.n_cycles = 0
        # results
        self.checks = []
        self.infos = []
        self.reset_unknown = 0
        self.reset_bits_checked = 0
        self.inv = {"up_dn_both": 0, "lock_with_lor_or_cal_fail": 0, "lock_on_rail": 0,
                    "lock_outside_track": 0, "clk_q_gate_open_before_realign": 0,
                    "lor_fell_outside_track_or_idle": 0, "unknown_output": 0,
                    "dac_selects_not_thermometer": 0}
        self.end_seen = 0             # an end-band count seen (cleared by the cases)
        self.lor_rises = []
        self.lost_rises = []
        self.in_reset = False
        self.prev_lor = 0
        self.t_wall0 = time.time()
        # inputs at rest
        dut.ref_clk.value = 0
        dut.early.value = 0
        dut.fb_clk.value = 0
        dut.clk_q.value = 0
        dut.rst_n.value = 1
        dut.wr_en.value = 0
        dut.wr_addr.value = 0
        dut.wr_data.value = 0

    # ------------------------------------------------------------ time
    @staticmethod
    def now():
        return int(get_sim_time("fs"))

    def next_rise(self):
        return INF if self.ref_stopped else self.ref_base + self.ref_k * self.Tfs

    # ------------------------------------------------------------ scheduler
    def start(self):
        cocotb.start_soon(self.run())
        cocotb.start_soon(self._watch(self.lg.lor, self.lor_rises))
        cocotb.start_soon(self._watch(self.lg.lost_a, self.lost_rises))

    async def _watch(self, sig, out):
        while True:
            await RisingEdge(sig)
            if not self.in_reset:
                out.append(self.now())

    async def run(self):
        an = self.an
        dut = self.dut
        while True:
            now = self.now()
            t_rise = self.next_rise()
            lim = min(self.senses[0] if self.senses else INF, self.ref_sense,
                      t_rise + self.cd if t_rise < INF else INF,
                      self.ref_fall + self.cd if self.ref_fall < INF else INF)
            an.advance(lim * FS if lim < INF else math.inf)
            t_out = fs(an.out[0][0]) if an.out else INF
            t_e = self.early_q[0][0] if self.early_q else INF
            t = min(t_out, t_rise, self.ref_fall, t_e, lim)
            if t >= INF or (self.ref_stopped and t - now > self.Tfs // 4):
                # nothing due, or the reference stopped: look again soon
                t = now + self.Tfs // 4
            if t > now:
                await Timer(t - now, "fs")
            now = self.now()
            if now > self.budget * self.Tfs:
                raise RuntimeError(f"time-out: the case ran past its budget of {self.budget} reference periods")
            # reads first (the logic's state before this step's writes)
            if self.ref_sense <= now:
                self.ref_sense = INF
                self._sense(now, cycle=True)
            while self.senses and self.senses[0] <= now:
                self.senses.pop(0)
                self._sense(now, cycle=False)
            # analog outputs due
            overdue = now - self.last_rise > self.Tfs * 105 // 100
            while an.out and fs(an.out[0][0]) <= now:
                tt, kind, lvl = an.out.popleft()
                if kind == "q":
                    dut.clk_q.value = lvl
                else:
                    dut.fb_clk.value = lvl
                    if lvl:
                        self._fb_rise(fs(tt))
                if lvl and overdue:
                    self._add_sense(now + self.cd)
            if self.ref_fall <= now:
                dut.ref_clk.value = 0
                self.ref_fall = INF
                # stall is a falling-edge flop at N = 24
                # (rtl/damlock_seq.sv): the analog side takes it ctrl_delay
                # after this edge, as it takes the rising-edge flops
                self._add_sense(now + self.cd)
            if self.next_rise() <= now:
                dut.ref_clk.value = 1
                self.last_rise = now
                self.ref_k += 1
                self.ref_fall = now + self.Tfs // 2
                self.ref_sense = now + self.cd
                bit = an.decide(now * FS)
                self.early_q.append((now + fs(self.fig.det_delay), bit))
            while self.early_q and self.early_q[0][0] <= now:
                dut.early.value = self.early_q.popleft()[1]

    def _add_sense(self, ts):
        """An output read (no record) at ts, kept in time order."""
        if ts not in self.senses:
            bisect.insort(self.senses, ts)

    def _fb_rise(self, t):
        if self.last_rise <= -INF:
            return
        d = t - self.last_rise
        if d > self.Tfs // 2 and not self.ref_stopped:
            d -= self.Tfs
        self.fb_phase.append((t, d * FS))

    def _read(self, sig):
        """A bus as an integer; X or Z bits read as 0 and are counted
        (outside reset) in the invariant unknown_output."""
        v = sig.value
        if v.is_resolvable:
            return int(v)
        if not self.in_reset:
            self.inv["unknown_output"] += 1
        return int(v.binstr.lower().replace("x", "0").replace("z", "0"), 2)

    def _sense(self, now, cycle):
        c = unpack_ctl(self._read(self.dut.ctl))
        ch = {k: v for k, v in c.items() if self.an.c.get(k) != v}
        if ch:
            self.an.set_controls(now * FS, ch)
        if not cycle:
            return
        mon = self._read(self.dut.mon)
        r = Record(self.n_cycles, now - self.cd, mon, c, self.an.dco_phase(now * FS))
        self.n_cycles += 1
        self.rec = r
        self.hist.append(r)
        self.end_seen |= r.end_cnt
        self._invariants(r)
        self.cyc_evt.set()

    def _invariants(self, r):
        if self.in_reset:
            self.prev_lor = 0
            return
        inv = self.inv
        if r.up and r.dn:
            inv["up_dn_both"] += 1
        if not is_therm(r.seg):
            inv["dac_selects_not_thermometer"] += 1
        if r.lock and (r.lor or r.cal_fail):
            inv["lock_with_lor_or_cal_fail"] += 1
        if r.lock and r.rail:
            inv["lock_on_rail"] += 1
        if r.lock and r.state != S_TRACK:
            inv["lock_outside_track"] += 1
        if r.q_arm and (r.state < S_REALIGN or r.state == S_BAND):
            inv["clk_q_gate_open_before_realign"] += 1
        if self.prev_lor and not r.lor and r.state not in (S_TRACK, S_IDLE):
            inv["lor_fell_outside_track_or_idle"] += 1
        self.prev_lor = r.lor

    # ------------------------------------------------------------ reference
    def ref_off(self):
        """Stop the reference: its next rising edge and those after are
        missing. Returns the time of the first missing edge (fs)."""
        self.t_miss = self.next_rise()
        self.ref_stopped = True
        return self.t_miss

    def ref_on(self, shift_s=0.0):
        """The reference returns on its grid moved by shift_s, at the first
        edge at least 3 ns from now."""
        self.ref_base += fs(shift_s)
        now = self.now()
        k = max(self.ref_k, -(-(now + fs(3e-9) - self.ref_base) // self.Tfs))
        self.ref_k = k
        self.ref_stopped = False

    # ------------------------------------------------------------ waits
    async def cycle(self):
        self.cyc_evt.clear()
        await self.cyc_evt.wait()
        return self.rec

    async def cycles(self, n):
        for _ in range(n):
            await self.cycle()
        return self.rec

    async def wait_ns(self, ns):
        await Timer(int(round(ns * 1e6)), "fs")

    async def wait_periods(self, p):
        await Timer(int(round(p * self.Tfs)), "fs")

    async def wait_for(self, pred, max_cycles):
        """Reference cycles until pred(record) holds; the record, or None."""
        for _ in range(max_cycles):
            r = await self.cycle()
            if pred(r):
                return r
        return None

    async def wait_state(self, s, max_cycles):
        return await self.wait_for(lambda r: r.state == s, max_cycles)

    # ------------------------------------------------------------ register port
    async def wr(self, addr, data):
        await FallingEdge(self.dut.ref_clk)
        self.dut.wr_en.value = 1
        self.dut.wr_addr.value = addr
        self.dut.wr_data.value = data & 0xFF
        await FallingEdge(self.dut.ref_clk)
        self.dut.wr_en.value = 0

    async def rd(self, addr):
        await FallingEdge(self.dut.ref_clk)
        self.dut.wr_addr.value = addr
        await Timer(1, "ns")
        return int(self.lg.rd_data.value)

    # ------------------------------------------------------------ reset
    def count_unknown(self):
        """X or Z bits over every output of damlock_logic."""
        n = 0
        for name in OUTPUTS:
            s = str(getattr(self.lg, name).value.binstr).lower()
            n += sum(1 for ch in s if ch in "xz")
            self.reset_bits_checked += len(s)
        return n

    async def reset(self, tag="reset"):
        """rst_n falls (a real edge), 3 reference cycles, released at a
        falling edge, 4 cycles. Every output is read during and after."""
        self.in_reset = True
        self.dut.rst_n.value = 0
        for _ in range(3):
            await RisingEdge(self.dut.ref_clk)
        await Timer(1, "ns")
        u1 = self.count_unknown()
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(self.dut.ref_clk)
        await Timer(1, "ns")
        u2 = self.count_unknown()
        self.reset_unknown += u1 + u2
        if u1 or u2:
            self.info(f"{tag}: {u1} unknown output bits during reset, {u2} after")
        self.in_reset = False
        self.prev_lor = 0
        await self.cycle()

    # ------------------------------------------------------------ checks
    def check(self, cid, ok, info=""):
        ok = bool(ok)
        self.checks.append({"id": cid, "ok": ok, "info": info})
        self.dut._log.info("%s %s%s", "PASS" if ok else "FAIL", cid, f" ({info})" if info else "")
        return ok

    def info(self, msg):
        self.infos.append(msg)
        self.dut._log.info("INFO %s", msg)

    def flag_periods(self, t_flag, t_miss=None):
        t0 = self.t_miss if t_miss is None else t_miss
        return (t_flag - t0) / self.Tfs

    def phase_spread(self, n=20):
        """Spread (s) of fb's phase over its last n rising edges."""
        ph = [p for _, p in list(self.fb_phase)[-n:]]
        return (max(ph) - min(ph)) if len(ph) == n else math.inf

    def ratio(self, n=64):
        """DCO cycles a reference period over the last n recorded cycles."""
        h = list(self.hist)[-(n + 1):]
        if len(h) < n + 1 or h[0].dco_phase is None or h[-1].dco_phase is None:
            return math.nan
        return (h[-1].dco_phase - h[0].dco_phase) * self.Tfs / (h[-1].t - h[0].t)

    def finish(self, path):
        for name, n in self.inv.items():
            self.check(f"invariant:{name}", n == 0, f"{n} cycles" if n else "")
        self.check("invariant:analog_up_dn_both", self.an.both == 0,
                   f"{self.an.both} control sets" if self.an.both else "")
        res = {"case": self.case, "status": "complete", "checks": self.checks,
               "reset_unknown": self.reset_unknown, "reset_bits_checked": self.reset_bits_checked,
               "cycles": self.n_cycles, "sim_ns": self.now() * 1e-6,
               "wall_s": round(time.time() - self.t_wall0, 2), "info": self.infos}
        tmp = path + ".tmp"
        with open(tmp, "w") as f:
            json.dump(res, f, indent=1)
        os.replace(tmp, path)
