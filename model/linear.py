"""The bang-bang loop linearised with the detector gain (architecture, Model; specification, rows jitter and
loop_bandwidth). Time errors in seconds; the fine code in fine LSB; one sample a reference cycle, z = e^(j 2 pi f T).

Plant. A fine LSB of df Hz at f_out held for one reference cycle T moves the divider's edge by
    K_T = df * T / f_out                                    (s a cycle, a LSB; 150 kHz: 0.47 ps)
The code made from the decision on e_k reaches the bank D = 2 cycles after that decision (the detector's
retiming to the logic's next edge, then the fine word's crossing into the ck200 domain, 10-15 ns), and the
DCO adds up its period error over each cycle: from the decision s to the error e,
    G(z) = K_T * z^-D * ((1 - a) + a z^-1) * z^-1 / (1 - z^-1)
where a (0 .. 1/2) is the part of the first cycle that the word misses (its capture 10 + 10a ns after the
logic's edge; a = 0 is D = 2 exactly).
Filter, in fine LSB a decision:  F(z) = Kp + Ki / (1 - z^-1).
Detector: s = sign(-e) ~ -K_bb * e + q,  K_bb = sqrt(2/pi) / sigma  (Gaussian e of rms sigma; Bussgang), and
q the rest of the sign, white, of variance 1 - K_bb^2 sigma^2 = 1 - 2/pi a decision.
Open loop  L(z) = K_bb * F(z) * G(z).  Closed loop, to the output's time error x:
    x = x_dco / (1 + L) + (x_ref - x_div) * L / (1 + L) + F G q / (1 + L) + G c_q / (1 + L)
(x_dco: the free-running DCO's time error; x_ref - x_div: the reference, receiver, divider and detector
noise referred to the detector's input; c_q: the fine word's truncation to 1/16 LSB, in LSB), and at the
detector  e = x - x_ref + x_div = (x_dco + x_div - x_ref + F G q + G c_q) / (1 + L).
The Sigma-Delta (first order, at 2 f_ref, on one unit) adds a time error whose value is its accumulator's
residue times K_fine T2 / f_out (T2 = 5 ns): white, of variance (K_fine T2 / f_out)^2 / 12, at the DCO.

sigma is solved self-consistently: sigma^2 = integral of every term of e's spectrum at K_bb(sigma) over
0 .. f_ref / 2. The q term carries the limit cycle (with no noise at all the solution still has a sigma, a
loop whose q feeds back its own size: the crossover then sits where the latency allows, whatever Kp is,
design review R4) and the Sigma-Delta term the dither.

Sources arrive as dicts {"name", "kind": "dco" | "ref", "f_hz": [...], "l_dbc_hz": [...], "carrier_hz"}:
single-sideband phase noise of the free-running DCO at its output (kind dco), or of an edge at the detector's
input, at the reference's carrier (kind ref). A spectrum is extended past its ends along the slope of its
end segments (a 1/f^2 DCO stays 1/f^2, a flat floor stays flat), since the detector sees 0 .. f_ref / 2.
"""
import numpy as np
from scipy import optimize

from model import logic, noise

F_REF = 100e6           # reference (specification, 1. The requirement: a 100 MHz reference)
T_REF = 1.0 / F_REF
N_DIV = 32              # 3.2 GHz / 100 MHz (TSPC /2, TSPC /2, CMOS /8)
F_OUT = N_DIV * F_REF
D = 2                   # latency in reference cycles (architecture, block diagram; second review, case 1)
T_SD = 0.5 * T_REF      # the Sigma-Delta's clock period (ck200)
FRAC_LSB = 1.0 / 16.0   # the fine word's resolution (8.4)


def kp_lsb(kp):
    """The register's kp in fine LSB: Kp = 2^kp / 4 for kp = 0 .. 7, 3/2 of that with the half step (kp + 8,
    register bit 3; rtl/pi_filter.sv, mirrored by model.logic.kp_units in 1/256 LSB)."""
    return logic.kp_units(kp) / 256.0


