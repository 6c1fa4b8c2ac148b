"""The model's loop filter and lock detector against cycles worked by hand
from the equations of rtl/damlock_dlf.sv and rtl/damlock_lockdet.sv.

Units: the integral holds 10 integer and 10 fractional bits, so one fine
LSB is 1024 and mid-scale (512) is 524288. Steps from the product's
registers: 0x44 = 4 << 4 = 64 (1/16 LSB), 0x74 = 512, 0x94 = 2048,
0xB4 = 4 << 11 = 8192 (8 LSB); the slip step is R * 8192 = 32768 (32 LSB).
"""
import os
import sys
from dataclasses import replace

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.dlf import (GSTEP_RESET, LockState, dlf_next, dlf_rail, dlf_reset,  # noqa: E402
                       gstep, lock_next)

MID = 512 << 10


def loaded(gear, pfine=512, pband=32):
    s = dlf_reset()
    return dlf_next(s, load=1, load_gear=gear, active=0, e_q=0, fb_step=1, pband=pband, pfine=pfine)


def act(s, e_q, fb_step=1):
    return dlf_next(s, load=0, load_gear=0, active=1, e_q=e_q, fb_step=fb_step, pband=0, pfine=0)


def test_register_steps():
    assert [gstep(g) for g in GSTEP_RESET] == [64, 512, 2048, 8192]


def test_load():
    s = loaded(3, pfine=700, pband=40)
    assert (s.integ, s.sd, s.fine, s.band, s.gear, s.up, s.dn) == (700 << 10, 0, 700, 40, 3, 0, 0)


def test_tracking_gear_and_sigma_delta_by_hand():
    # e_q = 1 (fb first): d = -1, integral -= 64 a cycle, dn every cycle.
    s = loaded(0)
    s = act(s, 1)
    # integ 524224 = 511 + 960/1024; sd 0 + 960 = 960, no carry: fine 511
    assert (s.integ, s.sd, s.fine, s.up, s.dn) == (524224, 960, 511, 0, 1)
    s = act(s, 1)
    # integ 524160 (frac 896); sd 960 + 896 = 1856: carry, sd 832, fine 512
    assert (s.integ, s.sd, s.fine) == (524160, 832, 512)
    s = act(s, 1)
    # integ 524096 (frac 832); 832 + 832 = 1664: carry, sd 640, fine 512
    assert (s.integ, s.sd, s.fine) == (524096, 640, 512)
    # a late decision (e_q = 0) drives up and adds the step back
    s = act(s, 0)
    assert (s.integ, s.up, s.dn) == (524160, 1, 0)


def test_sigma_delta_mean_is_the_integral():
    s = replace(loaded(0), integ=(300 << 10) + 256)      # 300.25
    fines = []
    for _ in range(1024):
        s = dlf_next(s, load=0, load_gear=0, active=0, e_q=0, fb_step=1, pband=0, pfine=0)
        fines.append(s.fine)
    assert sum(fines) / len(fines) == 300.25
    assert set(fines) == {300, 301}


def test_acquisition_gear_sums_four_decisions():
    s = loaded(3)
    for k in range(3):
        s = act(s, 0)
        assert (s.integ, s.acc, s.rcnt, s.up, s.dn) == (MID, k + 1, k + 1, 0, 0)
    s = act(s, 0)
    # S = +4: integral += 4 * 8192 = 32768 (32 LSB), up held for 4 cycles
    assert (s.integ, s.fine, s.up, s.dn, s.acc, s.rcnt) == (MID + 32768, 544, 1, 0, 0, 0)
    assert (s.last_vld, s.last_sgn, s.scnt) == (1, 1, 0)
    for _ in range(3):
        s = act(s, 1)
        assert (s.up, s.dn, s.integ) == (1, 0, MID + 32768)
    s = act(s, 1)
    # S = -4: back to mid-scale, dn, one sign change counted
    assert (s.integ, s.up, s.dn, s.scnt, s.last_sgn) == (MID, 0, 1, 1, 0)


