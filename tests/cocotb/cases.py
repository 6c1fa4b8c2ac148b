"""The cases of the cocotb logic bench (tests/cocotb/run.py runs each in
its own Icarus process: TESTCASE=<name>).

Each case resets the logic, configures it through the register port,
runs the loop closed around analog.py at the figures file's values
(LOGIC_FIGURES, default model/corners/tt.toml) and checks its own
outcome. Every case also checks the invariants of harness.py over all its
cycles, and counts unknown output bits at each reset (reset_unknown).
A case's budget is a count of reference periods of simulated time; past
it the case stops as a time-out (a crash, never a pass). Seeds are fixed
per case.
"""
import math
import os

import cocotb
from cocotb.triggers import Timer

from analog import Div456
from harness import (S_ACQUIRE, S_BAND, S_BIAS, S_DECIDE, S_HOLD, S_IDLE, S_QUALIFY, S_REALIGN,
                     S_SELFOSC, S_START, S_TRACK, S_TSPC_EN, S_TSPC_PD, S_TSPC_SW, STATE_NAMES,
                     Harness)
from model.dco import Dco
from model.figures import read_figures

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
NSEL = {16: 0, 20: 1, 24: 2}
MSEL = {16: 0, 20: 1, 24: 2}
LOCK_WAIT = 3000          # reference cycles from REALIGN to lock, at most
PHASE_PP_MAX = 30e-12     # phase spread over the last 20 fb edges in lock
RATIO_TOL = 1e-4          # DCO cycles a reference period against N, relative


def figures():
    return read_figures(os.environ.get("LOGIC_FIGURES", os.path.join(ROOT, "model", "corners", "tt.toml")))


def nearest_band(fig, ft):
    d = Dco.from_figures(fig)
    errs = [abs(d.freq(b, 512) / ft - 1.0) for b in range(64)]
    b = min(range(64), key=lambda i: errs[i])
    return b, errs


CASES = {}


def case(budget, seed, build="main"):
    """Register a case: budget in reference periods, a fixed seed, the
    build it needs (main, or sowin512: SELFOSC's window at 512 cycles)."""
    def deco(fn):
        name = fn.__name__
        CASES[name] = {"budget": budget, "seed": seed, "build": build}

        async def test(dut):
            fig = fn.fig(figures()) if hasattr(fn, "fig") else figures()
            h = Harness(dut, fig, name, seed, budget)
            h.start()
            await Timer(1, "ns")
            await h.reset()
            await fn(h)
            h.finish(os.environ.get("LOGIC_RESULT", os.path.join(ROOT, "build", f"{name}.json")))
        test.__name__ = "case_" + name
        test.__qualname__ = "case_" + name
        globals()["case_" + name] = cocotb.test()(test)
        return fn
    return deco


def with_fig(f):
    """Give a case its own figures (a function of the file's)."""
    def deco(fn):
        fn.fig = f
        return fn
    return deco


# ------------------------------------------------------------------ helpers
async def configure(h, n=24, mode=None, start=None, pband=None, pfine=None):
    if n != 24:
        await h.wr(0x1, NSEL[n])
    if mode is not None:
        await h.wr(0x2, mode)
    if start is not None:
        await h.wr(0x4, start)
    if pband is not None:
        await h.wr(0x9, pband)
    if pfine is not None:
        await h.wr(0xA, pfine & 0xFF)
        await h.wr(0xB, pfine >> 8)


class Track:
    """Gear history and the sign-change rule, from the cycle records."""

    def __init__(self):
        self.gears = []
        self.bad_shift = 0
        self.last_dir = None
        self.prev_gear = None

    def feed(self, r):
        if r.state in (S_ACQUIRE, S_TRACK) and self.prev_gear is not None and r.gear != self.prev_gear:
            self.gears.append(r.gear)
            if r.gear < self.prev_gear:
                d = 1 if r.up else (-1 if r.dn else 0)
                if self.last_dir is None or d != -self.last_dir:
                    self.bad_shift += 1
        if r.up:
            self.last_dir = 1
        elif r.dn:
            self.last_dir = -1
        self.prev_gear = r.gear if r.state in (S_ACQUIRE, S_TRACK, S_REALIGN) else None


async def run_to_lock(h, tag, max_cycles=LOCK_WAIT, track=None):
    """Cycles until lock; the record at lock, or None."""
    for _ in range(max_cycles):
        r = await h.cycle()
        if track is not None:
            track.feed(r)
        if r.lock:
            return r
    return None


async def lock_quality(h, tag, n, hold=80):
    """Hold lock for `hold` cycles, then check it, the ratio and the spread."""
    lost = 0
    for _ in range(hold):
        r = await h.cycle()
        if not r.lock:
            lost += 1
    ratio = h.ratio(64)
    spread = h.phase_spread(20)
    h.info(f"{tag}: ratio {ratio:.6f}, phase spread {spread * 1e12:.1f} ps over the last 20 fb edges")
    h.check(f"{tag}:lock_held", lost == 0, f"{lost} cycles unlocked" if lost else "")
    h.check(f"{tag}:ratio_N", abs(ratio / n - 1.0) < RATIO_TOL, f"{ratio:.6f}")
    h.check(f"{tag}:phase_spread", spread <= PHASE_PP_MAX, f"{spread * 1e12:.1f} ps")


