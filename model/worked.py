"""The specification's two worked answers (specification, 1. The requirement; rows model_worked_jitter
and model_worked_fom):
  - a flat -110 dBc/Hz, integrated from 10 kHz to 50 MHz at 3.2 GHz, gives 1.57 ps rms;
  - -93 dBc/Hz at 1 MHz offset, 9.9 GHz and 0.36 mW give a figure of merit of 177.4 dB (the
    ultra-compact stacked-spiral LC VCO paper's oscillator).
"""
from model import noise

JITTER_CASE = {"l_dbc_hz": -110.0, "f0_hz": 3.2e9, "band": noise.BAND_HZ}
JITTER_ANSWER_PS = 1.57
FOM_CASE = {"l_dbc_hz": -93.0, "df_hz": 1e6, "f0_hz": 9.9e9, "p_w": 0.36e-3}
FOM_ANSWER_DB = 177.4


def worked_jitter_ps():
    """The model's integration of a flat -110 dBc/Hz from 10 kHz to 50 MHz at 3.2 GHz, in ps."""
    c = JITTER_CASE
    return noise.jitter_rms_s([c["band"][0]], [c["l_dbc_hz"]], c["f0_hz"], c["band"]) * 1e12


def worked_fom_db():
    """The model's figure of merit of the paper's oscillator, in dB."""
    return noise.fom_db(**FOM_CASE)
