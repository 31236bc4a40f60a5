from .loop import band_noise, dc_mean, noise_density, noise_shares, predict_sndr, simulate, sndr_db
from .parameters import (Capacitors, ModelError, Parameters, figures_from_printouts,
                         parse_printout, read_capacitors)

__all__ = ["Capacitors", "ModelError", "Parameters", "band_noise", "dc_mean",
           "figures_from_printouts", "noise_density", "noise_shares", "parse_printout",
           "predict_sndr", "read_capacitors", "simulate", "sndr_db"]
