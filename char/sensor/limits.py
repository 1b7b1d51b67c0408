"""The limits of the sensor gates, one named constant each.

The checks (tests/sensor/check_*.py, char/monitored_sim.py) judge with these, and their limit
cases (tests/sensor/limit_cases.py, flow/checks_sensor_limits.py) read the same names to place
a measured value just inside and just outside each limit. No imports: the suite's list reads
this file without numpy or ngspice.
"""

# Flags and victims (fractions of VDD)
FLAG_LEVEL = 0.5      # a flag above this is set, below it clear: the inverter's logic threshold
CLEAR_LEVEL = 0.1     # after RESET a flag of the monitored block must sit below this
VICTIM_LEVEL = 0.5    # the calibrated pulse takes its victim node to this (the statement's 50 %)

# Pulse table: amplitudes bisected to calib.I_TOL (0.2 %), written rounded up; PULSE_TOL less
# than the table's amplitude must miss the victim level
PULSE_TOL = 0.03

# Time
WINDOW_S = 20e-9      # the flag must latch within this time after the fault starts

# CDL twin: W and L of each device equal to the simulated schematic's within this (um)
SIZE_TOL_UM = 1e-3

# Fault pulse (bastos2012 eq. (1), 50 ps at half peak): the sampled PWL source against the formula
FWHM_S = 50e-12       # the statement's width at half peak (fault.py solves tf for it)
FWHM_TOL_S = 0.5e-12  # width at half peak
CHARGE_TOL = 0.005    # sampled charge against A * (tf - tr), relative
PEAK_TOL = 0.005      # sampled peak against the requested current, relative

# Calibration table: the committed Ymin/Ymax were bisected to calib.Y_TOL (2 %); 3 % brackets them
EDGE_TOL = 0.03

# Sleep mode (tests/sensor/check_sleep.py; the bias reference moved towards forward bias)
SLEEP_RATIO_MAX = 1.0  # asleep, the sensor draws less than this fraction of its awake current
SLEEP_I_MIN_A = 0.0    # ... and more than this (a current out of its supply, not into it)
TIE_TOL_V = 0.01       # awake, the tie holds the well within this of the bias reference
RAIL_TOL = 0.1         # asleep, the well sits within this fraction of the offset from its rail

# Switching noise: at least this many input edges of all chains with the flag clear
NOISE_EDGES_MIN = 100
