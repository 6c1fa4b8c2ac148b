"""The loop filter and the lock detector, bit-true with rtl/damlock_dlf.sv
and rtl/damlock_lockdet.sv as they stand.

Each function takes the registers' values before a ref_clk rising edge and
the block's inputs, and returns the registers' values after it, with the
RTL's widths, saturations and wraps. Names follow the RTL.

Decision: d = -1 for e_q = 1 (fb first: slow down), +1 for e_q = 0.
Gear 00: one update a cycle, up/dn = sign(d), integral += step0 * d.
Gears 11, 10, 01: one update every R cycles on the sum S of R decisions;
up/dn = sign(S), held between updates; integral += step * S; the gear
steps down after SC_SHIFT sign changes of S, at the update where the sign
changed. Integral: 10 integer bits (fine) and F fractional bits,
saturating. fine = integer part + carry of a first-order sigma-delta on the
fractional bits. Steps: register {exp[7:4], mant[3:0]}, step = mant << exp
in units of 2^-F fine LSB. The DAC takes the code as fine[5:0] and 15
thermometer selects of fine[9:6] (seg, bit k-1 for segment k, on when
fine[9:6] >= k), registered beside fine, so both change on one edge.
Slip aid: fb_step != 1 while active adds
(fb_step = 0) or subtracts ((fb_step - 1) times) R * gear-11 step and puts
the ladder back to gear 11. Hop zone: within RAIL_ZONE codes of an end for
RAIL_CYC active cycles, the band hops toward that end (integral to mid,
gear 11), or cal_fail at band 0 or 63. Regear (relock, HOLD and QUALIFY):
gear = rg_gear, the sums and counts cleared, integral and band held, and
quick set: until a slip, band hop or load every gear shifts after
SC_RELOCK sign changes. Phase-only relock: trk (an active cycle in gear 00
since the last load, slip or hop) makes a regear set ponly; with ponly in
gears 10 and 01 the integral holds and the gear shifts after SC_PHASE
sign changes; a slip, hop or load clears trk and ponly.
"""
from dataclasses import dataclass, replace

# product register reset values (rtl/damlock_regs.sv)
GSTEP_RESET = (0x44, 0x74, 0x94, 0xB4)


@dataclass(frozen=True)
class DlfParams:
    F: int = 10
    R: int = 4
    SC_SHIFT1: int = 16
    SC_SHIFT2: int = 16
    SC_SHIFT3: int = 8
    SC_RELOCK: int = 6
    SC_PHASE: int = 2
    RAIL_CYC: int = 64
    RAIL_ZONE: int = 64

    @property
    def IW(self):
        return 10 + self.F


def therm(fine):
    """The 15 thermometer selects of a 10-bit code's top four bits, as an
    int: bit k-1 (segment k) is 1 when fine >> 6 is at least k."""
    return (1 << ((fine >> 6) & 15)) - 1


@dataclass(frozen=True)
class DlfState:
    integ: int
    sd: int
    fine: int
    band: int
    gear: int
    up: int
    dn: int
    rcnt: int
    acc: int
    last_sgn: int
    last_vld: int
    scnt: int
    railcnt: int
    cal_fail: int
    quick: int = 0
    trk: int = 0
    ponly: int = 0
    seg: int = 0        # the DAC's thermometer selects, therm(fine), registered with it


def dlf_reset(p=DlfParams(), rst_band=32, rst_fine=512):
    """The registers at reset (RST_BAND, RST_FINE: the preset registers'
    reset values)."""
    return DlfState(integ=rst_fine << p.F, sd=0, fine=rst_fine, band=rst_band, gear=0,
                    up=0, dn=0, rcnt=0, acc=0, last_sgn=0, last_vld=0, scnt=0, railcnt=0,
                    cal_fail=0, quick=0, trk=0, ponly=0, seg=therm(rst_fine))


def gstep(reg):
    """Integral step of a GSTEP register: mant << exp (19 bits)."""
    return ((reg & 0xF) << ((reg >> 4) & 0xF)) & ((1 << 19) - 1)


