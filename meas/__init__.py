# ----------------------------------------------------------------
# __init__.py: addivq measurement library
# ----------------------------------------------------------------

# lock and quadrature
from .ilfd import (Outcome, amp_imb_db, judge, phase_err_deg, q_lags_i, quad_delta_deg,
                   window_phases, worse)
# raw files
from .raw import Raw, RawError, read_plots, read_raw
# ngspice runs, printed figures
from .spice import SimError, SpiceRun, nan_figures, print_figures, run_ngspice

__all__ = [
    "Outcome", "amp_imb_db", "judge", "phase_err_deg", "q_lags_i", "quad_delta_deg",
    "window_phases", "worse", "Raw", "RawError", "read_plots", "read_raw",
    "SimError", "SpiceRun", "nan_figures", "print_figures", "run_ngspice",
]
