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
