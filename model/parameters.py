"""The model's parameters, one table, each filled by one block bench at the run's corner.

| name | unit | meaning | block bench |
|---|---|---|---|
| pedestal_reset | V, V/V, V/V^2 | hold minus input of the reset sample, about 1.7 V | sample |
| pedestal_signal | V, V/V, V/V^2 | hold minus input of the signal sample, about 1.7 V | sample |
| follower | V, V/V, V/V^2 | far end against hold level for a read from inp reset, about 1.7 V | read |
| signal_offset | V, V/V | far-end shift of a slot-b read against the reset read's far level, about 2.0 V | read |
| clamp_step | V, V/V | sampler output minus vclamp for no change at the far end, against the far level about 2.0 V | read |
| sampler_gain | V/V, 1/V | sampler output change against far-end change, linear and square | read |
| settle_dual_rise, _fall, settle_single_rise, _fall | s, Hz, 1 | a damped pair and a real tail of the far end's response to a rising and a falling step | settle |
| hold_farads | F | the hold node as a ramp on a column's input sees it through the closed sample switch | sample |
| sampling_farads | F | the sampler's output node on a ramp, clamp open | read |
| refn, refp | V | the trim references | fixed by the bench, as at the pins |
"""

from dataclasses import asdict, dataclass

CENTRE_HOLD = 1.7
CENTRE_FAR = 2.0


@dataclass
class Settling:
    """e(t)/dV = exp(-t/ring_tau) (ring[0] cos 2 pi ring_hz t + ring[1] sin 2 pi ring_hz t)
    + tail exp(-t/tail_tau)"""
    ring_tau: float
    ring_hz: float
    ring: list
    tail_tau: float
    tail: float


@dataclass
class Parameters:
    pedestal_reset: list
    pedestal_signal: list
    follower: list
    signal_offset: list
    clamp_step: list
    sampler_gain: list
    settle_dual_rise: Settling
    settle_dual_fall: Settling
    settle_single_rise: Settling
    settle_single_fall: Settling
    hold_farads: float
    sampling_farads: float
    refn: float = 1.968
    refp: float = 2.032

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        for name in ("settle_dual_rise", "settle_dual_fall", "settle_single_rise", "settle_single_fall"):
            data[name] = Settling(**data[name])
        return cls(**data)