def ki_lsb(ki):
    """The register's ki (0..15) in fine LSB: Ki = 2^ki / 256 (rtl/pi_filter.sv)."""
    return 2.0 ** ki / 256.0


def k_t(fine_step_hz, f_out=F_OUT, t_ref=T_REF):
    """K_T: seconds of divider-edge movement a reference cycle for one fine LSB held."""
    return fine_step_hz * t_ref / f_out


def z_of(f_hz):
    return np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * T_REF)


def filter_f(z, kp, ki):
    """F(z) = Kp + Ki / (1 - z^-1), LSB a decision."""
    return kp + ki / (1.0 - 1.0 / z)


def plant_g(z, kt, d=D, a=0.0):
    """G(z) = K_T z^-D ((1 - a) + a z^-1) z^-1 / (1 - z^-1): seconds of error a unit decision-code."""
    return kt * z ** (-d) * ((1.0 - a) + a / z) / (z - 1.0)


def open_loop(f_hz, kt, kp, ki, k_bb, d=D, a=0.0):
    """L at the frequencies f_hz."""
    z = z_of(f_hz)
    return k_bb * filter_f(z, kp, ki) * plant_g(z, kt, d, a)


def is_stable(kt, kp, ki, k_bb, d=D, a=0.0):
    """True when every root of 1 + L(z) = 0 lies inside the unit circle. In w = z^-1:
    (1 - w)^2 + k_bb K_T (Kp (1 - w) + Ki) w^(D+1) ((1 - a) + a w) = 0, stable when every |w| > 1
    (with Ki = 0 the common factor 1 - w is taken out)."""
    g = k_bb * kt
    aw = np.array([1.0 - a, a])
    if ki == 0:
        # proportional only: one factor (1 - w) less, (1 - w) + k_bb K_T Kp w^(D+1) ((1 - a) + a w)
        poly = np.zeros(d + 3)
        poly[0:2] += [1.0, -1.0]
        poly[d + 1:d + 3] += g * kp * aw
    else:
        poly = np.zeros(d + 4)                    # poly[i]: coefficient of w^i
        poly[0:3] += [1.0, -2.0, 1.0]
        poly[d + 1:d + 4] += np.convolve(np.array([kp + ki, -kp]), aw) * g   # Kp (1 - w) + Ki
    roots = np.roots(poly[::-1])
    return bool(np.all(np.abs(roots) > 1.0 + 1e-12))


def closed_loop(f_hz, kt, kp, ki, k_bb, d=D, a=0.0):
    """H = L / (1 + L) (reference-side noise to the output) and E = 1 / (1 + L) (DCO noise to the output)."""
    lo = open_loop(f_hz, kt, kp, ki, k_bb, d, a)
    return lo / (1.0 + lo), 1.0 / (1.0 + lo)


def bandwidth_hz(kt, kp, ki, k_bb, d=D, a=0.0):
    """The -3 dB frequency of H = L / (1 + L): the highest f below f_ref / 2 where |H| = 1/sqrt(2)
    (peaking allowed). Raises ValueError if |H| never falls to 1/sqrt(2) below f_ref / 2."""
    f = np.geomspace(1e3, 0.4999 * F_REF, 4000)
    h, _ = closed_loop(f, kt, kp, ki, k_bb, d, a)
    above = np.abs(h) >= 1 / np.sqrt(2)
    if above[-1]:
        raise ValueError("|H| stays above -3 dB up to f_ref/2: no bandwidth below the Nyquist frequency")
    if not above.any():
        raise ValueError("|H| is below -3 dB everywhere on the grid")
    i = np.nonzero(above)[0][-1]
    fn = lambda x: abs(closed_loop([x], kt, kp, ki, k_bb, d, a)[0][0]) - 1 / np.sqrt(2)  # noqa: E731
    return float(optimize.brentq(fn, f[i], f[i + 1], xtol=1.0, rtol=1e-9))