async def cold_start(h, n, tag, expect_band=None, fail=False, lock_needed=True, track=None,
                     end=None):
    """RUN = 1 with the product's START (band search); returns the band
    found or None. Checks REALIGN, the band, and lock or cal_fail; with
    end = True or False, that the search did or did not count the end band
    again at its facing fine end."""
    fig = h.fig
    ft = n * fig.f_ref
    t_run = h.now()
    await h.wr(0x0, 1)
    r = await h.wait_state(S_BAND, 400)
    h.check(f"{tag}:band_search_starts", r is not None)
    h.check(f"{tag}:msel_for_N", r is not None and r.msel == MSEL[n], f"msel {r.msel if r else None}")
    h.end_seen = 0
    r = await h.wait_state(S_REALIGN, 3000)
    h.check(f"{tag}:band_search_ends_in_realign", r is not None)
    if r is None:
        return None
    b = r.band
    best, errs = nearest_band(fig, ft)
    h.info(f"{tag}: N {n}, band {b} (nearest {best}), error {errs[b] * 100:.3f} % "
           f"(nearest {errs[best] * 100:.3f} %), cal_fail {r.cal_fail}, "
           f"search {(h.now() - t_run) * 1e-9:.2f} us from run = 1")
    if expect_band is not None:
        h.check(f"{tag}:band", b in expect_band, f"band {b}, expected {sorted(expect_band)}")
    elif not fail:
        h.check(f"{tag}:nearest_band", errs[b] <= errs[best] + 0.004, f"band {b}, nearest {best}")
    h.check(f"{tag}:fine_mid_at_acquire", r.fine in (511, 512, 513), f"fine {r.fine}")
    if end is not None:
        h.check(f"{tag}:end_band_count" if end else f"{tag}:no_end_band_count", h.end_seen == end)
    if fail:
        locked = 0
        for _ in range(3000):
            rr = await h.cycle()
            if rr.lock:
                locked += 1
        h.check(f"{tag}:cal_fail", h.rec.cal_fail == 1)
        h.check(f"{tag}:lock_never_claimed", locked == 0, f"{locked} cycles")
        sta = await h.rd(0xC)
        h.check(f"{tag}:status_cal_fail", (sta & 3) == 2, f"STATUS {sta:#04x}")
        return b
    r = await run_to_lock(h, tag, track=track)
    if lock_needed:
        h.check(f"{tag}:lock", r is not None)
    if r is None:
        return b
    h.info(f"{tag}: cold start {(h.now() - t_run) * 1e-9:.2f} us from run = 1 to lock "
           f"(band {r.band}, fine {r.fine})")
    h.check(f"{tag}:no_cal_fail", r.cal_fail == 0)
    h.check(f"{tag}:lock_in_band_found", r.band == b, f"band {r.band}")
    await lock_quality(h, tag, n)
    return b


# ------------------------------------------------------------------ reset
@case(budget=2000, seed=11)
async def reset(h):
    """Reset test; a reset in TRACK (asserted asynchronously)."""
    r = h.rec
    h.check("reset:idle_after_reset", r.state == S_IDLE and r.dco_en == 0 and r.hold == 0)
    for a, v in ((0x0, 0), (0x1, 2), (0x2, 0), (0x4, 0), (0x5, 0x44), (0x6, 0x74), (0x7, 0x94),
                 (0x8, 0xB4), (0x9, 32), (0xA, 0), (0xB, 2), (0xC, 0)):
        got = await h.rd(a)
        h.check(f"reset:register_{a:x}_reset_value", got == v, f"{got:#04x}")
    # straight to START, TRACK at band 51, fine 479 (1.2 GHz in the tt table)
    await configure(h, start=3, pband=51, pfine=479)
    await h.wr(0x0, 1)
    r = await h.wait_state(S_TRACK, 100)
    h.check("reset:track_reached", r is not None)
    await h.cycles(20)
    h.in_reset = True
    h.dut.rst_n.value = 0
    await Timer(1, "ns")
    u = h.count_unknown()
    h.reset_unknown += u
    h.check("reset:controls_cleared_at_once",
            int(h.lg.dco_en.value) == 0 and int(h.lg.lock.value) == 0 and int(h.lg.up.value) == 0
            and int(h.lg.dn.value) == 0)
    await h.wait_periods(3)
    h.dut.rst_n.value = 1
    await h.cycles(4)
    h.reset_unknown += h.count_unknown()
    h.in_reset = False
    h.check("reset:idle_after_reset_in_track", h.rec.state == S_IDLE)


# ------------------------------------------------------------------ lock at N
def _lock_case(n, seed):
    async def body(h):
        tr = Track()
        await configure(h, n=n)
        await cold_start(h, n, f"lock_n{n}", track=tr, end=False)
        h.check(f"lock_n{n}:cml_mode", h.rec.mode_tspc == 0)
        h.check(f"lock_n{n}:no_lor", len(h.lor_rises) == 0, f"{len(h.lor_rises)} rises")
        h.info(f"lock_n{n}: gears {tr.gears}")
        h.check(f"lock_n{n}:ladder_and_sign_changes",
                tr.gears[:3] == [2, 1, 0] and tr.bad_shift == 0, f"gears {tr.gears}, bad {tr.bad_shift}")
    body.__name__ = f"lock_n{n}"
    return body


lock_n16 = case(budget=6000, seed=16)(_lock_case(16, 16))
lock_n20 = case(budget=6000, seed=20)(_lock_case(20, 20))
lock_n24 = case(budget=6000, seed=24)(_lock_case(24, 24))


