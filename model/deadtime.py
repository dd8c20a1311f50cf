# Dead time from its parts

import math
from dataclasses import dataclass, fields, replace

# The block runs time each ramp from the point where it has left its
# precharge level by 5% of its swing. The switch's gate kick and the slow
# release of the precharge device stay in the logic delay before it.
RAMP_START = 0.05

# Re-arm level, as a share of the excess bias above the armed anode
RESTORED = 0.1


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Pixel:
    """Physical parameters of one pixel at one corner, in SI units."""

    # SPAD and anode
    excess_bias: float
    spad_resistance: float
    spad_capacitance: float
    anode_capacitance: float
    armed_level: float

    # discriminator
    discriminator_trip: float
    discriminator_delay: float

    # hold-off
    latch_delay: float
    hold_capacitance: float
    hold_precharge: float
    hold_trip: float
    copy_current: float
    receiver_delay: float

    # recharge timer
    timer_start_delay: float
    timer_capacitance: float
    timer_precharge: float
    timer_trip: float
    timer_current: float
    timer_stop_delay: float

    # re-arm
    busy_delay: float
    recharge_resistance: float

    # restarts during RCH
    release_delay: float
    relatch_delay: float

    # long hold-off of codes 1 to 3, from the end of the code-0 hold-off to RCH
    long_holdoff: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name}: {value!r} is not a finite number")
            if value < 0:
                raise ParameterError(f"{field.name}: {value!r} is negative")
        positive = ("excess_bias", "spad_resistance", "spad_capacitance", "hold_capacitance",
                    "copy_current", "timer_capacitance", "timer_current", "recharge_resistance")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name}: must be above 0")
        if not 0 < self.discriminator_trip - self.armed_level < self.excess_bias:
            raise ParameterError("discriminator_trip: must lie between the armed level and a full excess bias above it")
        if self.hold_trip >= self.hold_precharge:
            raise ParameterError("hold_trip: must lie below hold_precharge")
        if self.timer_trip >= self.timer_precharge:
            raise ParameterError("timer_trip: must lie below timer_precharge")

    # trigger, from avalanche onset to OUT
    @property
    def anode_time_constant(self):
        return self.spad_resistance * (self.spad_capacitance + self.anode_capacitance)

    @property
    def trigger(self):
        """R (Cj + Ca) ln(vex / (vex - (Vd - Varmed))) + td"""
        rise = self.discriminator_trip - self.armed_level
        return (self.anode_time_constant * math.log(self.excess_bias / (self.excess_bias - rise))
                + self.discriminator_delay)

    # hold-off, from OUT to RCH rising
    @property
    def hold_ramp(self):
        """Chold (1 - 0.05) (Vpre - Vtrip) / Ist"""
        swing = (1 - RAMP_START) * (self.hold_precharge - self.hold_trip)
        return self.hold_capacitance * swing / self.copy_current

    @property
    def holdoff(self):
        return self.latch_delay + self.hold_ramp + self.receiver_delay + self.long_holdoff

    # recharge, the width of RCH
    @property
    def timer_ramp(self):
        """Crch (1 - 0.05) (Vpre - Vtrip) / Ink"""
        swing = (1 - RAMP_START) * (self.timer_precharge - self.timer_trip)
        return self.timer_capacitance * swing / self.timer_current

    @property
    def recharge(self):
        return self.timer_start_delay + self.timer_ramp + self.timer_stop_delay

    # re-arm, from RCH falling to a restored anode and BUSY low
    @property
    def restore(self):
        """Anode back within 10% of vex from RCH rising, Ron (Cj + Ca) ln(1 / 0.1)"""
        capacitance = self.spad_capacitance + self.anode_capacitance
        return self.recharge_resistance * capacitance * math.log(1 / RESTORED)

    @property
    def rearm(self):
        return max(self.busy_delay, self.restore - self.recharge)

    @property
    def dead_time(self):
        return self.trigger + self.holdoff + self.recharge + self.rearm

    # count-loss intervals
    @property
    def blind(self):
        """Onset to RCH rising: photons find the SPAD below breakdown."""
        return self.trigger + self.holdoff

    @property
    def window(self):
        """RCH rising to OUT low: a photon is lost and restarts the hold-off."""
        return min(self.release_delay, self.recharge)

    @property
    def restarted_holdoff(self):
        """RCH falling to the next RCH rising after a restart."""
        return self.relatch_delay + self.hold_ramp + self.receiver_delay + self.long_holdoff

    def at_code(self, long_holdoff):
        """The same pixel with a long hold-off added after the code-0 one."""
        return replace(self, long_holdoff=long_holdoff)

    def parts(self):
        return {
            "trigger": self.trigger,
            "holdoff": self.holdoff,
            "recharge": self.recharge,
            "rearm": self.rearm,
        }