def phase_margin_deg(kt, kp, ki, k_bb, d=D, a=0.0):
    """180 + arg L at the highest crossover |L| = 1 below f_ref/2 (degrees), and that frequency."""
    f = np.geomspace(1e3, 0.4999 * F_REF, 4000)
    mag = np.abs(open_loop(f, kt, kp, ki, k_bb, d, a))
    above = mag >= 1.0
    if not above.any():
        raise ValueError("|L| < 1 everywhere: no crossover")
    if above[-1]:
        raise ValueError("|L| >= 1 at f_ref/2: no crossover below the Nyquist frequency")
    i = np.nonzero(above)[0][-1]
    fn = lambda x: abs(open_loop([x], kt, kp, ki, k_bb, d, a)[0]) - 1.0  # noqa: E731
    fc = optimize.brentq(fn, f[i], f[i + 1], xtol=1.0, rtol=1e-9)
    ang = np.degrees(np.angle(open_loop([fc], kt, kp, ki, k_bb, d, a)[0]))
    return float((180.0 + ang) % 360.0), float(fc)


# ---- noise spectra ----
def l_extended(f_src, l_src, grid):
    """L(f) on grid, linear in dB against log f, extended past the spectrum's ends along its end slopes."""
    f_src, l_src = np.atleast_1d(f_src).astype(float), np.atleast_1d(l_src).astype(float)
    if f_src.size == 1:
        return np.full(np.shape(grid), l_src[0])
    lf, lg = np.log10(f_src), np.log10(grid)
    out = np.interp(lg, lf, l_src)
    s0 = (l_src[1] - l_src[0]) / (lf[1] - lf[0])
    s1 = (l_src[-1] - l_src[-2]) / (lf[-1] - lf[-2])
    out = np.where(lg < lf[0], l_src[0] + s0 * (lg - lf[0]), out)
    out = np.where(lg > lf[-1], l_src[-1] + s1 * (lg - lf[-1]), out)
    return out


def source_psd(src, grid):
    """One-sided time-error spectrum S_x (s^2/Hz) of a source on grid: 2 * 10^(L/10) / (2 pi f_c)^2."""
    return noise.time_psd_from_l(l_extended(src["f_hz"], src["l_dbc_hz"], grid), src["carrier_hz"])


def white_time_source(name, kind, rms_s, f_rate=F_REF):
    """A white time error of rms_s a sample at rate f_rate as a source: S_x = 2 rms^2 / f_rate over
    0 .. f_rate / 2, written as the flat L that gives it at the reference's carrier."""
    s_x = 2.0 * rms_s ** 2 / f_rate
    l = 10.0 * np.log10(s_x * (2.0 * np.pi * F_REF) ** 2 / 2.0)
    return {"name": name, "kind": kind, "f_hz": [1.0], "l_dbc_hz": [float(l)], "carrier_hz": F_REF}


def sd_rms_s(fine_step_hz):
    """rms time error of the first-order Sigma-Delta on one unit at 2 f_ref: K_fine T2 / f_out / sqrt(12)."""
    return fine_step_hz * T_SD / F_OUT / np.sqrt(12.0)


