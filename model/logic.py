"""The loop's logic mirrored register for register, one reference-clock edge a call (architecture, Logic):
rtl/pi_filter.sv (the PI filter and its gears), rtl/lock_detect.sv (lock, loss of lock, coarse walk) and,
on the ck200 side, rtl/dsm.sv (the first-order Sigma-Delta on the fine word's fraction).

Each edge first forms every combinational signal from the registers as they stand and the decision bb,
then updates every register at once, as the RTL does. Units as the RTL's: I (integ) is 8.8 (1/256 LSB),
the fine word 8.4; Kp = 2^(kp+6) in 1/256 LSB for kp = 0 .. 7, and 3/2 of that with the half step (kp + 8,
register bit 3); Ki = 2^ki in 1/256 LSB; e = +1 for bb = 1, else -1.

    fine_next = sat16(I' + Kp e)[15:4]      I' = I - coarse_step*256 on walk_up, + on walk_dn, else I
    I        <- sat16(I' + Ki e)            sat16: 0 .. 65535, never wraps
The rules that the logic's own issue work changes (design review of the first loop, H and I) are each one
small function here, walk_rule, lol_rule and recovery, in two versions (RULES) so that they follow the RTL.
"""
from dataclasses import dataclass, fields

NEAR_LO = 8          # lock_detect: fine <= 8 is near the bottom rail
NEAR_HI = 247        # lock_detect: fine >= 247 is near the top rail


@dataclass
class Settings:
    """The logic's settings as register values (the cosim wrapper's parameters and the trace's header);
    the defaults are the whole-loop bench's gears and window (benches/loop_tran.py, GEARS)."""
    kp0: int = 7
    kp1: int = 5
    kp2: int = 2
    ki0: int = 3
    ki1: int = 6
    ki2: int = 3
    gear0_cycles: int = 96
    gear1_cycles: int = 50
    lock_window: int = 32
    lock_thr: int = 12
    lol_thr: int = 24
    coarse_step: int = 72
    preset_coarse: int = 32
    preset_fine: int = 128

    @classmethod
    def from_dict(cls, d):
        names = {f.name for f in fields(cls)}
        unknown = set(d) - names
        if unknown:
            raise ValueError(f"unknown settings: {sorted(unknown)}")
        return cls(**{k: int(v) for k, v in d.items()})

    def as_dict(self):
        return {f.name: getattr(self, f.name) for f in fields(self)}


def kp_units(kp):
    """pi_filter's kp_units: a gear's Kp in 1/256 LSB, 2^(kp[2:0]+6), plus half of it with the half step
    kp[3]."""
    base = 64 << (kp & 7)
    return base + (base >> 1) if kp & 8 else base


def sat16(x):
    """pi_filter's sat16: below 0 gives 0, above 65535 gives 65535."""
    return 0 if x < 0 else (65535 if x > 65535 else x)


# ---- the rules that follow the RTL (review of the first loop, H and I) ----
# Two versions: "first-loop", the RTL of commit 6c2d1ca (walks only in lock, the walk's gear bump held for
# the gear's own time, gear 1 when kp1 >= 6); "review-HI", the logic's rework for findings H and I (walks
# at any window's end, lol on a failed walk only in lock, the recovery gear held for
# max(gear time, (3 Kp + 8 codes) / Ki) decisions, gear 1 when Kp1 >= 8 codes).
RULES = ("first-loop", "review-HI")
DEFAULT_RULES = "review-HI"


def recovery(s, rules):
    """The gear a walk sends the filter to and the decisions it is held there (at least its gear time).
    -> (gear, n_rec or None for the gear's own time)"""
    if rules == "first-loop":
        return (1 if s.kp1 >= 6 else 0), None
    gear = 1 if kp_units(s.kp1) >= 2048 else 0
    kp, ki = (s.kp1, s.ki1) if gear == 1 else (s.kp0, s.ki0)
    kp_u = kp_units(kp)
    return gear, ((3 * kp_u + 2048) >> ki) & 0xFFFF


