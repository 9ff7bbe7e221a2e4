from .loop import crossover_hz, phase_margin_deg
from .noise import integrated_noise
from .settling import settling_time
from .tc import box_tc_ppm
from .wrdata import read_wrdata

__all__ = ["box_tc_ppm", "crossover_hz", "integrated_noise", "phase_margin_deg",
           "read_wrdata", "settling_time"]