class Loop:
    """The linearised last gear (or any gear) of the loop, with its noise sources.
    fine_step_hz: K_fine, the corner's fine gain (Hz a LSB); kp, ki in LSB; sources as described above."""

    def __init__(self, fine_step_hz, kp, ki, sources=(), d=D, a=0.0, sigma_extra_s=0.0):
        self.kfine, self.kt = fine_step_hz, k_t(fine_step_hz)
        self.kp, self.ki, self.d, self.a = kp, ki, d, a
        self.sources = list(sources)
        self.sigma_extra = sigma_extra_s   # any further rms error at the detector (e.g. an offset's wander)
        # the grid for e: 100 Hz to f_ref/2 (the q term is white to Nyquist)
        self.grid = noise.log_grid(100.0, 0.4999 * F_REF, 400)
        self.s_dco = sum((source_psd(s, self.grid) for s in self.sources if s["kind"] == "dco"),
                         np.zeros_like(self.grid))
        self.s_ref = sum((source_psd(s, self.grid) for s in self.sources if s["kind"] == "ref"),
                         np.zeros_like(self.grid))
        for s in self.sources:
            if s["kind"] not in ("dco", "ref"):
                raise ValueError(f"source {s.get('name')}: kind must be dco or ref, not {s['kind']}")

    def _sd_psd(self, grid, sampled=False):
        """The Sigma-Delta's white time error: one-sided 2 var T2 over 0 .. 1 / (2 T2) at the output;
        seen by the detector, sampled at f_ref, all its variance folds into 0 .. f_ref / 2 (2 var T)."""
        return np.full_like(grid, 2.0 * sd_rms_s(self.kfine) ** 2 * (T_REF if sampled else T_SD))

    def terms_at_detector(self, k_bb):
        """Each term's variance of e (s^2) at detector gain k_bb, as a dict; inf when the loop is unstable."""
        if not is_stable(self.kt, self.kp, self.ki, k_bb, self.d, self.a):
            return {"unstable": np.inf}
        z = z_of(self.grid)
        g = plant_g(z, self.kt, self.d, self.a)
        fg = filter_f(z, self.kp, self.ki) * g
        e = 1.0 / (1.0 + k_bb * fg)
        q_psd = 2.0 * (1.0 - 2.0 / np.pi) * T_REF                 # the sign's rest, decisions^2/Hz
        cq_psd = 2.0 * (FRAC_LSB ** 2 / 12.0) * T_REF             # the 8.4 word's truncation, LSB^2/Hz
        tr = np.trapezoid
        return {"dco": tr(self.s_dco * abs(e) ** 2, self.grid),
                "sigma-delta": tr(self._sd_psd(self.grid, sampled=True) * abs(e) ** 2, self.grid),
                "ref": tr(self.s_ref * abs(e) ** 2, self.grid),
                "limit cycle (q)": tr(q_psd * abs(fg * e) ** 2, self.grid),
                "word truncation": tr(cq_psd * abs(g * e) ** 2, self.grid),
                "extra": self.sigma_extra ** 2}

    def sigma_at(self, sigma):
        """The rms of e that a loop linearised at K_bb = sqrt(2/pi)/sigma produces (inf if unstable)."""
        return float(np.sqrt(sum(self.terms_at_detector(np.sqrt(2 / np.pi) / sigma).values())))

    def solve_sigma(self, lo=1e-15, hi=1e-8):
        """The self-consistent sigma: the largest root of sigma_at(sigma) = sigma on a log scan from lo to
        hi (where the loop, too tight below it, makes more error than assumed and less above), refined by
        Brent's method in log sigma. Raises ValueError when there is none."""
        def r(u):
            x = np.exp(u)
            y = self.sigma_at(x)
            return np.log(y / x) if np.isfinite(y) else np.inf

        us = np.linspace(np.log(lo), np.log(hi), 241)
        rs = [r(u) for u in us]
        idx = [i for i in range(len(us) - 1) if rs[i] > 0 and rs[i + 1] <= 0]
        if not idx:
            raise ValueError(f"no self-consistent sigma between {lo:.1e} and {hi:.1e} s")
        a_, b_ = us[idx[-1]], us[idx[-1] + 1]
        if not np.isfinite(rs[idx[-1]]):
            # the left end is unstable: bisect to the stable side of the boundary first
            for _ in range(60):
                m = 0.5 * (a_ + b_)
                a_, b_ = (a_, m) if np.isfinite(r(m)) else (m, b_)
            a_ = b_
            if r(a_) <= 0:
                return float(np.exp(a_))
        return float(np.exp(optimize.brentq(r, a_, b_, xtol=1e-9)))

    def k_bb(self, sigma=None):
        sigma = self.solve_sigma() if sigma is None else sigma
        return np.sqrt(2.0 / np.pi) / sigma

    def bandwidth_hz(self, k_bb=None):
        return bandwidth_hz(self.kt, self.kp, self.ki, self.k_bb() if k_bb is None else k_bb, self.d, self.a)

    def phase_margin_deg(self, k_bb=None):
        return phase_margin_deg(self.kt, self.kp, self.ki, self.k_bb() if k_bb is None else k_bb,
                                self.d, self.a)[0]

    def output_jitter(self, k_bb=None, band=noise.BAND_HZ):
        """rms output jitter (s) over band, total and by source, at detector gain k_bb (default: solved).
        Each source is shaped by its closed-loop transfer; the loop's own terms (the sign's rest q, the
        word's truncation, the Sigma-Delta) are listed beside the sources."""
        k_bb = self.k_bb() if k_bb is None else k_bb
        grid = noise.log_grid(*band)
        z = z_of(grid)
        g = plant_g(z, self.kt, self.d, self.a)
        lo = k_bb * filter_f(z, self.kp, self.ki) * g
        h, e = lo / (1.0 + lo), 1.0 / (1.0 + lo)
        by = {}
        for s in self.sources:
            tf = e if s["kind"] == "dco" else h
            by[s["name"]] = noise.jitter_from_psd_s(grid, source_psd(s, grid) * abs(tf) ** 2)
        by["sigma-delta"] = noise.jitter_from_psd_s(grid, self._sd_psd(grid) * abs(e) ** 2)
        by["limit cycle (q)"] = noise.jitter_from_psd_s(
            grid, 2.0 * (1.0 - 2.0 / np.pi) * T_REF * abs(lo / k_bb * e) ** 2)
        by["word truncation"] = noise.jitter_from_psd_s(
            grid, 2.0 * (FRAC_LSB ** 2 / 12.0) * T_REF * abs(g * e) ** 2)
        total = float(np.sqrt(sum(v ** 2 for v in by.values())))
        return total, by


