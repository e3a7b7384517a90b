import json
from dataclasses import replace

import numpy as np

import hueline_model as model

# the gain stages' ratio resistors mismatch; sigma of K from the unit resistors' matching
K_SIGMA = 0.003
SEED = 7


def load(paths):
    """The model's parameters at tt and the two extreme corners, from the model bench's run folders."""
    corners = {}
    for path in paths:
        record = json.loads(open(path).read())
        corners[record["name"]] = model.from_record(record)
    missing = {"tt", "ss_cold", "ff_hot"} - set(corners)
    if missing:
        raise model.ModelError(f"no parameters for {', '.join(sorted(missing))}")
    return corners


def blend(one, other, weight):
    """A corner a share weight of the way from one to other, block by block."""
    def mix(a, b):
        return a * (1 - weight) + b * weight

    def block(a, b):
        values = {}
        for key, value in vars(a).items():
            partner = getattr(b, key)
            values[key] = value if value is None else mix(value, partner)
        return type(a)(**values)

    return replace(
        one, name=f"{one.name}-{other.name}-{weight:.2f}", temp_c=mix(one.temp_c, other.temp_c),
        r0=mix(one.r0, other.r0), r1=tuple(map(mix, one.r1, other.r1)), r2=tuple(map(mix, one.r2, other.r2)),
        c0=mix(one.c0, other.c0), c1=tuple(map(mix, one.c1, other.c1)), c2=tuple(map(mix, one.c2, other.c2)),
        ground={key: mix(value, other.ground[key]) for key, value in one.ground.items()},
        gain=tuple(map(block, one.gain, other.gain)), follower=tuple(map(block, one.follower, other.follower)),
        ron={key: mix(value, other.ron[key]) for key, value in one.ron.items()},
        coff={key: mix(value, other.coff[key]) for key, value in one.coff.items()},
        test_c={key: mix(value, other.test_c[key]) for key, value in one.test_c.items()})


def with_k(corner, scale1, scale2):
    stages = tuple(replace(stage, gain=stage.gain * scale) for stage, scale in zip(corner.gain, (scale1, scale2)))
    return replace(corner, gain=stages)


def passive_scale(corners, position, value):
    """The factor a passive takes at a position from -1 (its low corner, at ff_hot) to 1 (high, at ss_cold)."""
    typical = value(corners["tt"])
    extreme = value(corners["ss_cold"] if position > 0 else corners["ff_hot"])
    return 1 + abs(position) * (extreme / typical - 1)


def draw(corners, count, seed=SEED):
    """count dies. Each die's transistors lie between tt and one extreme corner, at a uniform share of the
    way, and its resistors and capacitors each lie anywhere between their own low and high corners,
    since the kit's passive corners are independent of the transistors'."""
    generator = np.random.default_rng(seed)
    typical = corners["tt"]
    dies = []
    for index in range(count):
        extreme = corners["ss_cold"] if index % 2 == 0 else corners["ff_hot"]
        die = blend(typical, extreme, generator.uniform(0, 1))
        die = replace(die, r0=typical.r0, r1=typical.r1, r2=typical.r2, c0=typical.c0, c1=typical.c1,
                      c2=typical.c2, ground=dict(typical.ground))
        resistance = passive_scale(corners, generator.uniform(-1, 1), lambda corner: corner.r1[0])
        capacitance = passive_scale(corners, generator.uniform(-1, 1), lambda corner: corner.c1[0])
        die = die.scaled(resistance=resistance, capacitance=capacitance)
        dies.append(with_k(die, *(1 + generator.normal(0, K_SIGMA, 2))))
    return dies
