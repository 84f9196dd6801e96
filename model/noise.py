"""Integrated jitter from a phase-noise spectrum, and the oscillator's figure of merit.

Single-sideband phase noise L(f) in dBc/Hz at offset f from a carrier f0. Over the band f1..f2 the rms
phase is sqrt(2 * integral 10^(L/10) df) rad (both sidebands), and the rms jitter is that phase over 2*pi*f0:

    sigma_t = sqrt(2 * integral_f1^f2 10^(L(f)/10) df) / (2*pi*f0)

The figure of merit of an oscillator (the ultra-compact stacked-spiral LC VCO paper, its FoM):

    FoM = -L(df) + 20*log10(f0/df) - 10*log10(P_DC / 1 mW)
"""
import numpy as np

BAND_HZ = (10e3, 50e6)     # the specification's jitter band (rows jitter and model_worked_jitter)


def log_grid(f1, f2, points_per_decade=200):
    """A logarithmic frequency grid from f1 to f2, both ends included."""
    n = int(np.ceil(points_per_decade * np.log10(f2 / f1))) + 1
    return np.geomspace(f1, f2, n)


def l_on_grid(f_hz, l_dbc_hz, grid):
    """L(f) in dBc/Hz interpolated onto grid, linear in dB against log f (straight lines on the usual
    plot). The grid must lie inside the given spectrum: no extrapolation."""
    f_hz, l_dbc_hz = np.atleast_1d(f_hz).astype(float), np.atleast_1d(l_dbc_hz).astype(float)
    if f_hz.size == 1:
        return np.full_like(grid, l_dbc_hz[0])
    if np.any(np.diff(f_hz) <= 0):
        raise ValueError("the spectrum's frequencies must rise")
    if grid[0] < f_hz[0] * (1 - 1e-12) or grid[-1] > f_hz[-1] * (1 + 1e-12):
        raise ValueError(f"the spectrum ({f_hz[0]:.3g} to {f_hz[-1]:.3g} Hz) does not cover the band "
                         f"({grid[0]:.3g} to {grid[-1]:.3g} Hz)")
    return np.interp(np.log10(grid), np.log10(f_hz), l_dbc_hz)


def phase_rms_rad(f_hz, l_dbc_hz, band=BAND_HZ):
    """rms phase in rad over the band: sqrt(2 * integral 10^(L/10) df). A single value of L is flat."""
    grid = log_grid(*band)
    l = l_on_grid(f_hz, l_dbc_hz, grid)
    return float(np.sqrt(2.0 * np.trapezoid(10.0 ** (l / 10.0), grid)))


def jitter_rms_s(f_hz, l_dbc_hz, f0_hz, band=BAND_HZ):
    """rms jitter in s over the band of a carrier f0 with single-sideband noise L(f)."""
    return phase_rms_rad(f_hz, l_dbc_hz, band) / (2.0 * np.pi * f0_hz)


def jitter_from_psd_s(grid, s_x):
    """rms jitter in s from a one-sided time-error spectrum S_x(f) in s^2/Hz on a grid."""
    return float(np.sqrt(np.trapezoid(s_x, grid)))


