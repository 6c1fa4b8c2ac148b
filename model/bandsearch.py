"""Band search (DR-1), bit-true with rtl/damlock_bsearch.sv as it stands.

One call of step() is one rising edge of ref_clk; the registers keep the
RTL's names (ph, bi, band, kb, fine, tmr, win, acc, cb, voids, vd_prev,
fail). The count is of fb edges, fb_step each cycle (saturated at 7): at
the target f = N f_ref a window of W cycles counts W.

1. Six binary steps at fine 512, window W1 = 64: the trial band is the
   bits kept so far with the bit under test set; a count above W1 (too
   fast) clears that bit. The result B is the last trial kept, or 0.
2. B counted again at W2 = 256 (cB). The neighbour across the target (B+1
   when cB < W2, B-1 when cB > W2; none at an end band or when cB = W2)
   is counted at W2 (cN); the band whose count lies nearer W2 is kept (B
   on a tie).
3. If the kept band is 63 with a count below W2, or 0 with one above, it
   is counted once more at W2 with fine at the facing end (1023 or 0);
   fail is set only if the target still lies beyond. The search ends
   (done) with the kept band at fine 512.

Every window starts with SETTLE cycles whose steps are not counted. A
cycle with the loss flag (lost: the flag through two ref flops) or a step
above STEP_MAX voids the window, which restarts from its settling cycles;
VOID_MAX void events (a void run counts once) in one window set fail and
end the search. fail is sticky until clr (IDLE). While en is low every
register but fail is held at its reset value.

Cycles with no void: 6 (SETTLE + W1) + 2 (SETTLE + W2) = 960, one more
W2 window at an end band.
"""
from dataclasses import dataclass

FINE_MID = 512
P_SAR, P_FB, P_FN, P_END, P_DONE = range(5)


@dataclass
class BandSearch:
    SETTLE: int = 8
    W1: int = 64
    W2: int = 256
    STEP_MAX: int = 3
    VOID_MAX: int = 8
    # registers (reset values)
    ph: int = P_SAR
    bi: int = 5
    band: int = 32
    kb: int = 0
    fine: int = FINE_MID
    tmr: int = 0
    win: int = 0
    acc: int = 0
    cb: int = 0
    voids: int = 0
    vd_prev: int = 0
    fail: int = 0
    # outputs of the last step (before its edge): a counting cycle, codes changed
    meas: int = 0
    chg: int = 0

    @property
    def done(self):
        return self.ph == P_DONE

    @property
    def cal_fail(self):
        return self.fail

    def step(self, en, clr, fb_step, lost, log=None):
        """One rising edge. Sets meas and chg (the RTL's outputs at this
        edge) and the registers after it. log, a list, gets a tuple for
        each window that ends: (ph, band, fine, count, W)."""
        ph, band, fine, tmr, win, acc = self.ph, self.band, self.fine, self.tmr, self.win, self.acc
        vd = int(bool(lost) or fb_step > self.STEP_MAX)
        wlen = self.W1 if ph == P_SAR else self.W2
        tgt = wlen
        s = acc + fb_step
        c = 0x3FF if s > 0x3FF else s
        wend = tmr >= self.SETTLE and not vd and win >= wlen - 1

        n = dict(ph=ph, bi=self.bi, band=band, kb=self.kb, fine=fine, tmr=tmr, win=win, acc=acc,
                 cb=self.cb, voids=self.voids, vd_prev=0, fail=0 if clr else self.fail)
        self.meas = int(bool(en) and ph != P_DONE and not vd and tmr >= self.SETTLE)

        if not en:
            n.update(ph=P_SAR, bi=5, band=32, kb=0, fine=FINE_MID, tmr=0, win=0, acc=0, cb=0,
                     voids=0)
        elif ph != P_DONE:
            n["vd_prev"] = vd
            if vd:
                n.update(tmr=0, win=0, acc=0)
                if not self.vd_prev:
                    if self.voids >= self.VOID_MAX - 1:
                        n.update(fail=1, ph=P_DONE, fine=FINE_MID)
                    else:
                        n["voids"] = self.voids + 1
            elif tmr < self.SETTLE:
                n.update(tmr=tmr + 1, win=0, acc=0)
            elif not wend:
                n.update(acc=c, win=win + 1)
            else:
                n.update(tmr=0, win=0, acc=0, voids=0)
                if log is not None:
                    log.append((ph, band, fine, c, wlen))
                k, ck = band, c
                if ph == P_SAR:
                    bi = self.bi
                    kept = band & ~(1 << bi) if c > tgt else band
                    if bi == 0:
                        n.update(band=kept, ph=P_FB)
                    else:
                        n.update(band=kept | (1 << (bi - 1)), bi=bi - 1)
                elif ph == P_FB:
                    n.update(cb=c, kb=band)
                    if c < tgt and band != 63:
                        n.update(band=band + 1, ph=P_FN)
                    elif c > tgt and band != 0:
                        n.update(band=band - 1, ph=P_FN)
                    else:
                        n["ph"] = P_DONE
                elif ph == P_FN:
                    if abs(c - tgt) < abs(self.cb - tgt):
                        k, ck = band, c
                    else:
                        k, ck = self.kb, self.cb
                    n.update(band=k, ph=P_DONE)
                elif ph == P_END:
                    n.update(fail=int(c < tgt) if band == 63 else int(c > tgt), fine=FINE_MID,
                             ph=P_DONE)
                if ph in (P_FB, P_FN) and n["ph"] == P_DONE:
                    if k == 63 and ck < tgt:
                        n.update(ph=P_END, fine=1023)
                    elif k == 0 and ck > tgt:
                        n.update(ph=P_END, fine=0)
        self.chg = int(n["band"] != band or n["fine"] != fine)
        for key, v in n.items():
            setattr(self, key, v)
