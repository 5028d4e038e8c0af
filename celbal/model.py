"""Charge-balance model of the Celbal channel.

One stimulation period k, with the residual v[k] read at the strobe:

    Q_cathodic = I (1 + e_c) T_phase
    Q_anodic   = I (1 + leg[k]) T_phase + e_a I T_phase
    v[k+1]     = v[k] exp(-T_period / (Rf Cdl)) + (Q_anodic - Q_cathodic + Q_bridge) / Cdl

I is the sink current at the code, leg[k] is +r_up (raise), -r_down (lower)
or 0, e_c and e_a are the bench's cathodic and anodic excess, and Q_bridge
is the bridge's measured charge error a period.  The decision for the next
anodic phase compares v[k] with the thresholds plus each comparator's offset.
"""

import math
from dataclasses import dataclass

NOMINAL, RAISE, LOWER = "nominal", "raise", "lower"


@dataclass
class Channel:
    current: float                 # sink current at the code, A
    leg_up: float = 0.03           # relative step of leg_up
    leg_down: float = 0.03         # relative step of leg_dn
    bridge_charge: float = 0.0     # charge error a period, C, positive is anodic
    offset_hi: float = 0.0         # HI comparator offset, V
    offset_lo: float = 0.0         # LO comparator offset, V
    threshold: float = 25e-3       # window half width, V
    cdl: float = 47e-9
    rf: float = 10e6
    phase: float = 100e-6
    period: float = 320e-6

    def decide(self, residual):
        """Leg state that the comparators choose for the next anodic phase."""
        high = residual > self.threshold + self.offset_hi
        low = residual < -self.threshold - self.offset_lo
        if high and not low:
            return LOWER
        if low and not high:
            return RAISE
        return NOMINAL

    def step(self, residual, state, cathodic_excess=0.0, anodic_excess=0.0):
        """Residual one period later, for the leg state of this period's anodic phase."""
        leg = {NOMINAL: 0.0, RAISE: self.leg_up, LOWER: -self.leg_down}[state]
        charge = self.current * self.phase
        cathodic = charge * (1.0 + cathodic_excess)
        anodic = charge * (1.0 + leg) + charge * anodic_excess
        decay = math.exp(-self.period / (self.rf * self.cdl))
        return residual * decay + (anodic - cathodic + self.bridge_charge) / self.cdl

    def run(self, periods, start=0.0, cathodic_excess=0.0, anodic_excess=0.0, forced=None, balance=True):
        """Residuals after each of `periods` periods.

        forced holds the leg state of every period (test mode, or BAL_EN low
        with NOMINAL); otherwise the comparators decide from the last residual,
        and the first period is nominal as after reset.
        """
        residuals = []
        residual, state = start, NOMINAL
        for _ in range(periods):
            if forced is not None:
                state = forced
            elif not balance:
                state = NOMINAL
            residual = self.step(residual, state, cathodic_excess, anodic_excess)
            residuals.append(residual)
            state = self.decide(residual)
        return residuals


def change_per_period(residuals):
    """Mean residual change a period over a run's records."""
    if len(residuals) < 2:
        raise ValueError("at least two periods are needed for a change a period")
    return (residuals[-1] - residuals[0]) / (len(residuals) - 1)