def time_psd_from_l(l_dbc_hz, f0_hz):
    """One-sided time-error spectrum S_x in s^2/Hz from single-sideband L in dBc/Hz at carrier f0:
    S_x = 2 * 10^(L/10) / (2*pi*f0)^2."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc_hz) / 10.0) / (2.0 * np.pi * f0_hz) ** 2


def fom_db(l_dbc_hz, df_hz, f0_hz, p_w):
    """Oscillator figure of merit in dB: -L(df) + 20 log10(f0/df) - 10 log10(P / 1 mW)."""
    return float(-l_dbc_hz + 20.0 * np.log10(f0_hz / df_hz) - 10.0 * np.log10(p_w / 1e-3))


# ---- the free-running DCO's time error, cycle by cycle (design review of the loop at every corner, T7) ----
class Spectrum:
    """A one-sided time-error spectrum S_x(f) in s^2/Hz, given at rising frequencies f and read between
    them as straight lines in log S against log f; past its ends it goes on along its end segments' slopes
    (a 1/f^2 floor stays 1/f^2, a 1/f^3 flicker part stays 1/f^3), as model.linear extends its sources."""

    def __init__(self, f_hz, s_x):
        self.f_hz = np.asarray(f_hz, dtype=float)
        self.s_x = np.asarray(s_x, dtype=float)
        if self.f_hz.ndim != 1 or self.f_hz.size < 2 or self.f_hz.shape != self.s_x.shape:
            raise ValueError("a spectrum is two or more frequencies, each with its S_x")
        if np.any(np.diff(self.f_hz) <= 0) or self.f_hz[0] <= 0:
            raise ValueError("the spectrum's frequencies must be positive and rise")
        if np.any(self.s_x <= 0) or not np.all(np.isfinite(self.s_x)):
            raise ValueError("S_x must be positive and finite")

    def __call__(self, f_hz):
        lf, ls = np.log10(self.f_hz), np.log10(self.s_x)
        lg = np.log10(np.asarray(f_hz, dtype=float))
        out = np.interp(lg, lf, ls)
        s0 = (ls[1] - ls[0]) / (lf[1] - lf[0])
        s1 = (ls[-1] - ls[-2]) / (lf[-1] - lf[-2])
        out = np.where(lg < lf[0], ls[0] + s0 * (lg - lf[0]), out)
        out = np.where(lg > lf[-1], ls[-1] + s1 * (lg - lf[-1]), out)
        return 10.0 ** out


N_SHAPE_MIN = 2 ** 15       # the shaping's least length: 327.68 us at 100 MHz, bins 3.05 kHz apart (under
                            # BAND_HZ's 10 kHz), and one length for every run of the model up to 2^15 cycles


def time_error_sequence(spectrum, n, t_s, rng):
    """n samples x_0 .. x_(n-1), one every t_s, of a Gaussian time error whose one-sided spectrum is
    spectrum(f) (s^2/Hz): white Gaussian noise shaped in the frequency domain (the spectrum's square root
    on each bin of one discrete Fourier transform, then the inverse transform). With N the smallest power
    of two at least n and at least N_SHAPE_MIN, bins f_m = m / (N t_s), m = 1 .. N/2 (f_(N/2) the Nyquist
    frequency 1 / (2 t_s)), and a_m, b_m independent N(0, 1) drawn from rng:

        X_0 = 0,  X_m = sqrt(N S(f_m) / (4 t_s)) (a_m + j b_m)  (0 < m < N/2),
        X_(N/2) = sqrt(N S(f_(N/2)) / (2 t_s)) a_(N/2),
        x_k = (1/N) sum_(m=0)^(N-1) X_m exp(j 2 pi m k / N),  X_(N-m) = conj(X_m),

    so that E[x_k^2] = sum_m S(f_m) / (N t_s) (the spectrum's integral from the first bin to the Nyquist
    frequency, the last bin counted half) and the periodogram (2 t_s / N) |X_m|^2 has mean S(f_m): the
    sequence carries the spectrum over f_1 .. 1 / (2 t_s); nothing below f_1, and no part above the Nyquist
    frequency folded in (the sampled DCO's aliases, which a 1/f^2 floor would add near 1 / (2 t_s): the
    linearised loop, model.linear, leaves them out too). The first n samples of the N are returned; a
    seed's sequence is the same for every n up to N_SHAPE_MIN, so a longer run of one seed starts as the
    shorter one did."""
    if n < 1:
        raise ValueError("n must be at least 1")
    big = max(N_SHAPE_MIN, 1 << int(np.ceil(np.log2(n))))
    m = np.arange(1, big // 2 + 1)
    s = spectrum(m / (big * t_s))
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("the spectrum is negative or not finite on the bins")
    a = rng.standard_normal(big // 2)
    b = rng.standard_normal(big // 2)
    x_f = np.zeros(big // 2 + 1, dtype=complex)
    x_f[1:] = np.sqrt(big * s / (4.0 * t_s)) * (a + 1j * b)
    x_f[-1] = np.sqrt(big * s[-1] / (2.0 * t_s)) * a[-1]
    return np.fft.irfft(x_f, n=big)[:n]      # numpy's inverse carries the 1/N