# ------------------------------------------------------------------ band edges, ends, beyond
def _scaled_to(target_of):
    """Figures whose band table is scaled so that N = 24's target sits
    where target_of(Dco, f_ref) says (a frequency of the unscaled table)."""
    def f(fig):
        d = Dco.from_figures(fig)
        return fig.scaled(24 * fig.f_ref / target_of(d))
    return f


def _geo(d, b):
    return math.sqrt(d.freq(b, 512) * d.freq(b + 1, 512))


def _band_case(name, seed, target_of, expect=None, fail=False, end=None):
    async def body(h):
        b = await cold_start(h, 24, name, expect_band=expect, fail=fail, end=end)
        h.check(f"{name}:no_lor", len(h.lor_rises) == 0, f"{len(h.lor_rises)} rises")
    body.__name__ = name
    body.fig = _scaled_to(target_of)
    return case(budget=7000, seed=seed)(body)


band_edge_40_41 = _band_case("band_edge_40_41", 31, lambda d: _geo(d, 40), expect={40, 41}, end=False)
band_edge_12_13 = _band_case("band_edge_12_13", 32, lambda d: _geo(d, 12), expect={12, 13}, end=False)
band_edge_62_63 = _band_case("band_edge_62_63", 33, lambda d: _geo(d, 62), expect={62, 63}, end=False)
end_band0_mid = _band_case("end_band0_mid", 34, lambda d: d.freq(0, 512), expect={0})
end_band0_below = _band_case("end_band0_below", 35, lambda d: d.freq(0, 512) * 0.98, expect={0}, end=True)
end_band63_mid = _band_case("end_band63_mid", 36, lambda d: d.freq(63, 512), expect={63})
end_band63_above = _band_case("end_band63_above", 37, lambda d: d.freq(63, 512) * 1.02, expect={63}, end=True)
beyond_low = _band_case("beyond_low", 38, lambda d: d.freq(0, 0) * 0.95, expect={0}, fail=True, end=True)
beyond_high = _band_case("beyond_high", 39, lambda d: d.freq(63, 1023) * 1.05, expect={63}, fail=True, end=True)


# ------------------------------------------------------------------ C and the mode (DR-10)
def _fosc(f_osc):
    return lambda fig: fig.with_(f_osc=f_osc)


def c_expect(fig, win=64):
    return win * fig.f_osc / (12 * fig.f_ref)


async def _selfosc(h, tag, n=24, mode=None, win=64):
    """Run through SELFOSC and DECIDE; returns the record in START."""
    await configure(h, n=n, mode=mode, start=1, pband=51, pfine=479)
    await h.wr(0x0, 1)
    r = await h.wait_state(S_SELFOSC, 100)
    h.check(f"{tag}:selfosc_reached", r is not None and r.hold == 1 and r.dco_en == 0 and r.msel == 2)
    r = await h.wait_state(S_START, 1200)
    h.check(f"{tag}:start_reached", r is not None)
    c = int(h.lg.selfosc_count.value)
    ce = c_expect(h.fig, win)
    h.info(f"{tag}: f_osc {h.fig.f_osc * 1e-9:.4f} GHz, C {c} (counted rate {ce:.1f}), "
           f"mode {'TSPC' if h.rec.mode_tspc else 'CML'}, cal_fail {h.rec.cal_fail}")
    return r, c, ce


@case(budget=1500, seed=41)
@with_fig(_fosc(1.397e9))
async def c_ff_rate(h):
    """The ff corner's self-oscillation (model/corners/ff.toml): C counts
    it whole, with no wrap, and CML is chosen."""
    r, c, ce = await _selfosc(h, "c_ff_rate")
    h.check("c_ff_rate:C", abs(c - ce) <= 1.5, f"C {c}, rate {ce:.1f}")
    h.check("c_ff_rate:cml", h.rec.mode_tspc == 0 and h.rec.cal_fail == 0)


@case(budget=1500, seed=42)
@with_fig(_fosc(1.6e9))
async def c_dr10_top(h):
    """DR-10's top rate, 1.6 GHz: fb 133 MHz at M = 6."""
    r, c, ce = await _selfosc(h, "c_dr10_top")
    h.check("c_dr10_top:C", abs(c - ce) <= 1.5, f"C {c}, rate {ce:.1f}")
    h.check("c_dr10_top:cml", h.rec.mode_tspc == 0 and h.rec.cal_fail == 0)


@case(budget=2500, seed=43, build="sowin512")
@with_fig(_fosc(1.397e9))
async def c_saturates(h):
    """A 512-cycle window at the ff rate counts 1192 edges: C saturates at
    1023 (a wrapped 10-bit count would read 168 and choose TSPC)."""
    r, c, ce = await _selfosc(h, "c_saturates", win=512)
    h.check("c_saturates:C_1023", c == 1023, f"C {c}, rate {ce:.1f}")
    h.check("c_saturates:cml", h.rec.mode_tspc == 0 and h.rec.cal_fail == 0)


@case(budget=2500, seed=44)
@with_fig(_fosc(3.6e9))
async def c_void_fail(h):
    """A self-oscillation above the step bound (6 fb edges a cycle): four
    void windows, C = 1023, cal_fail, lock never claimed."""
    r, c, ce = await _selfosc(h, "c_void_fail")
    h.check("c_void_fail:C_1023_cal_fail", c == 1023 and h.rec.cal_fail == 1, f"C {c}")
    locked = 0
    for _ in range(300):
        rr = await h.cycle()
        locked += rr.lock
    h.check("c_void_fail:lock_never_claimed", locked == 0)