def dco_spectrum(sources, f_lo=100.0, f_hi=F_REF / 2):
    """The free-running DCO's time-error spectrum, the sum of the kind-dco sources' S_x (source_psd, each
    extended past its ends along its end slopes), as a model.noise.Spectrum on Loop's grid from f_lo to
    the reference's Nyquist frequency: the spectrum the jitter integrates and the lock runs draw the DCO's
    per-cycle noise from (model.lock, Dco.noise; design review of the loop at every corner, T7). None when
    there is no kind-dco source."""
    dco = [s for s in sources if s["kind"] == "dco"]
    if not dco:
        return None
    grid = noise.log_grid(f_lo, f_hi, 400)
    return noise.Spectrum(grid, sum(source_psd(s, grid) for s in dco))


# ---- the noise bench's sources ----
DCO_SUMS = ("dco_total", "tail")     # sums of other entries in the noise bench's JSON, not sources


def sources_from_noise_json(path):
    """The sources of a noise bench's noise_sources.json: each entry of dco_sources (offset_hz, l_dbc_hz at
    the DCO's f0_hz) but the sums, as kind dco; each entry of in_loop_sources (rms_s an edge, white at the
    reference's rate) as kind ref."""
    import json
    d = json.load(open(path))
    out = []
    for name, s in d["dco_sources"].items():
        if name in DCO_SUMS:
            continue
        out.append({"name": name, "kind": "dco", "f_hz": s["offset_hz"], "l_dbc_hz": s["l_dbc_hz"],
                    "carrier_hz": float(d["f0_hz"])})
    for name, s in d["in_loop_sources"].items():
        out.append(white_time_source(name, "ref", float(s["rms_s"])))
    if not out:
        raise ValueError(f"{path}: no sources")
    return out
