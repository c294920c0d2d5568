"""Measurement library of addivq: raw-file reader, lock judgement, ngspice runner.

    raw    read_raw(), Raw, RawError: strict reader of ngspice raw files
    ilfd   window_phases(), judge(), Outcome and the quadrature figures
    spice  run_ngspice(), SpiceRun, SimError, nan_figures(), print_figures()
"""

from .ilfd import (Outcome, amp_imb_db, judge, phase_err_deg, q_lags_i, quad_delta_deg,
                   window_phases, worse)
from .raw import Raw, RawError, read_plots, read_raw
from .spice import SimError, SpiceRun, nan_figures, print_figures, run_ngspice

__all__ = [
    "Outcome", "amp_imb_db", "judge", "phase_err_deg", "q_lags_i", "quad_delta_deg",
    "window_phases", "worse", "Raw", "RawError", "read_plots", "read_raw",
    "SimError", "SpiceRun", "nan_figures", "print_figures", "run_ngspice",
]