def _mode_case(name, seed, n, f_osc, mode, expect_tspc):
    async def body(h):
        await configure(h, n=n, mode=mode)
        await h.wr(0x0, 1)
        r = await h.wait_state(S_START, 1200)
        c = int(h.lg.selfosc_count.value)
        kc = int(h.lg.u_seq.k.value) * c
        h.info(f"{name}: N {n}, C {c}, k*C {kc} against {256 * n}, mode {'TSPC' if r.mode_tspc else 'CML'}")
        h.check(f"{name}:mode", r is not None and r.mode_tspc == expect_tspc)
        if mode in (None, 0):
            h.check(f"{name}:rule", (kc >= 256 * n) == (not r.mode_tspc))
        t = {}
        for _ in range(60):
            rr = await h.cycle()
            for f in ("dco_en", "tspc_en", "sel_tspc", "cml_pd"):
                if getattr(rr, f) and f not in t:
                    t[f] = rr.k
        if expect_tspc:
            h.check(f"{name}:switch_order",
                    all(f in t for f in ("tspc_en", "sel_tspc", "cml_pd"))
                    and t["tspc_en"] < t["sel_tspc"] < t["cml_pd"], f"{t}")
        else:
            h.check(f"{name}:no_switch", not any(f in t for f in ("tspc_en", "sel_tspc", "cml_pd")))
        b = await cold_start_after_start(h, n, name)
        h.check(f"{name}:no_lor", len(h.lor_rises) == 0)
    body.__name__ = name
    body.fig = _fosc(f_osc)
    return case(budget=6000, seed=seed)(body)


async def cold_start_after_start(h, n, tag):
    """From START on (run already 1): the band search, then lock."""
    r = await h.wait_state(S_REALIGN, 3000)
    h.check(f"{tag}:realign", r is not None)
    if r is None:
        return None
    best, errs = nearest_band(h.fig, n * h.fig.f_ref)
    h.check(f"{tag}:nearest_band", errs[r.band] <= errs[best] + 0.004, f"band {r.band}, nearest {best}")
    rl = await run_to_lock(h, tag)
    h.check(f"{tag}:lock", rl is not None)
    if rl is not None:
        await lock_quality(h, tag, n)
    return r.band


def _k_reset():
    """K_RESET from rtl/damlock_k.svh (written by benches/fit_k.tcl)."""
    import re
    with open(os.path.join(ROOT, "rtl", "damlock_k.svh")) as fh:
        m = re.search(r"localparam\s+logic\s*\[7:0\]\s*K_RESET\s*=\s*8'd([0-9]+)\s*;", fh.read())
    if m is None:
        raise RuntimeError("rtl/damlock_k.svh holds no K_RESET = 8'dNN")
    return int(m.group(1))


# N = 16: CML iff k*C >= 4096. The two automatic cases straddle the
# threshold of the committed k: C = ceil(4096 / k) - 2 and + 2 (k = 93:
# C >= 44.04, so C = 43 and 47).
_C_EDGE = 4096 / _k_reset()
mode_tspc_auto = _mode_case("mode_tspc_auto", 51, 16, (math.ceil(_C_EDGE) - 2) * 12 * 50e6 / 64, None, 1)
mode_cml_auto = _mode_case("mode_cml_auto", 52, 16, (math.ceil(_C_EDGE) + 2) * 12 * 50e6 / 64, None, 0)
mode_tspc_n24 = _mode_case("mode_tspc_n24", 53, 24, 0.45e9, None, 1)
mode_cml_forced = _mode_case("mode_cml_forced", 54, 24, 0.45e9, 1, 0)
mode_tspc_forced = _mode_case("mode_tspc_forced", 55, 24, 1.2188e9, 2, 1)


# ------------------------------------------------------------------ registers at run = 1 (DR-12)
@case(budget=6000, seed=61)
async def regs_run1(h):
    """Every register but RUN written while run = 1 is ignored, in BIAS,
    in the band search and in TRACK; the loop still locks at N = 24."""
    await h.wr(0x0, 1)
    bad = []
    for st, where in ((S_BIAS, "bias"), (S_BAND, "band"), (S_TRACK, "track")):
        r = await h.wait_state(st, 3000)
        if r is None:
            h.check(f"regs_run1:{where}_reached", False)
            continue
        for a in range(1, 12):
            before = await h.rd(a)
            await h.wr(a, before ^ 0xFF)
            after = await h.rd(a)
            if after != before:
                bad.append(f"{where}:{a:#x}")
        h.check(f"regs_run1:writes_ignored_in_{where}", not any(x.startswith(where) for x in bad),
                " ".join(bad))
        h.check(f"regs_run1:msel_kept_in_{where}", h.rec.msel == 2, f"msel {h.rec.msel}")
    r = await run_to_lock(h, "regs_run1")
    h.check("regs_run1:lock", r is not None and r.band == nearest_band(h.fig, 1.2e9)[0])
    if r is not None:
        await lock_quality(h, "regs_run1", 24)
    await h.wr(0x0, 0)
    r = await h.wait_state(S_IDLE, 4)
    h.check("regs_run1:run_written_at_run1", r is not None and r.dco_en == 0 and r.bias_en == 0)
    h.check("regs_run1:lock_low_on_entering_idle", r is not None and r.lock == 0,
            f"lock {r.lock if r else None} with dco_en {r.dco_en if r else None}")
    await h.wr(0x1, 0)
    h.check("regs_run1:writable_again_at_run0", (await h.rd(0x1)) == 0)