def test_mixed_sum_uses_its_magnitude():
    s = loaded(2)                       # gear 10, step 2048
    for e in (0, 1, 0, 0):              # S = +1 +(-1) +1 +1 = +2
        s = act(s, e)
    assert s.integ == MID + 2 * 2048 and s.up == 1
    for e in (0, 1, 0, 1):              # S = 0: no step, neither up nor dn
        s = act(s, e)
    assert s.integ == MID + 2 * 2048 and (s.up, s.dn) == (0, 0)


def test_gear_shifts_after_eight_sign_changes_in_gear_11():
    s = loaded(3)
    cycles = 0
    for u in range(9):
        for _ in range(4):
            s = act(s, u % 2)
            cycles += 1
        if u < 8:
            assert s.gear == 3, f"shifted early, update {u + 1}"
    # update 1 sets the sign, updates 2..8 count 7 changes, update 9 is the 8th
    assert s.gear == 2 and cycles == 36 and s.scnt == 0


def test_slip_aid_both_ways():
    s = loaded(0)
    a = act(s, 1, fb_step=0)        # no fb edge: +32 LSB, up, gear 11
    assert (a.integ, a.up, a.dn, a.gear) == (MID + 32768, 1, 0, 3)
    b = act(s, 0, fb_step=3)        # three edges: -(3 - 1) * 32 LSB, dn
    assert (b.integ, b.fine, b.up, b.dn, b.gear) == (MID - 65536, 448, 0, 1, 3)
    # in gear 11 the slip's up is held until the next update
    c = act(a, 1)
    assert c.up == 1 and c.integ == a.integ


def test_integral_saturates_and_fine_never_wraps():
    top = (1 << 20) - 1
    s = replace(loaded(0), integ=top - 10, sd=5)
    s = act(s, 0)
    assert s.integ == top
    # 1023 + carry of (5 + 1023) = 1024 would wrap: fine holds at 1023
    assert s.fine == 1023 and s.sd == 4
    assert dlf_rail(s)
    lo = act(replace(loaded(0), integ=10), 1)
    assert lo.integ == 0 and lo.fine == 0 and dlf_rail(lo)


def test_band_hop_after_64_cycles_in_the_zone():
    s = replace(loaded(0, pband=40), integ=1000 << 10)
    for k in range(63):
        s = act(s, k % 2)
        assert s.band == 40
    s = act(s, 1)
    assert (s.band, s.integ, s.gear, s.railcnt) == (41, MID, 3, 0)
    t = replace(loaded(0, pband=40), integ=30 << 10)
    for k in range(64):
        t = act(t, k % 2)
    assert t.band == 39
    u = replace(loaded(0, pband=63), integ=1000 << 10)
    for k in range(64):
        u = act(u, k % 2)
    assert u.band == 63 and u.cal_fail == 1


def test_hold_when_neither_load_nor_active():
    s = act(loaded(0), 0)
    h = dlf_next(s, load=0, load_gear=0, active=0, e_q=1, fb_step=0, pband=0, pfine=0)
    assert (h.integ, h.gear, h.up, h.dn) == (s.integ, s.gear, 0, 0)


def test_lock_after_64_cycles_and_cleared_by_a_run_of_8():
    s = LockState()
    for k in range(63):
        s = lock_next(s, en=1, rail=0, e_q=k % 2)
        assert s.lock == 0
    s = lock_next(s, en=1, rail=0, e_q=1)
    assert s.lock == 1
    for k in range(6):
        s = lock_next(s, en=1, rail=0, e_q=1)
        assert s.lock == 1, k
    s = lock_next(s, en=1, rail=0, e_q=1)      # the eighth equal decision in a row
    assert s.lock == 0 and s.cnt == 0
    assert lock_next(LockState(cnt=64, lock=1), en=1, rail=1, e_q=0).lock == 0