def dlf_next(s, load, load_gear, active, e_q, fb_step, pband, pfine, gsteps=GSTEP_RESET,
             p=DlfParams(), regear=0, rg_gear=2):
    """The registers after one rising edge of ref_clk (load before regear
    before active, as the RTL orders them)."""
    F, R = p.F, p.R
    IW = p.IW
    I_MAX = (1 << IW) - 1
    I_MID = 1 << (IW - 1)
    M22 = (1 << 22) - 1

    def sat_add(a, m):
        t = a + m
        return I_MAX if t > I_MAX else t

    def sat_sub(a, m):
        return 0 if a < m else a - m

    gsel = gsteps[s.gear]
    step = gstep(gsel)
    slip_step = (gstep(gsteps[3]) * R) & M22
    slip_mag = slip_step if fb_step == 0 else (slip_step * ((fb_step - 1) & 7)) & M22
    i_hold = bool(s.ponly and s.gear != 0)
    if i_hold:
        sc_lim = (p.SC_PHASE - 1) & 0x1F
    elif s.quick:
        sc_lim = (p.SC_RELOCK - 1) & 0x1F
    else:
        sc_lim = {3: p.SC_SHIFT3 - 1, 2: p.SC_SHIFT2 - 1}.get(s.gear, p.SC_SHIFT1 - 1) & 0x1F

    d = -1 if e_q else 1
    i_int = s.integ >> F
    zone_hi = i_int >= ((1023 - p.RAIL_ZONE) & 0x3FF)
    zone_lo = i_int <= (p.RAIL_ZONE & 0x3FF)

    integ, band, gear = s.integ, s.band, s.gear
    up, dn = 0, 0
    rcnt, acc = s.rcnt, s.acc
    last_sgn, last_vld = s.last_sgn, s.last_vld
    scnt, railcnt, cal_fail = s.scnt, s.railcnt, s.cal_fail
    quick, trk, ponly = s.quick, s.trk, s.ponly

    if load:
        integ = (pfine & 0x3FF) << F
        band = pband & 0x3F
        gear = load_gear & 3
        rcnt, acc, last_vld, last_sgn, scnt, railcnt, cal_fail = 0, 0, 0, 0, 0, 0, 0
        quick, trk, ponly = 0, 0, 0
    elif regear:
        quick = 1
        ponly = s.trk
        gear = rg_gear & 3
        rcnt, acc, last_vld, last_sgn, scnt, railcnt = 0, 0, 0, 0, 0, 0
    elif active and fb_step != 1:
        # cycle slip: frequency aid, back to gear 11
        if fb_step == 0:
            integ = sat_add(s.integ, slip_mag)
            up = 1
        else:
            integ = sat_sub(s.integ, slip_mag)
            dn = 1
        gear = 3
        quick, trk, ponly = 0, 0, 0
        rcnt, acc, last_vld, scnt = 0, 0, 0, 0
    elif active:
        upd = False
        S = 0
        if s.gear == 0:
            upd = True
            S = d
            trk = 1
        else:
            up, dn = s.up, s.dn        # hold the proportional output
            if s.rcnt >= ((R - 1) & 0xF):
                upd = True
                S = s.acc + d
                acc, rcnt = 0, 0
            else:
                acc = s.acc + d
                rcnt = (s.rcnt + 1) & 0xF
        if upd:
            mag = (step * abs(S)) & M22
            i_add = s.integ
            if S > 0:
                i_add = sat_add(s.integ, mag)
            elif S < 0:
                i_add = sat_sub(s.integ, mag)
            if not i_hold:
                integ = i_add
            up, dn = int(S > 0), int(S < 0)
            if s.gear != 0 and S != 0:
                last_sgn = int(S > 0)
                last_vld = 1
                if s.last_vld and (int(S > 0) != s.last_sgn):
                    if s.scnt >= sc_lim:
                        gear = (s.gear - 1) & 3
                        scnt, acc, rcnt = 0, 0, 0
                    else:
                        scnt = (s.scnt + 1) & 0x1F
        # rail: band hop or cal_fail
        if zone_hi or zone_lo:
            if s.railcnt >= ((p.RAIL_CYC - 1) & 0xFF):
                railcnt = 0
                if zone_hi and s.band != 63:
                    band, integ, gear, quick, trk, ponly = s.band + 1, I_MID, 3, 0, 0, 0
                    acc, rcnt, scnt, last_vld = 0, 0, 0, 0
                elif zone_lo and s.band != 0:
                    band, integ, gear, quick, trk, ponly = s.band - 1, I_MID, 3, 0, 0, 0
                    acc, rcnt, scnt, last_vld = 0, 0, 0, 0
                else:
                    cal_fail = 1
            else:
                railcnt = (s.railcnt + 1) & 0xFF
        else:
            railcnt = 0

    # first-order sigma-delta on the fractional bits
    frac_mask = (1 << F) - 1
    sd_sum = s.sd + (integ & frac_mask)
    sd = 0 if load else sd_sum & frac_mask
    fine_sum = (integ >> F) + (0 if load else (sd_sum >> F) & 1)
    fine = 0x3FF if fine_sum > 0x3FF else fine_sum

    return DlfState(integ=integ, sd=sd, fine=fine, band=band, gear=gear, up=up, dn=dn,
                    rcnt=rcnt, acc=acc, last_sgn=last_sgn, last_vld=last_vld, scnt=scnt,
                    railcnt=railcnt, cal_fail=cal_fail, quick=quick, trk=trk, ponly=ponly,
                    seg=therm(fine))


def dlf_rail(s, p=DlfParams()):
    """The rail output: integer part at 0 or 1023."""
    i = s.integ >> p.F
    return i in (0, 1023)


def dlf_regear(s, gear):
    """A measurement aid (model.bandwidth holds a gear with it; not a path
    of the RTL, whose relock regear is dlf_next's regear input): the gear
    set to `gear`, integral, sigma-delta and band kept, counters cleared."""
    return replace(s, gear=gear & 3, rcnt=0, acc=0, last_vld=0, last_sgn=0, scnt=0, railcnt=0)


# ------------------------------------------------------------ lock detector
@dataclass(frozen=True)
class LockState:
    last: int = 0
    runlen: int = 0
    cnt: int = 0
    lock: int = 0


def lock_next(s, en, rail, e_q, RUN_MAX=8, LOCK_CYC=64):
    """rtl/damlock_lockdet.sv: one rising edge."""
    e_q = int(e_q)
    if not en or rail:
        return LockState(last=e_q, runlen=0, cnt=0, lock=0)
    runlen_nxt = (s.runlen if s.runlen == 0x1F else s.runlen + 1) if e_q == s.last else 0
    if runlen_nxt >= ((RUN_MAX - 1) & 0x1F):
        return LockState(last=e_q, runlen=runlen_nxt, cnt=0, lock=0)
    if s.cnt >= ((LOCK_CYC - 1) & 0xFF):
        return LockState(last=e_q, runlen=runlen_nxt, cnt=LOCK_CYC & 0xFF, lock=1)
    return LockState(last=e_q, runlen=runlen_nxt, cnt=s.cnt + 1, lock=s.lock)
