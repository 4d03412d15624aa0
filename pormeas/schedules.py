"""Bench schedules."""
from dataclasses import dataclass

US, MS, NS = 1e-6, 1e-3, 1e-9
V_BOTTOM = 0.10          # bottom of the brown-out falls
HIGH_RAIL = 1.32         # top of the supply range

# Hold VDD at 0 V for 1 us before every schedule, because ngspice drops the
# t = 0 point of a uic transient and a window from 0 s would never be covered
LEAD = (1 * US, 0.0)


@dataclass
class Run:
    raw: str                         # raw file the deck writes
    segments: list                   # [(duration, level or "vdd" or ("vdd", offset))]
    vectors: list                    # vectors the measurement needs
    ripple: tuple = None             # (start, stop) of the 250 MHz ripple
    tail: float = 0.0                # simulated time after the last segment

    def __post_init__(self):
        self.segments = [LEAD] + list(self.segments)

    def points(self, vdd):
        """Breakpoints [(t, v)] of the PWL at this vdd."""
        t, breakpoints = 0.0, [(0.0, 0.0)]
        for duration, level in self.segments:
            t += duration
            breakpoints.append((t, level_of(level, vdd)))
        return breakpoints

    def edge(self, k):
        """Time of breakpoint k (0 is t = 0)."""
        return sum(duration for duration, _ in self.segments[:k])

    @property
    def stop(self):
        return self.edge(len(self.segments)) + self.tail


def level_of(level, vdd):
    if level == "vdd":
        return vdd
    if isinstance(level, tuple):
        return vdd + level[1]
    return float(level)


# Vectors the measurements read
BASIC = ["v(vdd)", "v(por_out_b)"]
BOD = BASIC + ["v(xdut.bo)", "v(xdut.cap_vdd)"]
LATCH = BASIC + ["v(xdut.det_out)", "v(xdut.xlat.pl3)", "v(xdut.xlat.pl4)", "v(xdut.xlat.pl5)"]


def _fall_run(raw, t_hold, t_fall, bottom, t_recover=10 * US, t_end=20 * US):
    """Ramp, hold, fall, 10 us at the bottom, recovery ramp, end hold.

    Breakpoints: 1 ramp start, 2 ramp end, 3 fall start, 4 bottom, 5 recovery start."""
    return Run(raw, [(10 * US, "vdd"), (t_hold, "vdd"), (t_fall, bottom),
                     (10 * US, bottom), (t_recover, "vdd"), (t_end, "vdd")], BOD)


def _history(raw, tail_segments, ripple=None):
    """10 ms at the high rail, then 1 ms at vdd before the disturbance."""
    segments = [(10 * US, HIGH_RAIL), (10 * MS, HIGH_RAIL), (10 * US, "vdd"), (1 * MS, "vdd")]
    return Run(raw, segments + tail_segments, BOD, ripple=ripple)


T_DISTURBANCE = 1 * US + 10 * US + 10 * MS + 10 * US + 1 * MS

# Keep each schedule equal to its deck's PWL source, because post checks the
# waveform against it at every breakpoint
BENCHES = {
    "ramps": {
        "10us": Run("ramps_10us.raw", [(10 * US, "vdd"), (20 * US, "vdd")], BASIC),
        "25ms": Run("ramps_25ms.raw", [(25 * MS, "vdd"), (1 * MS, "vdd")], BASIC),
    },
    "ramp_1ms": {
        "1ms": Run("ramp_1ms.raw", [(1 * MS, "vdd"), (20 * US, "vdd")], LATCH),
    },
    "brownout": {
        "1us": _fall_run("brownout_1us.raw", 2 * MS, 1 * US, V_BOTTOM),
        "1ms": _fall_run("brownout_1ms.raw", 2 * MS, 1 * MS, V_BOTTOM),
    },
    "brownout_slow": {
        "25ms": _fall_run("brownout_slow.raw", 2 * MS, 25 * MS, 0.25),
    },
    "stress": {
        "1us": _fall_run("stress.raw", 10 * MS, 1 * US, V_BOTTOM),
    },
    "early_brownout": {
        "1us": _fall_run("early_brownout.raw", 20 * US, 1 * US, V_BOTTOM),
    },
    "recovery_slow": {
        "1ms": _fall_run("recovery_slow_1ms.raw", 2 * MS, 1 * US, V_BOTTOM, 1 * MS),
        "25ms": _fall_run("recovery_slow_25ms.raw", 2 * MS, 1 * US, V_BOTTOM, 25 * MS, 1 * MS),
    },
    "droop": {
        "droop": _history("droop.raw", [(2 * NS, ("vdd", -0.2)), (20 * NS, ("vdd", -0.2)),
                                        (2 * NS, "vdd"), (300 * NS, "vdd")]),
    },
    "ripple": {
        "ripple": _history("ripple.raw", [(2 * US, "vdd"), (300 * NS, "vdd")],
                           ripple=(T_DISTURBANCE, T_DISTURBANCE + 2 * US)),
    },
    "idle": {
        "idle": Run("idle.raw", [(10 * US, "vdd"), (5.2 * MS, "vdd")], BASIC + ["i(vs)"]),
    },
}

# Idle window, the last 1 ms at least 4 ms after release
IDLE_WINDOW = (4.211 * MS, 5.211 * MS)
IDLE_AFTER_RELEASE = 4 * MS
DROOP_WINDOW = (T_DISTURBANCE, T_DISTURBANCE + 24 * NS)