def walk_rule(wend, locked, hi_n, lo_n, coarse_state, rules):
    """At a window's end, fine near 255 all window walks up (coarse + 1), near 0 all window walks down;
    a walk that can't be made (coarse at 63 or 0) fails. "first-loop" judges walks in lock only.
    -> (walk_up, walk_dn, fail)"""
    judge = wend and (locked or rules != "first-loop")
    want_up = judge and hi_n
    want_dn = judge and (not hi_n) and lo_n
    walk_up = want_up and coarse_state != 63
    walk_dn = want_dn and coarse_state != 0
    fail = (want_up and coarse_state == 63) or (want_dn and coarse_state == 0)
    return walk_up, walk_dn, fail


def lol_rule(wend, locked, hi_n, lo_n, settle, eabs, lol_thr, walk_fail, rules, fmatch=True):
    """Loss of lock: at a window's end in lock with no walk wanted, not the settle window, |sum e| above
    lol_thr or the divider's count off (fmatch false: rtl/freq_check.sv); or a failed walk (in lock
    only, for "review-HI"). -> (lol_sum, lol_set_now)"""
    lol_sum = wend and locked and (not hi_n) and (not lo_n) and (not settle) and (eabs > lol_thr or not fmatch)
    fail_sets = walk_fail and (locked or rules == "first-loop")
    return lol_sum, bool(lol_sum or fail_sets)


@dataclass
class Edge:
    """What one reference-clock edge leaves: the registers after it and this edge's walk."""
    gear: int
    coarse: int          # the coarse state (lock_detect's coarse_state, as the logic bench's traces give it)
    lines: int           # the coarse lines (lock_detect's output, one cycle behind the state)
    fine: int            # 8.4 word, registered
    integ: int           # 8.8
    lock: int
    lol: int
    cal_fail: int
    walk: int            # +1 walk_up, -1 walk_dn, 0 none (made on this edge)