# ------------------------------------------------------------------ gear ladder
@case(budget=4000, seed=71)
async def gear_ladder(h):
    """ACQUIRE at preset codes 1.2 % fast (no band search): the ladder
    11 -> 10 -> 01 -> 00, each shift at a sign change, then TRACK and lock."""
    d = Dco.from_figures(h.fig)
    f0 = int(round(d.fine_for(51, 1.2e9)))
    pf = int(round(d.fine_for(51, 1.2e9 * 1.012)))
    await configure(h, start=4, pband=51, pfine=pf)
    await h.wr(0x0, 1)
    r = await h.wait_state(S_REALIGN, 400)
    h.check("gear_ladder:realign_at_gear_11", r is not None and r.gear == 3)
    tr = Track()
    r = await h.wait_state(S_ACQUIRE, 8)
    h.check("gear_ladder:acquire", r is not None and r.stall == 0)
    t0 = h.n_cycles
    r = await h.wait_for(lambda rr: (tr.feed(rr), rr.state == S_TRACK)[1], 2500)
    h.check("gear_ladder:track_reached", r is not None)
    h.info(f"gear_ladder: fine {pf} (1.2 GHz at {f0}), ACQUIRE to TRACK {h.n_cycles - t0} cycles, "
           f"gears {tr.gears}")
    h.check("gear_ladder:ladder_11_10_01_00", tr.gears == [2, 1, 0], f"{tr.gears}")
    h.check("gear_ladder:shifts_at_sign_changes", tr.bad_shift == 0, f"{tr.bad_shift}")
    r = await run_to_lock(h, "gear_ladder", 500)
    h.check("gear_ladder:lock", r is not None)
    if r is not None:
        await lock_quality(h, "gear_ladder", 24)


# ------------------------------------------------------------------ loss of reference
async def lose(h, periods):
    """Stop the reference for `periods` periods of time; the first missing
    edge's time and the flag's: lor's rise, or, where lor is still set from
    an earlier loss (a relock), the loss timers' flag lost_a (None if
    neither rose)."""
    sticky = int(h.lg.lor.value) == 1
    src = h.lost_rises if sticky else h.lor_rises
    nl = len(src)
    t_miss = h.ref_off()
    await h.wait_periods(periods)
    t_flag = src[nl] if len(src) > nl else None
    return t_miss, t_flag


def check_flag(h, tag, t_miss, t_flag, limit=4.0, listed=False):
    ok = t_flag is not None
    h.check(f"{tag}:lor_set", ok)
    if ok:
        p = (t_flag - t_miss) / h.Tfs
        h.info(f"{tag}: lor {p:.2f} reference periods after the first missing edge")
        h.check(f"{tag}:lor_within_4_periods", 0.0 < p <= limit, f"{p:.2f} periods")
    else:
        h.check(f"{tag}:lor_within_4_periods", False, "no flag")


async def holdover(h, tag, n_half=120):
    """While the reference is away: band and fine hold, up = dn = 0, lock 0."""
    lg = h.lg
    await h.wait_periods(4.5)
    # the fine code as the DAC sees it: binary LSBs and thermometer selects
    b0, f0, s0 = int(lg.band.value), int(lg.fine.value), int(lg.seg.value)
    bad = 0
    ph0 = h.an.dco_phase(h.now() * 1e-15)
    t0 = h.now()
    for _ in range(n_half):
        await h.wait_periods(0.5)
        if (int(lg.band.value) != b0 or int(lg.fine.value) != f0 or int(lg.seg.value) != s0
                or int(lg.up.value)
                or int(lg.dn.value) or int(lg.lock.value)):
            bad += 1
    h.check(f"{tag}:holdover_holds_codes", bad == 0, f"{bad} samples moved")
    ph1 = h.an.dco_phase(h.now() * 1e-15)
    return (ph1 - ph0) / ((h.now() - t0) * 1e-15) if ph0 is not None and ph1 is not None else math.nan


async def relock(h, tag, entry_gear, n=24, max_cycles=LOCK_WAIT):
    """From the reference's return: HOLD, QUALIFY, REALIGN, ACQUIRE at
    entry_gear, TRACK with lor cleared, lock. Returns the relock time (s)."""
    t_back = h.now()
    r = await h.wait_state(S_HOLD, 4)
    h.check(f"{tag}:hold_on_return", r is not None)
    r = await h.wait_state(S_QUALIFY, 6)
    h.check(f"{tag}:qualify", r is not None and r.lor == 1)
    r = await h.wait_state(S_REALIGN, 14)
    h.check(f"{tag}:realign", r is not None)
    r = await h.wait_state(S_ACQUIRE, 8)
    h.check(f"{tag}:acquire_at_gear", r is not None and r.gear == entry_gear,
            f"gear {r.gear if r else None}, expected {entry_gear}")
    r = await h.wait_state(S_TRACK, max_cycles)
    h.check(f"{tag}:track_lor_cleared", r is not None and r.lor == 0)
    r = await run_to_lock(h, tag, 600)
    h.check(f"{tag}:lock_after_relock", r is not None)
    if r is None:
        return math.nan
    dt = (h.now() - t_back) * 1e-15
    h.info(f"{tag}: relock {dt * 1e6:.2f} us from the reference's return")
    return dt


async def to_state(h, st, n=24, mode=None, start=None, max_cycles=3000, extra=0):
    await configure(h, n=n, mode=mode, start=start)
    await h.wr(0x0, 1)
    r = await h.wait_state(st, max_cycles)
    h.check(f"{h.case}:reached_{STATE_NAMES[st]}", r is not None)
    if extra:
        await h.cycles(extra)
    return r


