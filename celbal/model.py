"""Charge-balance model of the Celbal channel.

One stimulation period k, with the residual v[k] read at the strobe:

    Q_cathodic = I (1 + e_c) T_phase
    Q_anodic   = I (1 + leg[k]) T_phase + e_a I T_phase
    v[k+1]     = v[k] exp(-T_period / (Rf Cdl)) + (Q_anodic - Q_cathodic + Q_bridge) / Cdl

I is the sink current at the code, leg[k] is +r_up (raise), -r_down (lower)
or 0, e_c and e_a are the bench's cathodic and anodic excess, and Q_bridge
is the bridge's charge error a period.  The decision for the next anodic
phase takes the HI and LO comparators' own offsets:

    lower  if v[k] > +V_th + o_hi
    raise  if v[k] < -V_th - o_lo
    nominal otherwise

Each parameter comes from a block run at the corner of the model bench
(benches/model.py):

    I(code)      sink run (benches/model_sink.sp), leg_dn on and leg_up off;
                 the DAC step of a code is I(code) - I(code - 1)
    r_up         same run, (I with leg_up and leg_dn on) / I - 1
    r_down       same run, 1 - (I with both legs off) / I
    o_hi, o_lo   comparator run (benches/model_comparator.sp), both
                 comparators in their channel roles; o_hi is the HI trip
                 point on V(WORK) - VMID less V_th, and o_lo is -V_th less
                 the LO trip point, so a positive offset widens the window
    Q_bridge     bridge run (benches/model_bridge.sp), bias, DAC, sink,
                 bridge and their shifters fed at the sequencer's timing,
                 nominal legs and no excess, inverted through the equation
                 above by bridge_charge()

Cdl, Rf, the phase and the period are the bench's.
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


@dataclass
class Sink:
    """Sink currents by code in the nominal, raised and lowered leg states, A."""
    nominal: dict
    raised: dict
    lowered: dict

    def dac_step(self, code):
        return self.nominal[code] - self.nominal[code - 1]

    def leg_up(self, code):
        return self.raised[code] / self.nominal[code] - 1.0

    def leg_down(self, code):
        return 1.0 - self.lowered[code] / self.nominal[code]

    def channel(self, code, **settings):
        """The channel at one code, with that code's current and leg ratios."""
        return Channel(current=self.nominal[code], leg_up=self.leg_up(code), leg_down=self.leg_down(code),
                       **settings)


def bridge_charge(channel, residuals):
    """Mean Q_bridge a period that takes nominal periods with no excess through these residuals."""
    if len(residuals) < 2:
        raise ValueError("at least two periods are needed for a charge a period")
    decay = math.exp(-channel.period / (channel.rf * channel.cdl))
    moves = [later - earlier * decay for earlier, later in zip(residuals, residuals[1:])]
    return sum(moves) / len(moves) * channel.cdl


def change_per_period(residuals):
    """Mean residual change a period over a run's records."""
    if len(residuals) < 2:
        raise ValueError("at least two periods are needed for a change a period")
    return (residuals[-1] - residuals[0]) / (len(residuals) - 1)