class Logic:
    """pi_filter and lock_detect, reset state as after rst_n; call edge(bb, load=True) on the load edge."""

    def __init__(self, settings, rules=DEFAULT_RULES):
        if rules not in RULES:
            raise ValueError(f"rules: one of {RULES}")
        self.s, self.rules = settings, rules
        # pi_filter
        self.integ, self.fine, self.gear, self.gcnt, self.rec = 0, 0, 0, 0, 0
        # lock_detect
        self.wcnt, self.esum, self.any_near, self.all_hi, self.all_lo, self.quiet1 = 0, 0, 0, 0, 0, 0
        self.coarse_state, self.coarse = 0, 0
        self.lock, self.lol, self.cal_fail, self.walk_count, self.settle = 0, 0, 0, 0, 0

    def edge(self, bb, load=False, lol_clear=False, fmatch=True):
        """One reference-clock edge. fmatch: the frequency check's verdict on the window so far
        (rtl/freq_check.sv; True where no divider count is modelled): a window whose count is off is
        neither quiet (no lock) nor kept in lock (lol)."""
        s = self.s
        bb = 1 if bb else 0
        # ---- lock_detect, combinational ----
        g2 = (self.gear == 2) and not load
        fine_int = self.fine >> 4
        near_hi, near_lo = fine_int >= NEAR_HI, fine_int <= NEAR_LO
        esum_n = self.esum + (1 if bb else -1)
        eabs = abs(esum_n)
        first = self.wcnt == 0
        any_n = bool(self.any_near or near_hi or near_lo)
        hi_n = bool((first or self.all_hi) and near_hi)
        lo_n = bool((first or self.all_lo) and near_lo)
        wend = g2 and (self.wcnt + 1 >= s.lock_window)
        walk_up, walk_dn, walk_fail = walk_rule(wend, bool(self.lock), hi_n, lo_n, self.coarse_state,
                                                self.rules)
        lol_sum, lol_set = lol_rule(wend, bool(self.lock), hi_n, lo_n, bool(self.settle), eabs, s.lol_thr,
                                    walk_fail, self.rules, bool(fmatch))
        quiet = eabs <= s.lock_thr and not any_n and bool(fmatch)
        acquire = wend and not self.lock and quiet and bool(self.quiet1)

        # ---- pi_filter, combinational ----
        kp = (s.kp0, s.kp1, s.kp2)[self.gear] if self.gear < 3 else s.kp2
        ki = (s.ki0, s.ki1, s.ki2)[self.gear] if self.gear < 3 else s.ki2
        kp_u, ki_u = kp_units(kp), 1 << ki
        step_u = s.coarse_step << 8
        adj = -step_u if walk_up else (step_u if walk_dn else 0)
        i_adj = self.integ + adj
        f_sum = i_adj + kp_u if bb else i_adj - kp_u
        i_sum = i_adj + ki_u if bb else i_adj - ki_u
        fine_next = (s.preset_fine << 4) if load else (sat16(f_sum) >> 4)
        integ_next = (s.preset_fine << 8) if load else sat16(i_sum)
        rec_gear, n_rec = recovery(s, self.rules)
        glen = s.gear0_cycles if self.gear == 0 else s.gear1_cycles
        if self.rec and n_rec is not None and n_rec > glen:
            glen = n_rec
        glast = self.gcnt + 1 >= glen
        bump = walk_up or walk_dn

        # ---- registers ----
        # pi_filter
        self.integ, self.fine = integ_next, fine_next
        gmask = 0x3FF if self.rules == "first-loop" else 0xFFFF
        if load:
            self.gear, self.gcnt, self.rec = 0, 0, 0
        elif bump:
            self.gear, self.gcnt, self.rec = rec_gear, 0, 1
        elif self.gear != 2:
            if glast:
                self.gear, self.gcnt, self.rec = self.gear + 1, 0, 0
            else:
                self.gcnt = (self.gcnt + 1) & gmask
        # lock_detect: window accumulation
        if not g2:
            self.wcnt, self.esum, self.any_near, self.all_hi, self.all_lo, self.quiet1 = 0, 0, 0, 0, 0, 0
        elif wend:
            self.quiet1 = int((not self.lock) and quiet and not self.quiet1)
            self.wcnt, self.esum, self.any_near, self.all_hi, self.all_lo = 0, 0, 0, 0, 0
        else:
            self.wcnt, self.esum = self.wcnt + 1, esum_n
            self.any_near, self.all_hi, self.all_lo = int(any_n), int(hi_n), int(lo_n)
        # lock_detect: flags, coarse, walk count (non-blocking: coarse takes the old coarse_state)
        old_state = self.coarse_state
        if load:
            self.coarse_state, self.lock = s.preset_coarse, 0
        elif walk_up:
            self.coarse_state = old_state + 1
        elif walk_dn:
            self.coarse_state = old_state - 1
        self.coarse = old_state
        if acquire:                      # the later assignment wins, as in the RTL (with load, g2 is 0:
            self.lock = 1                # no acquire, walk_fail or lol_sum on a load edge)
        elif walk_fail or lol_sum:
            self.lock = 0
        if lol_set:
            self.lol = 1
        elif lol_clear:
            self.lol = 0
        if walk_fail:
            self.cal_fail = 1
        if walk_up or walk_dn:
            self.settle = 1
        elif wend:
            self.settle = 0
        if acquire:
            self.walk_count = 0
        elif (walk_up or walk_dn) and self.walk_count != 255:
            self.walk_count += 1
        return Edge(self.gear, self.coarse_state, self.coarse, self.fine, self.integ, self.lock, self.lol,
                    self.cal_fail, 1 if walk_up else (-1 if walk_dn else 0))


class SigmaDelta:
    """dsm's ck200 side in steady running: the held 8.4 word, the 4-bit accumulator and fd. Each ck200 edge
    takes the new word when one is captured, adds its fraction to the accumulator and sets fd to the carry;
    fine_dec's lines take the word's integer on the same edge. units() is what the bank switches: the
    integer plus fd."""

    def __init__(self, word=0):
        self.held, self.acc, self.fd = word, 0, 0

    def ck200(self, new_word=None):
        held_d = self.held if new_word is None else new_word
        total = self.acc + (held_d & 15)
        self.held, self.acc, self.fd = held_d, total & 15, total >> 4
        return self.units()

    def units(self):
        return (self.held >> 4) + self.fd