async def finish_to_lock(h, tag, n=24):
    r = await h.wait_state(S_TRACK, 3000)
    h.check(f"{tag}:track_lor_cleared", r is not None and r.lor == 0)
    r = await run_to_lock(h, tag, 1000)
    h.check(f"{tag}:lock_after_loss", r is not None)


@case(budget=1000, seed=81)
async def lor_idle(h):
    """IDLE (run = 0): nothing runs; no flag, still IDLE, outputs known."""
    await h.cycles(2)
    t_miss, t_flag = await lose(h, 10)
    h.ref_on()
    await h.cycles(3)
    u = h.count_unknown()
    h.check("lor_idle:no_flag_still_idle", t_flag is None and h.rec.state == S_IDLE and u == 0)


@case(budget=4000, seed=82)
async def lor_bias(h):
    """BIAS: no clock of the logic runs but the reference."""
    await to_state(h, S_BIAS, extra=10)
    t_miss, t_flag = await lose(h, 10)
    h.check("lor_bias:lor_set", t_flag is not None)
    h.ref_on()
    r = await h.wait_state(S_START, 400)
    c = int(h.lg.selfosc_count.value)
    h.check("lor_bias:sequence_resumes_C", r is not None and abs(c - c_expect(h.fig)) <= 1.5, f"C {c}")
    await finish_to_lock(h, "lor_bias")


@case(budget=4000, seed=83)
async def lor_selfosc(h):
    await to_state(h, S_SELFOSC, extra=30)
    t_miss, t_flag = await lose(h, 10)
    check_flag(h, "lor_selfosc", t_miss, t_flag)
    h.check("lor_selfosc:no_lock_with_lor", h.rec.lock == 0)
    h.ref_on()
    r = await h.wait_state(S_START, 400)
    c = int(h.lg.selfosc_count.value)
    h.check("lor_selfosc:restarted_window_C", r is not None and abs(c - c_expect(h.fig)) <= 1.5
            and r.cal_fail == 0, f"C {c}")
    h.check("lor_selfosc:lor_sticky", h.rec.lor == 1)
    await finish_to_lock(h, "lor_selfosc")


@case(budget=4000, seed=84)
@with_fig(_fosc(0.45e9))
async def lor_selfosc_slow(h):
    """SELFOSC with a slow CML (fb 37.5 MHz, 0.75 of the reference)."""
    await to_state(h, S_SELFOSC, extra=30)
    t_miss, t_flag = await lose(h, 12)
    check_flag(h, "lor_selfosc_slow", t_miss, t_flag)
    h.ref_on()
    r = await h.wait_state(S_START, 400)
    c = int(h.lg.selfosc_count.value)
    h.check("lor_selfosc_slow:C_after_void", r is not None and abs(c - c_expect(h.fig)) <= 1.5, f"C {c}")
    await finish_to_lock(h, "lor_selfosc_slow")


@case(budget=4000, seed=85)
async def lor_decide(h):
    await to_state(h, S_DECIDE)
    t_miss, t_flag = await lose(h, 10)
    check_flag(h, "lor_decide", t_miss, t_flag)
    h.check("lor_decide:state_held", h.rec.state == S_DECIDE)
    h.ref_on()
    await finish_to_lock(h, "lor_decide")
    h.check("lor_decide:cml", h.rec.mode_tspc == 0)


@case(budget=4000, seed=86)
async def lor_start(h):
    await to_state(h, S_START, extra=4)
    t_miss, t_flag = await lose(h, 12)
    check_flag(h, "lor_start", t_miss, t_flag)
    h.ref_on()
    await finish_to_lock(h, "lor_start")


def _lor_tspc(name, seed, st):
    async def body(h):
        await to_state(h, st, extra=3)
        t_miss, t_flag = await lose(h, 12)
        check_flag(h, name, t_miss, t_flag)
        h.ref_on()
        await finish_to_lock(h, name)
        h.check(f"{name}:switch_completed", h.rec.sel_tspc == 1 and h.rec.cml_pd == 1 and h.rec.mode_tspc == 1)
    body.__name__ = name
    body.fig = _fosc(0.45e9)
    return case(budget=5000, seed=seed)(body)


lor_tspc_en = _lor_tspc("lor_tspc_en", 87, S_TSPC_EN)
lor_tspc_sw = _lor_tspc("lor_tspc_sw", 88, S_TSPC_SW)
lor_tspc_pd = _lor_tspc("lor_tspc_pd", 89, S_TSPC_PD)


def _lor_band(name, seed, after, periods, one_edge=False):
    async def body(h):
        await to_state(h, S_BAND, extra=after)
        b_now = h.rec.band
        if one_edge:
            nl = len(h.lor_rises)
            h.ref_off()
            await h.wait_periods(1.5)
            h.ref_on()
            h.info(f"{name}: one missing edge at band {b_now}: lor rises {len(h.lor_rises) - nl}")
        else:
            t_miss, t_flag = await lose(h, periods)
            h.info(f"{name}: loss at band {b_now} (fb {Dco.from_figures(h.fig).freq(b_now, 512) / 24e6:.1f} MHz)")
            check_flag(h, name, t_miss, t_flag)
            h.ref_on()
        r = await h.wait_state(S_REALIGN, 3000)
        best, errs = nearest_band(h.fig, 1.2e9)
        h.check(f"{name}:nearest_band_after_loss", r is not None and errs[r.band] <= errs[best] + 0.004
                and r.cal_fail == 0, f"band {r.band if r else None}, nearest {best}")
        await finish_to_lock(h, name)
    body.__name__ = name
    return case(budget=6000, seed=seed)(body)


