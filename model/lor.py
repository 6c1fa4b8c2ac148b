"""Loss-of-reference timers, bit-true with rtl/damlock_lortimer.sv,
damlock_lorlim.sv, damlock_limsync.sv, damlock_rstsync.sv and the clk_q
gate of damlock_clkgate.sv as damlock_logic.sv wires them.

The timers run on clocks that keep running while the reference stops:
fb_clk (SELFOSC to BAND) and clk_q gated (REALIGN on). Between two
reference edges the ref domain's values (ref_g, the arm flags, the fb
timer's limit, msel) hold, so a timer's flops depend only on how many of
its clock's edges fall between the two reference edges. Domain.edges(n)
steps them edge by edge, the first edges in full and the rest only while
they can still change something (a count saturates at 15, a
synchroniser settles in four edges).
"""

CNT_MAX = 15        # the timers' counts are 4 bits and saturate


class Lorlim:
    """damlock_lorlim: the fb timer's limit, in the ref domain."""

    def __init__(self, LIM_HOLD=4, LIM_RUN=2):
        self.LIM_HOLD, self.LIM_RUN = LIM_HOLD, LIM_RUN
        self.blk, self.sum, self.va, self.la = 0, 0, 0, LIM_HOLD

    def step(self, hold_st, new_st, meas_en, restart, fb_step):
        s1 = self.sum + fb_step + 1
        num = s1 * (23 if hold_st else 32)
        lcalc = 7
        for L in range(1, 7):
            if num <= 320 * L:
                lcalc = L
                break
        if new_st:
            self.va = 0
        if not meas_en or restart or new_st:
            self.blk, self.sum = 0, 0
        elif self.blk == 15:
            self.blk, self.sum, self.va, self.la = 0, 0, 1, lcalc
        else:
            self.blk, self.sum = self.blk + 1, self.sum + fb_step

    def lim(self, hold_st, late):
        v = self.la if self.va else (self.LIM_HOLD if hold_st else self.LIM_RUN)
        if late and v < self.LIM_RUN:
            v = self.LIM_RUN
        return v


class Domain:
    """One timer's clock domain: its reset synchroniser (released two
    edges after arm rises, asserted at once when it falls), the limit's
    synchroniser (damlock_limsync, fb_clk only) and the timer
    (damlock_lortimer) with NSYNC flops on the reference's Gray count."""

    def __init__(self, nsync, lim_sync=False, lim_rst=4):
        self.nsync, self.lim_sync, self.lim_rst = nsync, lim_sync, lim_rst
        self.reset()

    def reset(self):
        self.rq1 = self.rout = 0                # rstsync
        self.s1 = self.s2 = self.s3 = self.q = self.lim_rst     # limsync
        self.t1 = self.t2 = self.t3 = 0         # timer
        self.cnt = 0
        self.lost = 0

    def edges(self, n, g, lim_in):
        """n rising edges of the domain's clock with the reference's Gray
        count at g and the limit input lim_in (the limsync's input, or the
        timer's limit itself without limsync). Returns the 1-based edge at
        which lost rose, or 0."""
        rose = 0
        for i in range(1, n + 1):
            released = self.rout
            self.rout, self.rq1 = self.rq1, 1
            if released:
                lim = self.q if self.lim_sync else lim_in
                if self.lim_sync:
                    s1, s2, s3 = self.s1, self.s2, self.s3
                    self.s1, self.s2, self.s3 = lim_in, s1, s2
                    if s2 == s3:
                        self.q = s2
                ts = self.t2 if self.nsync >= 2 else self.t1
                t3 = self.t3
                self.t2, self.t1, self.t3 = self.t1, g, ts
                was = self.lost
                if ts != t3:
                    self.cnt, self.lost = 0, 0
                else:
                    inc = self.cnt + 1
                    if inc <= CNT_MAX:
                        self.cnt = inc
                    if inc >= lim:
                        self.lost = 1
                if self.lost and not was and not rose:
                    rose = i
            if i > 24 and self._still(g, lim_in):
                break
        return rose

    def _still(self, g, lim_in):
        """True when a further edge changes nothing."""
        if not self.rout or not self.rq1:
            return False
        if self.lim_sync and not (self.s1 == self.s2 == self.s3 == self.q == lim_in):
            return False
        return (self.t1 == self.t2 == self.t3 == g and self.cnt == CNT_MAX
                and self.lost == int(CNT_MAX + 1 >= (self.q if self.lim_sync else lim_in)))
