# Repeated time points in written waveforms

## What was seen

Two mismatch samples of the trim testbench at fast_hot (seeds 3 and 7, run by hand with `--corner tt,slow_cold,fast_hot --samples 10`) stopped with "abscissa is not strictly increasing". ngspice's wrdata prints eight significant digits by default, and two transient points 0.1 ps apart near 3.45 us came out as the same time (3.4538037e-06), which the measurement code rejects.

## Fix

The calibration of the trim and model testbenches, the system testbench and the hd3 testbench set `numdgt` to 12 before wrdata, which resolves time to well under a femtosecond over their 6 us. The sign-off run's mismatch samples run at tt only and had not met the case. The two samples were not rerun after the change.