lor_band_first_step = _lor_band("lor_band_first_step", 90, 30, 12)
lor_band_late = _lor_band("lor_band_late", 91, 400, 12)
lor_band_one_edge = _lor_band("lor_band_one_edge", 92, 200, 0, one_edge=True)


@case(budget=5000, seed=93)
async def lor_realign(h):
    """REALIGN (in the stall): the clk_q timer flags it."""
    await to_state(h, S_REALIGN)
    t_miss, t_flag = await lose(h, 10)
    check_flag(h, "lor_realign", t_miss, t_flag)
    h.ref_on()
    await relock(h, "lor_realign", entry_gear=3)


@case(budget=6000, seed=94)
async def lor_acquire(h):
    """ACQUIRE in gear 10: holdover, relock from gear 10."""
    await to_state(h, S_ACQUIRE)
    await h.wait_for(lambda r: r.gear == 2, 2000)
    await h.cycles(20)
    nl = len(h.lor_rises)
    t_miss = h.ref_off()
    await holdover(h, "lor_acquire", 60)
    t_flag = h.lor_rises[nl] if len(h.lor_rises) > nl else None
    check_flag(h, "lor_acquire", t_miss, t_flag)
    h.ref_on()
    await relock(h, "lor_acquire", entry_gear=2)


async def _locked(h):
    await to_state(h, S_TRACK)
    r = await run_to_lock(h, h.case)
    h.check(f"{h.case}:locked_before_loss", r is not None)
    await h.cycles(30)


@case(budget=8000, seed=95)
async def lor_track(h):
    """TRACK, locked: a 2 us loss; lock falls with lor; holdover; relock."""
    await _locked(h)
    nl = len(h.lor_rises)
    t_miss = h.ref_off()
    f_hold = await holdover(h, "lor_track", 180)
    t_flag = h.lor_rises[nl] if len(h.lor_rises) > nl else None
    check_flag(h, "lor_track", t_miss, t_flag)
    h.check("lor_track:lock_falls_with_lor", int(h.lg.lock.value) == 0 and int(h.lg.lor.value) == 1)
    h.info(f"lor_track: holdover DCO {f_hold * 1e-9:.6f} GHz")
    h.check("lor_track:holdover_frequency", abs(f_hold / 1.2e9 - 1.0) < 1e-3, f"{f_hold * 1e-9:.6f} GHz")
    h.ref_on()
    dt = await relock(h, "lor_track", entry_gear=2)
    h.check("lor_track:no_lor2", h.rec.lor2 == 0)
    h.check("lor_track:relock_within_10us", dt <= 10e-6, f"{dt * 1e6:.2f} us")


@case(budget=9000, seed=96)
async def lor_hold_qualify(h):
    """A second loss in HOLD and another in QUALIFY: each flagged, lor2
    set, the relock restarts and completes."""
    await _locked(h)
    await lose(h, 10)
    h.ref_on()
    r = await h.wait_state(S_HOLD, 4)
    h.check("lor_hold_qualify:hold", r is not None)
    nl = len(h.lost_rises)
    t_miss = h.ref_off()
    await h.wait_periods(10)
    ok = len(h.lost_rises) > nl
    h.check("lor_hold_qualify:second_loss_in_hold_flagged", ok)
    if ok:
        p = (h.lost_rises[nl] - t_miss) / h.Tfs
        h.info(f"lor_hold_qualify: second loss flagged {p:.2f} periods after its first missing edge")
        h.check("lor_hold_qualify:second_loss_within_4_periods", p <= 4.0, f"{p:.2f}")
    h.ref_on()
    r = await h.wait_state(S_QUALIFY, 8)
    h.check("lor_hold_qualify:qualify", r is not None)
    await h.cycles(3)
    nl = len(h.lost_rises)
    h.ref_off()
    await h.wait_periods(10)
    h.ref_on()
    h.check("lor_hold_qualify:loss_in_qualify_flagged", len(h.lost_rises) > nl)
    r = await h.wait_state(S_HOLD, 4)
    h.check("lor_hold_qualify:back_to_hold", r is not None)
    v = await h.rd(0xD)
    h.check("lor_hold_qualify:lor2_set", (v >> 7) & 1 == 1 and h.rec.lor2 == 1, f"BAND {v:#04x}")
    r = await h.wait_state(S_TRACK, 3000)
    r = await run_to_lock(h, "lor_hold_qualify", 800)
    h.check("lor_hold_qualify:relock_completes", r is not None and r.lor == 0)


@case(budget=9000, seed=97)
async def lor_relock_gear01(h):
    """A second loss in gear 01 of a relock (DR-14): ACQUIRE again from
    gear 10, not 01."""
    await _locked(h)
    await lose(h, 100)
    h.ref_on()
    r = await h.wait_state(S_ACQUIRE, 30)
    r = await h.wait_for(lambda rr: rr.gear == 1, 2000)
    h.check("lor_relock_gear01:relock_reached_gear_01", r is not None and r.state == S_ACQUIRE)
    t_miss, t_flag = await lose(h, 50)
    check_flag(h, "lor_relock_gear01", t_miss, t_flag)
    h.ref_on()
    await relock(h, "lor_relock_gear01", entry_gear=2)
    h.check("lor_relock_gear01:lor2_set", h.rec.lor2 == 1)


