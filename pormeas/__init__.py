"""Measurements of the perrail_reset benches.

Reads the ngspice raw files that a bench writes and computes the figures of
"perrail_reset specification", section 4: release threshold, assertion,
recovery, disturbance ratio and mean current, with every time window taken
from the bench's schedule (pormeas.schedules), never from the waveform.
"""