def alternate(s, updates):
    """Sums of +4 and -4 in turn (four equal decisions each): every update
    after the first changes sign. Returns the state and the gear after each
    update."""
    gears = []
    for u in range(updates):
        for _ in range(4):
            s = act(s, u % 2)
        gears.append(s.gear)
    return s, gears


def test_regear_holds_the_integral_and_sets_the_relock_count():
    s = replace(loaded(0), integ=(600 << 10) + 77, up=1)
    r = dlf_next(s, load=0, load_gear=0, active=0, e_q=0, fb_step=1, pband=0, pfine=0,
                 regear=1, rg_gear=2)
    assert (r.integ, r.band, r.gear, r.quick, r.up, r.dn) == ((600 << 10) + 77, 32, 2, 1, 0, 0)
    # quick: the sixth sign change shifts (7 updates), not the sixteenth
    _, gears = alternate(r, 8)
    assert gears[:6] == [2] * 6 and gears[6] == 1
    # the cold-start count in gear 10 takes 16 sign changes (17 updates)
    _, gears = alternate(loaded(2), 18)
    assert gears[:16] == [2] * 16 and gears[16] == 1
    # a slip clears quick: back to gear 11 with the cold-start counts
    q = act(r, 0, fb_step=0)
    assert (q.gear, q.quick) == (3, 0)
    # load clears it too; regear from gear 11 when ACQUIRE was never reached
    assert dlf_next(r, load=1, load_gear=3, active=0, e_q=0, fb_step=1, pband=5, pfine=9).quick == 0
    r3 = dlf_next(s, load=0, load_gear=0, active=0, e_q=0, fb_step=1, pband=0, pfine=0,
                  regear=1, rg_gear=3)
    assert r3.gear == 3 and r3.quick == 1


def test_phase_only_relock_after_tracking():
    """A regear after an active cycle in gear 00 (trk) sets ponly: in gears
    10 and 01 the integral holds and the second sign change shifts; in gear
    00 the integral runs again. Without trk the relock keeps its integral
    steps and the count of 6."""
    s = replace(loaded(0), integ=(600 << 10) + 77)
    assert s.trk == 0
    t = act(s, 0)                                  # one tracking cycle: trk set
    assert t.trk == 1 and t.integ == (600 << 10) + 77 + 64      # step0 = 1/16 LSB
    r = dlf_next(t, load=0, load_gear=0, active=0, e_q=0, fb_step=1, pband=0, pfine=0,
                 regear=1, rg_gear=2)
    assert (r.gear, r.quick, r.trk, r.ponly) == (2, 1, 1, 1)
    # gear 10, then 01: the second sign change shifts (3 updates each), the
    # integral never moves
    q, gears = alternate(r, 3)
    assert gears == [2, 2, 1] and q.integ == t.integ
    q, gears = alternate(q, 3)
    assert gears == [1, 1, 0] and q.integ == t.integ
    # gear 00: the integral runs again
    assert act(q, 1).integ == t.integ - 64
    # without trk: the integral moves in gear 10 and the sixth sign change shifts
    r0 = dlf_next(s, load=0, load_gear=0, active=0, e_q=0, fb_step=1, pband=0, pfine=0,
                  regear=1, rg_gear=2)
    assert r0.ponly == 0
    q0, gears = alternate(r0, 8)
    assert gears[:6] == [2] * 6 and gears[6] == 1
    assert act(r0, 0).integ == s.integ      # mid-update: no integral step yet
    q1 = r0
    for _ in range(4):
        q1 = act(q1, 0)
    assert q1.integ == s.integ + 4 * (4 << 9)   # gear 10: 2 LSB a decision, sum of 4
    # a slip clears trk and ponly; so does a load
    sl = act(r, 0, fb_step=0)
    assert (sl.gear, sl.quick, sl.trk, sl.ponly) == (3, 0, 0, 0)
    ld = dlf_next(r, load=1, load_gear=3, active=0, e_q=0, fb_step=1, pband=5, pfine=9)
    assert (ld.trk, ld.ponly) == (0, 0)