@case(budget=14000, seed=98)
async def lor_return_phases(h):
    """Relock after a 2 us loss in TRACK with the reference returning at 4
    phases (0 to 15 ns of shift); each within 10 us."""
    await _locked(h)
    worst = 0.0
    for i, sh in enumerate((0.0, 5e-9, 10e-9, 15e-9)):
        await h.wait_for(lambda r: r.lock and r.state == S_TRACK, 3000)
        await h.cycles(30)
        await lose(h, 100)
        h.ref_on(sh)
        t_back = h.now()
        r = await run_to_lock(h, "lor_return_phases", 1000)
        dt = (h.now() - t_back) * 1e-15 if r is not None else math.inf
        h.info(f"lor_return_phases: return shifted {sh * 1e9:.1f} ns: lock {dt * 1e6:.2f} us after it")
        h.check(f"lor_return_phases:lock_after_return_{i}", r is not None)
        worst = max(worst, dt)
    h.check("lor_return_phases:relock_within_10us", worst <= 10e-6, f"worst {worst * 1e6:.2f} us")


# ------------------------------------------------------------------ the model's relock, the same run
AGREE_HOLD = 40           # cycles in lock before the loss
AGREE_GAP = 100           # periods without reference (2 us)
AGREE_TOL = 2             # reference cycles


def model_run(fig, n, pband, pfine, hold, gap_s):
    """The same run on the loop model (model/loop.py), jitter 0: START
    register 6 (straight to START, then REALIGN and ACQUIRE at the preset
    codes), the DCO starting at phase 0 with fb's first edge there; lock,
    `hold` cycles, the reference away until gap_s after its last edge.
    Returns (cycles from START to lock, relock time in s), None for a run
    that did not lock."""
    from model.loop import START, Loop
    L = Loop(fig, n, seed=1, jitter_rms=0.0, start_dco=1, start_acq=1, pband=pband, pfine=pfine)
    L.an.dco_origin = 0.0
    k0 = []
    done = lambda L: L.logic.lock or L.logic.cal_fail  # noqa: E731
    if L.run(6000, until=lambda L: (not k0 and L.logic.state == START and k0.append(L.k)) or done(L)) is None:
        return None, None
    if not L.logic.lock:
        if L.run(6000, until=done) is None or not L.logic.lock:
            return None, None
    n_lock = L.k - k0[0]
    L.run(hold)
    L.lose_reference(gap_s, 0.0)
    t_back = L.t_next
    t = L.run(6000, until=done)
    if t is None or not L.logic.lock:
        return n_lock, None
    return n_lock, t - t_back


def _agree_case(n, shift):
    """Relock after a 2 us loss at N, the reference returning `shift` s
    off its grid, in the bench and in the loop model on the same run (the
    DCO's start phase and the divider's state lined up, jitter 0): the
    cycles from START to lock and the relock time agree within
    AGREE_TOL reference cycles."""
    async def body(h):
        tag = f"relock_model_n{n}"
        fig = h.fig
        ft = n * fig.f_ref
        b, _ = nearest_band(fig, ft)
        pf = int(round(Dco.from_figures(fig).fine_for(b, ft * 1.003)))
        h.an.jit = 0.0
        h.an.dco_start = 0.0
        h.an.div = Div456(0)
        await configure(h, n=n, start=6, pband=b, pfine=pf)
        await h.wr(0x0, 1)
        r = await h.wait_state(S_START, 8)
        h.check(f"{tag}:start", r is not None)
        k0 = h.n_cycles
        r = await run_to_lock(h, tag, 3000)
        h.check(f"{tag}:lock", r is not None)
        if r is None:
            return
        n_lock = h.n_cycles - k0
        await h.cycles(AGREE_HOLD)
        t_miss = h.ref_off()
        await h.wait_periods(AGREE_GAP)
        h.ref_on(shift)
        t_back = h.ref_base + h.ref_k * h.Tfs
        gap_s = (t_back - (t_miss - h.Tfs)) * 1e-15
        r = await run_to_lock(h, tag, 3000)
        h.check(f"{tag}:relock", r is not None)
        if r is None:
            return
        dt = (r.t - t_back) * 1e-15
        m_lock, m_dt = model_run(fig, n, b, pf, AGREE_HOLD, gap_s)
        h.info(f"{tag}: band {b} fine {pf}; START to lock {n_lock} cycles (model {m_lock}); "
               f"relock {dt * 1e6:.3f} us (model "
               f"{'none' if m_dt is None else f'{m_dt * 1e6:.3f}'} us), return {shift * 1e9:.1f} ns "
               f"off the grid")
        h.check(f"{tag}:start_to_lock_agrees", m_lock is not None and abs(n_lock - m_lock) <= AGREE_TOL,
                f"{n_lock} against {m_lock} cycles")
        h.check(f"{tag}:relock_agrees", m_dt is not None and abs(dt - m_dt) <= AGREE_TOL * h.T,
                f"{dt * 1e6:.3f} against {'none' if m_dt is None else f'{m_dt * 1e6:.3f}'} us")
    body.__name__ = f"relock_model_n{n}"
    return body


relock_model_n16 = case(budget=5000, seed=101)(_agree_case(16, 7e-9))
relock_model_n20 = case(budget=5000, seed=102)(_agree_case(20, 7e-9))
relock_model_n24 = case(budget=5000, seed=103)(_agree_case(24, 7e-9))
